# Calibration residual at ss_cold

The calibration bench fits the bank from a sweep of codes 0, 1, 2, 4, 8,
16, 32 and 31, driven in calibration order at 2.45 GHz, each settled two
reference cycles before a 20 ns window, and runs the calibrator on that
fit for every input from 2.35 to 2.55 GHz in 5 MHz steps.

    signoff sim signoff/prescaler.toml calibration --corner ss_cold --out /tmp/dm/cal_ss_cold

The table below gives the two runs made with the final bank and converter
(schematic).

| Ring stage | Residual | Search time | Codes found | CPU |
|---|---|---|---|---|
| working tree at 06:01 (the stage of the final bank runs) | not measured: range_error at 2.35 GHz, code 63 | | | 4 min 27 s |
| the stage as it stood before it took low-threshold loads (three 0.75 um load units, tail 12 um and injection 4 um), with the bias, buffers and exchange of that time | -0.50 to +0.58% | 4.28 us | 19 to 28 | about 4.5 min |

With the present stage the ring runs at 626 MHz at code 63 at ss_cold, so
no code reaches fin/4 at the bottom of the band, and the search ends in
range_error. That is a matter of the ring's frequency, not of the bank's
steps, which are monotonic and under 0.9% there. The second run used a
copy of the tree with those four cells put back in place of the working
ones. It is not reproducible from the repository, because that stage was
never committed.
