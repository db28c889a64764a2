# CPU minutes of each bench in a whole sign-off run

## Run of commit a370b69

The clean-clone run of runs/ci_run.txt (commit a370b69) was made on 8
cores with an empty HOME and a bare environment (PATH, HOME, PDK_ROOT,
FLOW_HOME and PYTHON_EXE alone) under

    /usr/bin/time -v bash .ci/run

which gave 651 CPU minutes (38765 s user, 321 s system) and 91.1
minutes of wall time for the whole of it: pytest, the layout script and
its extraction, both configurations and their fault reruns. The
prescaler's rows took 4774 s, its fault reruns 517 s, and the drawn
core's configuration about 2.5 minutes. Nothing else ran on the machine.
The clone stood where no ../shared was beside it, so both
configurations printed their lock check as not applicable; `signoff
lock` run in the working checkout of the same commit printed LOCK PASS.
The table was then made by

    python3 runs/bench_minutes.py build/signoff/prescaler build/signoff/ring_core

which takes each run folder's time from its first written file to its
last. Every run is one ngspice thread, and with eight runs on eight
cores these times stand close to CPU minutes. The fault reruns are not
in the table.

```
bench                     runs  mean min  max min  sum min
prescaler/agreement          1      8.71     8.71      8.7
prescaler/bank               5      9.03     9.82     45.1
prescaler/bias               5      0.33     0.43      1.7
prescaler/calibration        5      4.59     6.10     22.9
prescaler/flow               1      5.21     5.21      5.2
prescaler/lock              54      8.45    14.94    456.3
prescaler/logic              1      0.12     0.12      0.1
prescaler/stability          5      0.08     0.12      0.4
prescaler/startup            5     10.19    19.20     50.9
prescaler/yield              5      5.42    11.45     27.1
ring_core/core               5      1.85     1.98      9.2
all                         92                       627.8
```

The lock bench is 456 of the 628 bench minutes, in 54 runs of about 8.5
minutes: the calibration sweep that every lock run makes first and then
its lock transient. Against the run of commit 69ea395 below, the whole
run took 93 fewer CPU minutes and 29 fewer minutes of wall time, with
no other ngspice run beside it and the agreement bench running its four
lock transients side by side (8.7 minutes against 18.9, and 517 s of
fault reruns against 943 s). The run is still three times the
specification's aim of 30 minutes.

A second clean-clone run, of commit 368f71c (the records of the run
above, the plot fix and its tests), was made the same way from a clone
beside ../shared, so both lock checks passed. It wrote the same
values.csv and table.md for both configurations, byte for byte, and
ended SIGNOFF OPEN with exit 0, in 609 CPU minutes (36281 s user, 278 s
system) and 86.7 minutes of wall time; its bench minutes summed to 589,
the lock bench 423 of them.

## Run of commit 69ea395

The clean-clone run of commit 69ea395 was made on 8
cores with an empty HOME under

    /usr/bin/time -v bash .ci/run

which gave 744 CPU minutes (44429 s user, 230 s system) and 120.4
minutes of wall time for the whole of it: pytest, the layout script and
its extraction, both configurations and their fault reruns. The
prescaler's rows took 6132 s, its fault reruns 943 s, and the drawn
core's configuration about 2.5 minutes. During the first 85 minutes one
more ngspice run (the d_cosim run of runs/cosim.md) shared the machine.
The table was then made by

    python3 runs/bench_minutes.py build/signoff/prescaler build/signoff/ring_core

which takes each run folder's time from its first written file to its
last. Every run is one ngspice thread, but with nine runs on eight cores
these times stand a little above CPU minutes. The fault reruns are not
in the table.

```
bench                     runs  mean min  max min  sum min
prescaler/agreement          1     18.90    18.90     18.9
prescaler/bank               5     14.40    16.69     72.0
prescaler/bias               5      0.41     0.45      2.1
prescaler/calibration        5      6.91     9.15     34.5
prescaler/flow               1      6.64     6.64      6.6
prescaler/lock              54     10.22    18.41    552.1
prescaler/logic              1      0.12     0.12      0.1
prescaler/stability          5      0.12     0.15      0.6
prescaler/startup            5     14.67    25.95     73.3
prescaler/yield              5      7.02    12.21     35.1
ring_core/core               5      1.55     1.71      7.8
all                         92                       803.2
```

