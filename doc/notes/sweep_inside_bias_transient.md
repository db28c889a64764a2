# Code sweep taken inside the bias transient

Mismatch sample 9 does not lock at tt, although its search ends without
range_error. Counted alone, its calibrated code runs 5.7% above fin/4,
where the fit of the sampled sweep put it 1.2% above
(runs/calibration_pull_mismatch.md). Samples 2, 3 and 6 differ by 1.5 to
4%, and they still lock.

Cause. Every sweep starts from the bias of replica_bias alone. With the
ring running, vbp settles about 20 mV higher at tt, and in calibration
order, where the three injection gates swing in phase, vbn also moves by
several millivolts. The replica loop takes well over 100 ns to follow,
and in some mismatch samples vbp still moves by 10 to 20 mV at 160 ns.
The sweep's 100 ns lead-in and two reference cycles a code are therefore
measured inside that transient, and the fit carries its error. The
product searches about 4 us after its bias has settled, so the error
belongs to the bench.

Fix. Not made yet. The sweep must start from the bias as the running
ring holds it in calibration order, from a run of the whole prescaler
that is long enough for the replica loop, or the ring's start must stop
moving vbp. Either costs CPU time that a CI run does not have today
(runs/ci_cpu_minutes.md).
