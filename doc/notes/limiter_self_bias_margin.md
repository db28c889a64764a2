# Self-biased limiter loop at ss_cold

The first limiter inverter was biased by a resistor from its own output.
That loop had 53 degrees of phase margin at ss, 1.62 V and -40 C (93 to
121 degrees elsewhere).

Cause. With the two thresholds adding to more than the supply at
ss_cold, the inverter sits below threshold at its operating point. Its
output pole falls to below 1 MHz and the gate network's pole becomes the
second one.

Fix. The limiter gate is biased through a resistor from a
diode-connected inverter of the same ratio at half the size, so no loop
is left around the limiter.
