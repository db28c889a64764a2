# Ring bench too short for a slow ring

At the crossed corners ff, 1.62 V, 105 C and sf, 1.62 V, -40 C the ring
bench gave no frequency at code 63 on the extracted core
(`signoff sim runs/crossed/crossed.toml ring --corner ...`, commit
848b765).

Cause. The bench counts ten periods from the 8th to the 18th rising
crossing inside a 40 ns transient. At code 63 the ring there starts late,
with its 8th crossing at 18.4 ns at ff, 1.62 V, 105 C, and runs at 380
to 450 MHz, so the 18th crossing fell past 40 ns.

Fix. The transient is 50 ns, with the level and current windows at 35 to
50 ns. Both corners then gave 448 and 380 MHz at code 63
(runs/crossed_corners.md). No row reads the ring bench.
