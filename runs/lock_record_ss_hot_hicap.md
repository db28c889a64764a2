# Long lock run at ss_hot_hicap from the running prescaler

The lock deck now starts from the state that the calibration sweep
leaves: every node of the prescaler at the end of the sweep, which stops
on a reference cycle start, the sweep's last code (31) until the found
code is applied at the first reference edge, and inj_en two reference
cycles later, as the calibrator raises it. The ring is not started
again and the bias does not recover from a kick inside the lock run.

The record below was made on the extracted core with the working tree
that became the commit adding prescaler/lock_record.py, by

    signoff sim signoff/prescaler.toml lock_record --corner ss_hot_hicap -j 1 --samples 0 --out DIR
    python3 -m prescaler.plot_lock_phase DIR/spec/lock_record/ss_hot_hicap doc/plots/lock_phase_ss_hot_hicap.png ss_hot_hicap

at 2.45 GHz and 400 mV. The search chose code 10 (612.09 MHz on the
sweep's fit). The table gives the peak-to-peak phase against fin over
successive windows of 32 output edges, the first being the lock bench's
own window (edges 65 to 97).

| Edges | Drift (deg), resumed start | Drift (deg), ring kicked 15 ns before inj_en |
|---|---|---|
| 65 to 97 | 1.48 | 6.0 |
| 97 to 129 | 0.66 | 1.1 |
| 129 to 161 | 0.40 | 2.5 |
| 161 to 193 | 0.37 | 2.3 |
| 193 to 225 | 0.29 | 1.8 |
| 225 to 257 | 0.38 | 1.4 |
| 257 to 289 | 0.31 | 1.3 |

The right-hand column is quoted from the design review (doc/design_review.rst,
row 41), whose 700 ns run of the earlier deck started the ring from a
kick 15 ns before inj_en, so that vbp fell by 18 mV and came back over
about 100 ns. It was not run again here. With the resumed start the
phase is pulled in within about 10 output edges and then creeps by
under 0.7 deg a window (doc/plots/lock_phase_ss_hot_hicap.png).