This machine runs every ngspice deck about 2.4 times slower than the
one behind the run of commit ecd9792 (a lock run took 10.2 minutes here
against 4.2 there, on the same netlists and decks), as the review also
met (98.5 minutes and 690 CPU minutes on a slow machine against 51 and
353). The stability deck now takes 0.12 minutes a corner, against 8.7
on the fast machine and about 19 on a slow one, because its ripple
transient was taken out; the bias bench keeps the ripple. That saved
about 43 CPU minutes on the fast machine and about 90 on a slow one.
The benches added with the lock model and the flow took 60.6 minutes
here (agreement 18.9, yield 35.1, flow 6.6), and the planted coupling
fault reruns the agreement bench once more (about 16 minutes alone).

Each new bench was timed at one corner before it joined CI (run with
`signoff sim signoff/prescaler.toml BENCH --corner C -j 1 --samples 0`
while other runs shared the machine): agreement 21.5 minutes at tt,
yield about 6 minutes a corner, flow 5.8 minutes.

The run's wall time came to CI's stop of 120 minutes, so a change that
moves no figure followed it: the agreement bench runs its four lock
transients after the sweep side by side (one ngspice thread each). Run
alone at tt it took 8 minutes against 16 and printed the same figures
(`signoff sim signoff/prescaler.toml agreement --corner tt -j 1
--samples 0`), which takes about 8 minutes off the fault reruns at the
end of a run. A whole run with it is the run of commit a370b69 above. Running the two
configurations side by side would save the drawn core's 2.5 minutes, but
its fault run copies the project while the prescaler's run writes into
it, so it was not done.

## Attempts at the lock bench

| Attempt | Change | Outcome |
|---|---|---|
| 1 | lead-in 30 ns and a 6.5 ns window in the sweep (runs/cpu_short_sweep.patch, run on the 34-unit bank of commit 1b17634) | about a fifth off a lock run, but code 0 ran at 773.8 MHz against 762.2 MHz with the 100 ns lead-in at tt, and code 31 ran below code 32. vbp is still about 10 mV from its running value 50 ns after the start (calibration sweep at tt), so the shorter lead-in measures code 0 inside the bias transient (doc/notes/sweep_inside_bias_transient.md). Not kept |
| 2 | trtol 15 and reltol 2e-3 alone, on the first 60 ns of the tt lock deck run by hand under `/usr/bin/time` | 28.3 s against 29.6 s, 4% less. A 20 ps largest step alone gave 23.4 s |
| 3 | trtol 15, reltol 2e-3 and a 20 ps largest step in every whole-prescaler deck (runs/cpu_looser_tolerances.patch, against commit 414e3f6) | 15.7 s on the same 60 ns, 47% less, and about 2.9 minutes a lock run in the whole sign-off run. The calibrated codes mostly held (22 at tt, 10 at ss_hot_hicap), but the drift rose at every corner: 2.38 against 1.14 degrees at tt, 2.3 to 6.2 against 0.8 to 1.8 at ss_cold, 4.4 to 6.1 against 0.8 to 1.3 at ff_cold, and sensitivity at ff_cold missed with 11.7 degrees against 1.2. The run was stopped after the lock bench. Not kept |

None of the three attempts brings a whole run under the specification's
aim without either measuring inside the bias transient or moving figures
that are met. The item stays in signoff/pending.

## Stopped run of commit 6a930ce

A clean-clone run of `.ci/run` at commit 6a930ce (the lock deck resumed
from the sweep, with a repaired replica amplifier and its heavier bias
bench, both since taken out) was stopped by hand after the prescaler's
rows had all run and its table was written, because model_agreement had
missed (runs/hold_resumed_deck.md). Its rows took about 122 minutes of
wall time, from 13:18 to 15:20, while two to five other ngspice runs
shared the 8 cores, so the load stood at 9 to 13. The fault reruns and
the drawn core's configuration did not run. The table below was made the
same way as the one above,

    python3 runs/bench_minutes.py build/signoff/prescaler

and under that load its minutes stand well above CPU minutes.

```
bench                     runs  mean min  max min  sum min
prescaler/agreement          1     15.87    15.87     15.9
prescaler/bank               5     13.08    15.11     65.4
prescaler/bias               5      4.11     6.70     20.6
prescaler/calibration        5      8.49    13.16     42.4
prescaler/flow               1      8.49     8.49      8.5
prescaler/lock              54     12.44    22.71    671.7
prescaler/logic              1      0.12     0.12      0.1
prescaler/stability          5      0.12     0.17      0.6
prescaler/startup            5      8.45    12.21     42.2
prescaler/yield              5      9.96    18.94     49.8
all                         87                       917.2
```

The lock bench's sweep now keeps every node for the lock deck to start
from, which adds about 12% to a sweep in a run timed alone at tt (17.6
against 15.7 s for its first 21 ns), and the lock deck runs 7 ns longer
to give inj_en two reference cycles after the code.
