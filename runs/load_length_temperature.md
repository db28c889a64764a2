# Ring frequency against temperature with longer loads

The row lock_after_temperature_change asks a code found at one end of the
temperature range to hold lock at the other. The lock range is 2 to 4.5%
wide each side, while the free-running ring moves by about 22% between
-40 C and 105 C. doc/notes/ring_f0_moves_with_temperature.md gives the
triode loads as one suspect, because the replica sets them at one drain
voltage and the ring's outputs sweep the whole range below it. A load
with more overdrive for the same resistance is more linear, so each
attempt lengthens the load finger (ring and replica alike) at 3 um width.

Each attempt ran on commit 3bbef72 with the extracted core rewritten by
runs/stage_variant.py and the schematic patch applied to a copy:

    python3 runs/stage_variant.py build/extracted/ring_core.merged.spice OUT --load-length L
    signoff sim signoff/ring_core.toml core --corner ss_hot,ss_hot_hicap --at temp=-40,105

The table gives the core bench's code 0 and code 63 at ss_hot (1.62 V)
at both temperatures, and the ratio of the two, from the extracted core
with the lock trim in.

| Load length | Patch | Code 0, -40 C | Code 0, 105 C | Ratio | Code 63, -40 C | Code 63, 105 C | Ratio |
|---|---|---|---|---|---|---|---|
| 0.35 um | none (commit 3bbef72) | 850.6 MHz | 696.7 MHz | 1.221 | 587.9 MHz | 485.2 MHz | 1.212 |
| 0.5 um | runs/stage_load_0.5.patch | 782.9 MHz | 612.8 MHz | 1.278 | 538.2 MHz | 423.0 MHz | 1.273 |
| 0.7 um | runs/stage_load_0.7.patch | 632.5 MHz | 476.2 MHz | 1.328 | 424.1 MHz | 320.9 MHz | 1.322 |
| 1.0 um | runs/stage_load_1.0.patch | no oscillation | no oscillation | | | | |

At 0.7 um the ring does not run at ss_hot_hicap and 105 C, and at 1.0 um
it runs at neither ss corner.

Longer loads make the temperature drift worse, not better, and slow the
ring until the bank cannot reach 2.55 GHz. With the load linear enough
the ring's delay would still follow the pair's share of the tail and the
MOS share of the load, both of which move with temperature. A drift of
about 21% against a lock range of a few percent cannot be closed by the
stage's sizes. A search run again after a temperature change, or a bias
that holds the stage delay instead of the swing (a frequency-locked
loop), would track it, and neither is part of this design.
