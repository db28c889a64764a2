# The ring does not switch fully at a 400 mV load drop

The first ring (28 tail units, 8 um pairs, 5 um loads) oscillated with
120 to 215 mV of single-ended swing at the replica's vbp, far from full
switching.

Cause. The stage gain at the balanced point is about (gm/Id) times half
the held drop, times the ratio of the triode load's small-signal to
large-signal resistance (about 0.7). With 400 mV held, gm/Id near 15 per
volt leaves a loop gain only just above the 2 that three stages need.

Fix. 32 um pairs and 16 tail units (160 uA), with 3 um loads, so the ring
oscillates with about 200 mV single-ended swing and its frequency sits
at 800 MHz (code 0) to 485 MHz (code 63) at tt. The ring stays
near-sinusoidal, and the converter is sized for that swing.
