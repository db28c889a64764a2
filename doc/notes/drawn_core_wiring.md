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

Fix, first part. The fixed load is 22 units, and the prescaler carries
46 fF a output of wiring at its top level while it simulates the core's
schematic (spice/prescaler.spice), so the schematic and the drawn core
see about the same load. The extracted core then spans 1.45 at ss_hot,
1.46 at ss_cold, 1.58 at tt, 1.69 at ss_hot_hicap and 1.74 at ff_cold,
with steps of 2.0 to 2.5%.

Still open. The bits need equal plate wiring a unit, which the schematic
already assumes with one switch a unit. The layout draws one wide switch
for each bit and a riser whose length does not scale with the bit, so
the small bits stay light. The span at the two cap-low ss corners misses
in the schematic as well (doc/notes/bank_step_span_corner_spread.md).
