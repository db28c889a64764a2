# Phase offsets on the sources charged the coupling capacitors unequally

B and C were first given phase offsets of -120 and -240 degrees. The
exchange bench then read 0.3 degrees of false skew after 24 periods.

Cause. A sine with a phase offset starts away from zero, so the three
input capacitors charged differently at t = 0 and settled slowly.

Fix. B and C start with delays of a third and two thirds of the input
period, so every source starts from zero. The prescaler benches do the
same.
