# Block benches at the crossed corners

Each block's shortest bench ran once at six corners that the locked set
leaves out, with

    signoff sim runs/crossed/crossed.toml buffer exchange ring bias converter --corner C -j 2

for every corner C of runs/crossed/crossed.toml (schematic, estimated
wire loads). The locked corners are unchanged. The table below gives the
figures that bear on each block's duty.

| Corner | Gate drive at 400 / 200 mV (mV) | fin/4 cancel (dB) | Ring f0 code 0 / 63 (MHz) | Ring swing (mV) | Held swing (mV) | vbp (V) | Duty (%) | Converter (mA) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap high | 99.0 / 96.0 | -48.7 | 815 / 460 | 176 | 377 | 0.29 | 50.9 | 0.13 |
| ff, 1.62 V, 105 C, res and cap low | 89.6 / 90.0 | -50.0 | 737 / 477 | 193 | 445 | 0.61 | 49.3 | 0.68 |
| ff, 1.98 V, -40 C, res and cap low | 109.0 / 110.1 | -63.5 | 942 / 596 | 190 | 455 | 0.94 | 50.8 | 1.06 |
| ss, 1.98 V, -40 C, res and cap low | 109.1 / 109.7 | -53.2 | 999 / 647 | 201 | 453 | 0.68 | 51.0 | 0.39 |
| sf, 1.62 V, -40 C, res and cap high | 98.4 / 99.3 | -51.1 | 708 / not measured | 181 | 414 | 0.36 | 50.7 | 0.15 |
| fs, 1.98 V, 105 C, res and cap low | 109.8 / 110.3 | -51.0 | 816 / 544 | 205 | 451 | 0.88 | 49.0 | 1.32 |

Every block ran at every crossed corner. What missed, and is listed in
signoff/pending under crossed_corners:

- sf, 1.62 V, -40 C: the replica holds 414 mV against a 349 mV
  reference, 19% over, because the amplifier runs out of range with slow
  nfets cold. The ring bench gave no figure at code 63, because the ring
  (708 MHz at code 0, 553 MHz at code 21) needs more than its 40 ns for
  18 cycles there.
- ss and ff at -40 C with cap low (and ss at 1.98 V): the ring runs at
  942 to 999 MHz at code 0 and 596 to 647 MHz at code 63, so the bank
  does not reach 587.5 MHz (fin/4 at 2.35 GHz), the same failure as the
  locked corner ss_cold.
- The converter draws 1.06 and 1.32 mA at the fast corners, over the
  plan's 0.9 mA (no row bears on it off tt).

## Second run, extracted core

The same benches ran again on commit 848b765 with the prescaler's
extracted core (one switch a unit, 22 fixed units, parallel devices
merged), after runs/crossed/crossed.toml gained the core's layout and
extracted keys:

    signoff sim runs/crossed/crossed.toml buffer exchange ring bias converter --corner ss_cold_hicap,ff_hot_lowv,ff_cold_lowcap,ss_cold_highv,sf_cold,fs_hot -j 2

The ring bench then stopped short of 18 cycles at code 63 at ff_hot_lowv
and sf_cold, where the ring starts slowly, so its transient became 50 ns
with the window at 35 to 50 ns, and those two corners ran again with

    signoff sim runs/crossed/crossed.toml ring --corner ff_hot_lowv,sf_cold -j 2

The table below gives the new figures. The buffer, exchange, bias and
converter figures are those of the first run to within 0.1%, because
those blocks did not change.

| Corner | Gate drive at 400 / 200 mV (mV) | Ring f0 code 0 / 21 / 63 (MHz) | Ring swing (mV) | Held swing (mV) | Duty (%) | Converter (mA) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap high | 99.0 / 96.0 | 775 / 628 / 457 | 146 | 377 | 50.9 | 0.13 |
| ff, 1.62 V, 105 C, res and cap low | 89.6 / 90.0 | 648 / 562 / 448 | 179 | 445 | 49.3 | 0.68 |
| ff, 1.98 V, -40 C, res and cap low | 109.0 / 110.1 | 819 / 705 / 557 | 165 | 455 | 50.8 | 1.06 |
| ss, 1.98 V, -40 C, res and cap low | 109.1 / 109.7 | 878 / 762 / 608 | 170 | 453 | 51.0 | 0.39 |
| sf, 1.62 V, -40 C, res and cap high | 98.4 / 99.3 | 670 / 534 / 380 | 154 | 414 | 50.7 | 0.15 |
| fs, 1.98 V, 105 C, res and cap low | 109.8 / 110.3 | 724 / 634 / 512 | 185 | 451 | 49.0 | 1.32 |

With the heavier extracted core the bank now reaches 587.5 MHz (fin/4 at
2.35 GHz) at ff, 1.98 V, -40 C and 637.5 MHz (fin/4 at 2.55 GHz) at
every crossed corner, the nearest being ff, 1.62 V, 105 C with 648 MHz
at code 0. What still misses, and stays listed under crossed_corners:

- ss, 1.98 V, -40 C, cap low: code 63 runs at 608 MHz, so the bank does
  not reach 587.5 MHz.
- sf, 1.62 V, -40 C: the replica holds 414 mV against a 349 mV
  reference, as in the first run.
- The converter draws 1.06 and 1.32 mA at the fast corners at 1.98 V.

## Third run, larger cross-coupled pair

The same benches ran again on commit e15c260, whose stage puts a fifth of
its current on the cross-coupled pair, with 8.5 um tail and injection
devices and 3.5 um load fingers:

    signoff sim runs/crossed/crossed.toml buffer exchange ring bias converter --corner ss_cold_hicap,ff_hot_lowv,ff_cold_lowcap,ss_cold_highv,sf_cold,fs_hot -j 8

The table below gives its figures. The converter's are those of the
second run to within 0.1%, and the gate drive is about 1.5% lower,
because the injection device is wider.

| Corner | Gate drive at 400 / 200 mV (mV) | Ring f0 code 0 / 21 / 63 (MHz) | Ring swing (mV) | Held swing (mV) | Duty (%) | Converter (mA) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap high | 97.5 / 94.6 | 789 / 637 / 463 | 161 | 377 | 50.9 | 0.13 |
| ff, 1.62 V, 105 C, res and cap low | 87.9 / 88.3 | 646 / 558 / 444 | 205 | 445 | 49.3 | 0.68 |
| ff, 1.98 V, -40 C, res and cap low | 106.9 / 107.9 | 822 / 704 / 555 | 184 | 455 | 50.8 | 1.06 |
| ss, 1.98 V, -40 C, res and cap low | 107.0 / 107.6 | 892 / 772 / 614 | 185 | 453 | 51.0 | 0.39 |
| sf, 1.62 V, -40 C, res and cap high | 96.9 / 97.8 | 672 / 532 / 379 | 172 | 413 | 50.7 | 0.15 |
| fs, 1.98 V, 105 C, res and cap low | 107.7 / 108.2 | 731 / 638 / 514 | 205 | 451 | 49.0 | 1.32 |

The ring swings 10 to 15% more than in the second run. What misses is
what missed before, and stays listed under crossed_corners:

- ss, 1.98 V, -40 C, cap low: code 63 runs at 614 MHz, above 587.5 MHz.
- sf, 1.62 V, -40 C: the replica holds 413 mV against a 349 mV
  reference. At ss, 1.62 V, -40 C with the high corners it holds 377 mV
  against 347 mV, as in both earlier runs.
- The converter draws 1.06 and 1.32 mA at the fast corners at 1.98 V.
