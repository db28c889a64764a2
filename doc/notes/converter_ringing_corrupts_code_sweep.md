# Converter self-bias ringing corrupted the code sweep at ss_cold

The bank sweep at ss, 1.62 V and -40 C read codes up to 18% low and was not
monotonic, which the earlier note on bank switch charge put down to the
bank switches.

Cause. The ring itself was monotonic. With the inputs quiet, the period of
the stage 3 outputs (differential zero crossings) stayed within 0.5% of
its mean at every code (557 MHz at code 31, 551 MHz at code 32), while the
clk_out periods of the same cycles spread from 484 to 650 MHz in a
pattern that repeated every third cycle. The converter's self-bias loop,
with 25 degrees of margin there, moved the trip point of the input
inverters from cycle to cycle and shifted the clk_out edges by up to a
tenth of a period. A frequency taken from the few edges of a 14 ns window
read whatever part of that pattern it caught.

Fix. The converter was redesigned (no keepers, a held self-bias with its
dominant pole in the bias network, runs/converter_self_bias_attempts.md),
and every code of a sweep now settles for two reference cycles before its
window. With both changes clk_out follows the ring's own frequency to
within 0.1% at ss_cold, and the sweep is monotonic at every corner run
(runs/bank_step_span_attempts.md).
