# Bank sweep ran past the 30 minute limit at ff_cold

With every code settled for two reference cycles the 64-code sweep spans
2 us, and on the 10 ps step of the lock decks it took about 30 minutes of
CPU at tt and did not finish within signoff's 30 minutes at ff_cold.

Cause. The step never grows past 10 ps, so the run costs about 200,000
time points of the whole prescaler, and the ring stage of the time had
added a cross-coupled pair and split loads, which about doubled the cost
of each point.

Fix. The bank sweep alone runs on a 25 ps step with reltol 2e-3. On eight
codes at tt this halved the CPU time, lowered f0 by about 0.3% and moved
no step by more than 0.011% of f0. The lock and calibration sweeps keep
the 10 ps step, because they fit absolute frequencies. A bank run now
takes 7 to 11 minutes of CPU (runs/bank_step_span_attempts.md).
