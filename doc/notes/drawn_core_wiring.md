# Drawn core slower and with uneven bits

The first extracted ring core (capacitance only, 34 fixed units) ran at
627 MHz at code 0 and 416 MHz at code 63 at tt, against 759 and 465 MHz
for the schematic in the prescaler. Its span was 1.40 to 1.63 over the
five corners (core_bank_span at least 1.6), and its largest code step
was 1.8 to 2.2%.

    signoff run signoff/ring_core.toml

Cause. Every ring output carries about 50 fF of wiring in the drawn core:
about 22 fF to the supplies, 8 fF to its own stage's tail and cross-coupled
source, 8 fF to the other outputs and 13 fF to its own bank plates. The
schematic carried an 8 fF estimate. The fixed part lowers f0 and the
span together. The steps are uneven because the bottom-plate wiring of a
bit does not scale with its weight. Per unit it is 2.1 fF for bit 0,
1.4 fF for bit 1 and 0.6 fF for bit 5, so an open small bit keeps more
of its capacitance in series with its plate, and its step is smaller.
The fitted weights at tt are 1, 2.4, 5.1, 10.7, 22.3 and 44.1, and the
largest step is from code 15 to 16.

Fix, first part. The fixed load is 22 units. While the prescaler still
simulated the core's schematic it carried 46 fF a output of wiring at
its top level, so that the schematic and the drawn core saw about the
same load. It now simulates the extracted core and carries no estimate.
The extracted core then spans 1.45 at ss_hot,
1.46 at ss_cold, 1.58 at tt, 1.69 at ss_hot_hicap and 1.74 at ff_cold,
with steps of 2.0 to 2.5%.

Fix, second part. Every unit cell now carries its own switch under its
plate, one finger of 0.42 by 0.15 um with a drain of its own, as the
schematic has it. The drain rises on li and met1 to the row track, and
the track of a bit runs only from its first plate via to its last drain.
Rows of a bit are joined by one short met2 link a row, and each row has
its own substrate tap. Code lines come up the dummy columns and run along
the row under the gates, so no bit carries a riser past other rows. The
small bits pair up at the two ends of the bottom rows for that reason.
Fixed and dummy plates tie down to the row tap locally instead of
through long vss tracks, which took the track ends away from the bits.
The stage-to-stage met3 tracks and the met4 output lines are 0.34 um
wide, the least that holds their via3.

In the extracted layout the net capacitance a unit of the bit nodes is
now 0.82, 0.78, 0.81, 0.81, 0.71 and 0.66 fF for bits 0 to 5 (0.81 for
the trim), against 2.06, 1.41, 1.13, 0.91, 0.69 and 0.59 fF before.
Leaving out the part to the top plate, which switches with the unit, it
is 0.67 fF for bit 0, 0.62 fF for bits 1 to 3, 0.52 fF for bit 4 and
0.47 fF for bit 5. Every switch drain is 0.13 um2 with 1.46 um of edge.
Each output carries 48.6 to 49.7 fF of wiring (49.2 to 50.2 fF before),
of which 16.1 to 17.8 fF goes to the supplies.

    signoff extract signoff/ring_core.toml

The extracted core now steps at most 1.28% at tt, 1.16% at ss_hot,
1.11% at ss_cold, 1.38% at ss_hot_hicap and 1.47% at ff_cold, always
from code 15 to 16. The fitted weights at tt are 1, 2.07, 4.26, 8.61,
17.46 and 34.74. The span is 1.42 at ss_hot, 1.43 at ss_cold, 1.56 at
tt, 1.66 at ss_hot_hicap and 1.71 at ff_cold. DRC and LVS are clean and
the planted open bit 5 unit is caught by LVS.

    signoff run signoff/ring_core.toml

Fix, third part. Most of what remained between the bits was sidewall
coupling between neighbouring plates and tracks of different nets, about
0.1 fF for each side a unit shares with another net. Only the part that
goes to vss, the code lines and the trim makes a unit light. Coupling to
the plate of another bit adds to the frequency step at some codes what it
takes at others, and leaves the fitted weights alone. With the small bits
at the ends of the bottom rows, a unit of bit 0 had vss on all four
sides. The fixed load and the trim now fill the bottom three rows. Above
them bits 0, 1 and 2 each take the left end of a row between rows of
bit 5, which fills the rest, and bits 4 and 3 fill the top three rows. A
small unit then has the dummy column on one side and other bits on the
rest. The rows of bit 5 link in a column that both rows share.

In the extracted layout the capacitance a unit from the bit node to vss,
the code lines and the trim is 0.40 fF for bits 0 to 2, 0.48 fF for
bit 3, which faces the top dummy row, 0.41 fF for bit 4 and 0.44 fF for
bit 5, against 0.67, 0.53, 0.46, 0.46, 0.41 and 0.44 fF before. The
coupling a unit to the other bits rose to 0.25, 0.23 and 0.21 fF for
bits 0 to 2, so that with it counted a small unit still carries about
0.1 fF more than a large one. That part does not move the weights.

    signoff extract signoff/ring_core.toml

The extracted core now steps at most 1.17% at ff_cold, from code 3 to 4,
1.08% at ss_hot_hicap and 0.95% at tt, both from code 15 to 16, and
0.81% at ss_hot and ss_cold, against 1.47, 1.38, 1.28, 1.16 and 1.11%
before. The fitted weights at tt are 1, 2.03, 4.07, 7.98, 16.40 and
32.71. The span is 1.425 at ss_hot, 1.434 at ss_cold, 1.557 at tt,
1.660 at ss_hot_hicap and 1.714 at ff_cold, no lower than before at any
corner. Each corner was one run of the core bench.

    signoff sim signoff/ring_core.toml core --corner ff_cold

DRC in KLayout and Magic and LVS are clean, and the planted open bit 5
unit is still caught by LVS. The spec stays open on core_bank_span.

    signoff run signoff/ring_core.toml

Still open. Each unit of the large bits carries a whole drain where the
wide switches shared one between two fingers, which took about 0.025
off the span at every corner. The extracted core has 466 transistors
instead of 124, which layout/merge_parallel.py merges back to 83 for
simulation (doc/notes/extracted_core_device_count.md). The span at the two cap-low ss corners misses in the
schematic as well (doc/notes/bank_step_span_corner_spread.md).
