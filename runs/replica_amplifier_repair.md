# Replica bias amplifier, sink-gate filter and bench loads

The swing amplifier of replica_bias was repaired in commit 023884f. Its
PMOS mirrors are low-threshold 4/0.7 devices in place of standard 2/0.25
ones, and its output mirror is 6/0.75 and 6.3/0.75 in place of 2/2 and
2.1/2, so that the input pair and the output sink stay saturated at
every corner (doc/notes/ota_output_sink_triode.md,
doc/notes/ota_input_pair_headroom_cold.md,
doc/notes/replica_loop_fold_pole.md). The sink-gate filter of the swing
reference moved from about 100 MHz to 4.9 MHz
(doc/notes/sink_gate_filter_corner.md). The bias bench now loads vbp and
vbn with ring_core and phase_exchange, and the ring bench feeds the
injection gates through phase_exchange (doc/notes/bias_bench_ring_load.md).

## 1. Runs

Every figure comes from the schematic of replica_bias with the extracted
ring core (`make extract` once in the worktree). Three sets were run:

| Set | Commit | Command or method |
|---|---|---|
| before | e8209a9 | `signoff sim signoff/prescaler.toml BENCH --corner C -j 1 --samples 0 --out DIR` for BENCH of bias, stability and ring |
| before, ring load | e8209a9 circuit, 023884f bias bench | the run folder of the 023884f bias bench at corner C, run by hand with ngspice after replica_bias in its cells.spice was replaced by that of e8209a9 |
| after | 023884f | the same signoff command as the first set |

The sink's Vdsat is the bias bench's mean of the device's own vdsat over
its settled window (the figure sink_margin_mv is vbp less that Vdsat).
The first set's bench does not print it, so it comes from the second.

## 2. Amplifier at the five corners

The table below gives vbp, the output sink's Vds (which is vbp) against
its Vdsat, and the held swing against the reference. The held swing and
vbp of the first set are those of the earlier bench with its stand-in
loads.

| Corner | vbp before (V) | vbp after (V) | Sink Vdsat before (V) | Sink Vdsat after (V) | Swing before (mV) | Swing after (mV) | Reference (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.627 | 0.625 | 0.243 | 0.102 | 396.7 | 394.1 | 396.4 |
| ss_hot | 0.361 | 0.357 | 0.296 | 0.125 | 446.3 | 442.7 | 440.9 |
| ss_cold | 0.345 | 0.343 | 0.193 | 0.080 | 448.5 | 445.4 | 441.9 |
| ss_hot_hicap | 0.251 | 0.234 | 0.305 | 0.127 | 360.5 | 351.1 | 346.4 |
| ff_cold | 0.895 | 0.894 | 0.194 | 0.081 | 356.5 | 355.2 | 360.9 |

Before the repair the sink was 51 mV inside triode at ss_hot_hicap
(vbp 0.253 V in the second set) and had 66 mV to spare at ss_hot. After
it, it has at least 107 mV at every corner. With the ring's own loads
and the old amplifier the held swings were within 0.4 mV of the first
set.

The table below gives the stability bench's replica loop and the row's
worst loop at each corner.

| Corner | Replica margin before (deg) | Replica margin after (deg) | Crossing before (MHz) | Crossing after (MHz) | stability row before (deg) | stability row after (deg) |
|---|---|---|---|---|---|---|
| tt | 84.9 | 82.9 | 24.6 | 28.8 | 79.81 | 79.81 |
| ss_hot | 85.2 | 83.1 | 23.1 | 25.1 | 77.34 | 77.34 |
| ss_cold | 80.9 | 76.2 | 41.7 | 59.5 | 75.84 | 75.84 |
| ss_hot_hicap | 100.5 | 89.8 | 8.2 | 10.5 | 78.42 | 78.42 |
| ff_cold | 86.9 | 83.0 | 19.5 | 32.5 | 81.98 | 81.98 |

The row's worst loop is the buffer or the converter at every corner
both before and after, so the stability row did not move. The replica
loop crosses higher because the amplifier now has its gain at every
corner.

## 3. Sink-gate filter

The table below gives the peak-to-peak of the sink's gate and of vref
over the bias bench's settled window, with the old filter (second set)
and the new one (third set).

| Corner | Gate kick, 21 kOhm and 76 fF (mV) | Gate kick, 81 kOhm and 400 fF (mV) | vref ripple before (mV) | vref ripple after (mV) |
|---|---|---|---|---|
| tt | 0.113 | 0.026 | 0.836 | 0.827 |
| ss_hot | 0.132 | 0.031 | 0.883 | 0.883 |
| ss_cold | 0.120 | 0.030 | 0.931 | 0.941 |
| ss_hot_hicap | 0.082 | 0.019 | 0.543 | 0.545 |
| ff_cold | 0.097 | 0.022 | 0.772 | 0.776 |

The new corner cuts the kick about fourfold. The vref ripple is that of
the switched capacitor itself and did not move.

## 4. Figures that other benches take from the bias

The ring bench gives the figures below at code 0 (f0 also at code 63).
Before is commit e8209a9 with its ideal 1.2 kOhm tail-gate resistors,
after is commit 023884f with phase_exchange.

| Corner | vbp before (V) | vbp after (V) | Ring swing before (mV) | Ring swing after (mV) | f0 code 0 before (MHz) | f0 code 0 after (MHz) | f0 code 63 before (MHz) | f0 code 63 after (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.622 | 0.619 | 173.4 | 172.3 | 726.4 | 727.6 | 462.5 | 463.7 |
| ss_hot | 0.364 | 0.361 | 213.1 | 211.8 | 706.2 | 707.4 | 491.6 | 492.7 |
| ss_cold | 0.346 | 0.344 | 189.9 | 189.3 | 871.2 | 870.9 | 600.6 | 600.5 |
| ss_hot_hicap | 0.250 | 0.233 | 154.4 | 147.1 | 673.4 | 683.4 | 402.7 | 409.8 |
| ff_cold | 0.882 | 0.881 | 143.5 | 143.4 | 774.6 | 774.1 | 448.2 | 448.3 |

At ss_hot_hicap the amplifier now holds the reference, so the held drop
falls from 360 to 351 mV, vbp falls by 17 mV, the ring swings 5% less
and runs 1.5 to 1.8% faster. The lock, bank, calibration and start-up
benches take vbp from the same block, so their figures at ss_hot_hicap
will move with it. None of them was rerun here.

## 5. Not run

The lock, bank, calibration, agreement and start-up benches were not
run, nor a whole `signoff run`. The stability bench was not run at the
crossed corners through signoff; the replica loop there was run by hand
from the stability bench's run folder with the corner's models, and gave
84.2 deg at sf, 1.62 V, -40 C, 85.8 deg at ss, 1.62 V, -40 C with the
high passives and 71.5 deg at ff, 1.98 V, -40 C with the low passives.
