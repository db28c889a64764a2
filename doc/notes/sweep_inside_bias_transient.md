# Code sweep taken inside the bias transient

Mismatch sample 9 does not lock at tt, although its search ends without
range_error. Counted alone, its calibrated code runs 5.7% above fin/4,
where the fit of the sampled sweep put it 1.2% above
(runs/calibration_pull_mismatch.md). Samples 2, 3 and 6 differ by 1.5 to
4%, and they still lock.

Cause. The sweep is measured while the bias still moves. At a nominal
corner the ring's start from its balanced point kicks vbp by about 20 mV
through the loads' gate capacitance, and the replica loop takes about
100 ns to bring it back. The bias at the end of the sweep agreed with the
bias run within 2 mV at tt, ss_cold and ss_hot_hicap (`signoff run signoff/prescaler.toml`, commit 848b765). In
a mismatch sample the bias moved by tens of millivolts through the whole
sweep, up to 120 mV on vref in sample 9, because the bias run had drawn
another sample of the bias devices (doc/notes/bias_settle_mismatch_draws.md).

Fix. The 100 ns lead-in stays for the ring's start. A mismatch sample's
bias is settled inside the prescaler's own top level, after which sample
9 locks at 4.27 deg.
