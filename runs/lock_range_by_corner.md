# Lock range at one code over the corners

The lock-range bench (`signoff sim signoff/prescaler.toml lock_range
--corner C`, prescaler/lock_range.py) calibrates the whole prescaler on
the model at 2.45 GHz, keeps that code, and sweeps fin in lock order
through the lock range, once rising and once falling, at 0.6 MHz/ns over
plus and minus 6% (8% in attempt 1) of four times the calibrated f0. On
each sweep it fits Adler's equation to the input phase at the output
edges along the locked stretch, and it averages the two fits, because a
swept phase lags the input in the direction of the sweep
(tests/test_lock_range.py). The centre is the fitted centre against the
calibrated f0, and the half-range is the fitted half-range against the
centre. Every figure is from the schematic with estimated wire loads,
at 400 mV per phase. `make lock-range` runs the five corners at 400 and
200 mV (prescaler/lock_range_table.py).

One run takes 17 to 30 minutes of CPU, so the table was run only at
the corners below, and never at 200 mV. Attempts 0 to 2 ran on copies of
the working tree before the bank and converter of this commit, so their
figures cannot be rerun exactly. Attempts 1 and 2 are kept as patches
against the committed cells (runs/lock_drive_14_shunt.patch, 14 shunt
units and a 3-unit trim, and runs/lock_trim_1_unit.patch), applied to a
copy of the tree and run with the same command.

## 1. Attempts

| Attempt | Cells | tt | ss_hot | ss_hot_hicap | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| 0 | ring stage of this commit (low-threshold loads, cross-coupled pair, 8 um DC tail and 8 um injection device), the linear buffers and transmission-gate exchange of the earlier commit e11fdb2 (30 to 88 mV at the tail gate), 3-unit lock trim | +0.44%, 2.39% | +1.64%, 1.65% | +2.23%, 1.24% | lock held past -8% | no clock for 60 ns (converter) |
| 1 | as 0 with the limited buffers and NAND exchange (52 to 68 mV at the injection gate, 14 shunt units) | +1.33%, 1.91% | +1.61%, 1.63% | +2.49%, 1.08% | did not finish in 30 min | no clock for 60 ns (converter) |
| 2 | as 1 with 6 shunt units (89 to 124 mV) and a 1-unit lock trim | lock held past -6% | -1.15%, 2.58% | -1.11%, 1.76% | lock held past -6% | not run |

Each cell gives the centre, then the half-range. The committed design is
attempt 2 with a 2-unit lock trim, judged by the lock, hold and
sensitivity rows of the whole sign-off run (runs/ci_table.md).

## 2. What the table shows

The lock-range centre moves with the drive and with the corner even
with the drive held within 16% of its tt value. Going from about 55 mV
to about 95 mV at the two ss corners moved the centre by about -1.1%
(ss_hot) and -1.9% (ss_hot_hicap) once the trim change is taken out,
and the half-range grew by 1.6 times. At one drive, the half-range
differs by 1.5 to 2 times between tt and ss_hot_hicap, so no single
drive gives the 3% that the hold row needs at ss_hot_hicap without
moving the centre by more than the 0.5% budget at the other corners.
The cause is written up in doc/notes/lock_order_shifts_the_ring.md.
