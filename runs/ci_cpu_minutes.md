# CPU minutes of each bench in a whole sign-off run

The clean-clone run of runs/ci_run.txt (commit ecd9792, with the
cross-coupled pair on a fifth of the stage current) was made on 8 cores
with an empty HOME under

    /usr/bin/time -v bash .ci/run

which gave 353 CPU minutes and 50.7 minutes of wall time for the whole
of it: pytest, the layout script and its extraction, both configurations
and their fault reruns. The table was then made by

    python3 runs/bench_minutes.py build/signoff/prescaler build/signoff/ring_core

which takes each run folder's time from its first written file to its
last. Every run is one ngspice thread and the two configurations ran one
after the other, so these stand for CPU minutes. The fault reruns (about
5 minutes) are not in the table.

```
bench                     runs  mean min  max min  sum min
prescaler/bank               5      5.65     6.47     28.2
prescaler/bias               5      0.28     0.32      1.4
prescaler/calibration        5      2.95     3.80     14.7
prescaler/lock              54      4.21     7.16    227.5
prescaler/logic              1      0.07     0.07      0.1
prescaler/stability          5      8.66     9.54     43.3
prescaler/startup            5      5.65    11.09     28.3
ring_core/core               5      0.97     1.02      4.8
all                         85                       348.3
```

The stability deck now takes about 9 minutes a corner, against under 1
before, because its ripple transient holds its step to 10 ps
(doc/notes/stability_deck_extracted_core.md). The lock bench took 227.5
minutes, against 256.8 in the run on commit 1964f4d (335 CPU minutes
and 49.1 minutes of wall time in all). The extracted core costs about
what the schematic did, because its parallel devices are merged
(doc/notes/extracted_core_device_count.md).
The ten mismatch runs take about half a minute more each, for their bias
run inside the prescaler (doc/notes/bias_settle_mismatch_draws.md). The
run before, on the schematic core (commit 2806d19), gave 336 CPU minutes
and 48.0 minutes of wall time.

An earlier run of both configurations at once on the schematic core
(commit 414e3f6, `/usr/bin/time -v signoff run` on each) gave 290 CPU
minutes for the prescaler and 9.8 for ring_core, with 230 minutes in the
lock bench, so a run's CPU time moves by about a tenth from one run to
the next on this machine.

The budget of a whole run is about 200 CPU minutes, so the clean-clone
run is about three quarters over it. The lock bench takes about two
thirds of it. A
lock run is one sweep of eight codes (100 ns of lead-in, then two
reference cycles of settling and a 10 ns window a code, 347 ns in all)
and one lock transient (15 ns before inj_en, then room for 103 output
cycles, 203 ns), and the simulator takes about 0.45 s a nanosecond with
the limited input path switching at fin. The bank bench's lead-in was cut
from 500 to 100 ns once every node of the bias started at a reference
cycle.

## Attempts at the lock bench

| Attempt | Change | Outcome |
|---|---|---|
| 1 | lead-in 30 ns and a 6.5 ns window in the sweep (runs/cpu_short_sweep.patch, run on the 34-unit bank of commit 1b17634) | about a fifth off a lock run, but code 0 ran at 773.8 MHz against 762.2 MHz with the 100 ns lead-in at tt, and code 31 ran below code 32. vbp is still about 10 mV from its running value 50 ns after the start (calibration sweep at tt), so the shorter lead-in measures code 0 inside the bias transient (doc/notes/sweep_inside_bias_transient.md). Not kept |
| 2 | trtol 15 and reltol 2e-3 alone, on the first 60 ns of the tt lock deck run by hand under `/usr/bin/time` | 28.3 s against 29.6 s, 4% less. A 20 ps largest step alone gave 23.4 s |
| 3 | trtol 15, reltol 2e-3 and a 20 ps largest step in every whole-prescaler deck (runs/cpu_looser_tolerances.patch, against commit 414e3f6) | 15.7 s on the same 60 ns, 47% less, and about 2.9 minutes a lock run in the whole sign-off run. The calibrated codes mostly held (22 at tt, 10 at ss_hot_hicap), but the drift rose at every corner: 2.38 against 1.14 degrees at tt, 2.3 to 6.2 against 0.8 to 1.8 at ss_cold, 4.4 to 6.1 against 0.8 to 1.3 at ff_cold, and sensitivity at ff_cold missed with 11.7 degrees against 1.2. The run was stopped after the lock bench. Not kept |

None of the three attempts brings a whole run under 200 CPU minutes
without either measuring inside the bias transient or moving figures that
are met. The item stays in signoff/pending.
