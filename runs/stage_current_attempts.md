# Stage current attempts on the extracted core

On commit 9fc3b5e the extracted ring swung under the start-up bench's
100 mV floor at ff_cold and ss_hot_hicap, and its lock range was 1.27%
wide at ss_hot_hicap (runs/lock_range_extracted.md). The cross-coupled
pair then carried a ninth of the stage current. Each attempt below gave
it more, on the extracted core of 9fc3b5e rewritten by
runs/stage_variant.py, with the schematic patch of the attempt applied
to a copy of the tree so that the pex check accepts the netlist:

    python3 runs/stage_variant.py build/extracted/ring_core.merged.spice OUT ARGS
    signoff sim signoff/ring_core.toml core --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_hicap
    signoff sim signoff/prescaler.toml startup --corner ff_cold,ss_hot_hicap --samples 0
    signoff sim signoff/prescaler.toml lock_range --corner C --samples 0

Attempt 5 was run the same way, with the arguments below and the spice
files of commit 3bbef72, which draws the same sizes. The netlist that
3bbef72 extracts has the same devices, with the junction areas and
perimeters of the wider fingers and its own wiring capacitance, and its
figures are those of the whole sign-off run on it.

## 1. Attempts

The table gives the sizes of one stage, the arguments and the patch.

| Attempt | Cross tail | DC tail, injection | Replica tail | Arguments | Patch |
|---|---|---|---|---|---|
| 0 | 2 um | 8 um, 8 um | 9 um | none (commit 9fc3b5e) | none |
| 1 | 4 um | 8 um, 8 um | 9 um | --cross-count 2 | runs/stage_x2.patch |
| 2 | 6 um | 8 um, 8 um | 9 um | --cross-count 3 | runs/stage_x3.patch |
| 3 | 4 um | 8 um, 8 um | 10 um | --cross-count 2 | runs/stage_x2r.patch |
| 4 | 4 um | 9.4 um, 8 um | 10.7 um | --cross-count 2 --tail-finger 4.7 | runs/stage_x2rc.patch |
| 5 | 4 um | 8.5 um, 8.5 um | 10.5 um | --cross-count 2 --tail-finger 4.25 --inject-finger 4.25 | spice/ of commit 3bbef72 |

The results follow, from the extracted core. Frequencies are the core
bench's code 0 and code 63 with the lock trim in. The amplitude is the
start-up bench's mean differential ring amplitude at the end of its run.
The lock range is the lock-range bench's centre against the calibrated
f0 and its half-range, at 400 mV per phase.

| Attempt | Code 0, ss_hot_hicap | Code 63, ss_cold | Amplitude ff_cold, ss_hot_hicap | Lock range tt | Lock range ss_hot_hicap |
|---|---|---|---|---|---|
| 0 | 658.1 MHz | 591.4 MHz | 96, 88 mV | -2.03%, 2.43% | +0.02%, 1.27% |
| 1 | 575.4 MHz | 507.1 MHz | 126, 125 mV | -1.0%, 4.0% (rising sweep; falling held to -6%) | range_error at code 0 |
| 2 | not run | not run | 156, 158 mV | code 31 and 32 within 3% of fin/6 | 3 ring edges in a window |
| 3 | 611.3 MHz | 553.8 MHz | 108, 109 mV | -1.34%, 3.18% | not run (code 0 under 612.5 MHz) |
| 4 | 651.1 MHz | 601.5 MHz | 108, 114 mV | -1.47%, 2.92% | -0.01%, 1.85% |
| 5 | 640.2 MHz | 588.0 MHz | 108, 112 mV | -1.82%, 3.2% (rising sweep; falling held to -6%) | -0.07%, 1.98% |

At ff_cold attempt 5 locks from below 2.31 GHz (the falling sweep held to
its end) to about 2.515 GHz on the rising sweep. Attempt 0's figures are
from runs/extracted_core_rows.md and runs/lock_range_extracted.md.

## 2. What the table shows

A larger cross-coupled pair raises the ring's amplitude and widens the
lock range at every corner run, because the pair steers more of its tail
at the input's peak. It also slows the ring. In attempts 1 and 2 the
replica still held the loads' swing for the old current, so the ring
swung about 11% more than 400 mV would give and ran 13% slower, and
attempt 2 failed the lock-range bench at both corners. Attempt 3 holds
the swing again but leaves code 0 under fin/4 for 2.45 GHz at
ss_hot_hicap. Attempts 4 and 5 win the speed back with tail current.
Attempt 4 runs code 63 further above fin/4 at 2.35 GHz at ss_cold, and
attempt 5 puts its extra current through both the DC tail and the
injection device, whose fingers must match in the drawn row. Attempt 5
was kept, and its margin at ss_hot_hicap (code 0 at 640.2 MHz against
637.5 MHz for 2.55 GHz) is smaller than attempt 0's.

## 3. The design kept

With attempt 5 at ss_hot_hicap the replica loop ran out of range, so the
held swing was 387 mV against a 350 mV reference and the bank bench
found code 63 too slow for its window (doc/notes/replica_headroom_ss_hot_hicap.md).
Commit e15c260 keeps attempt 5's stage with 3.5 um load fingers in the
ring and the replica, which holds the loop in range. The clean-clone
sign-off run of commit ecd9792, whose circuits are those of e15c260
(runs/ci_table.md), gives on the extracted core:

| Row | Figure |
|---|---|
| hold | 0.74 to 2.98 deg, 9.53 and 10.15 deg at ss_hot_hicap |
| lock | 0.69 to 8.66 deg, range_error at ss_cold and 2.35 GHz |
| lock_mismatch | 0.90 to 4.43 deg over the ten samples |
| sensitivity | 0.81 to 5.91 deg |
| startup | 0.58 to 0.80 us, 98.4 mV of ring amplitude at ss_hot_hicap |
| bank_step, bank_span | 0.83 to 1.22%, 1.44 to 1.73 |
| supply_current | 2.80 mA |

The held swing at ss_hot_hicap is 360 mV, which the swing reference sets
on the high MIM corner, and there the lock range and the ring's amplitude
fall back to about the edge of what hold and start-up need.
