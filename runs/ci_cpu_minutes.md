# CPU minutes of each bench in a whole sign-off run

Made by `time signoff run signoff/prescaler.toml` on 8 cores at commit
64d2923 (the rows of runs/ci_run.txt less replica_swing), schematic, then
measured from the run folders under build/signoff/prescaler/spec: for
each run, the time from its first written deck to its last written file. Every run is one ngspice thread,
and the sum (74.3 minutes) agrees with the 74.7 CPU minutes that `time`
gave for the whole command, so the figures stand for CPU minutes. The
wall time of the whole run was 10.7 minutes, and the fault reruns took
61 s of it.

```
bench           runs  mean min  max min  sum min
bank               5      2.17     2.30     10.9
calibration        5      0.57     0.67      2.9
lock              54      0.99     1.13     53.4
logic              1      0.04     0.04      0.0
stability          5      0.27     0.28      1.3
startup            5      1.15     1.79      5.8
all               75                        74.3
```

Against the budgets of a run: lock 1.13 minutes at most (budget 2),
bank 2.30 (budget 3), calibration 0.67 (budget 1.5), stability 0.28 and
startup 1.79 (budget 2). The block benches (buffer, exchange, ring,
converter) and the drive bench feed no row, so signoff does not run them.
The later run of runs/ci_run.txt adds the bias bench (five runs of about
0.25 minutes for the row replica_swing). Its folder times, taken while
other simulations shared the machine, sum to 102 minutes and are not
CPU minutes.
