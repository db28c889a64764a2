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
