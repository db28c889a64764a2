# Lock order moves the ring's own frequency

With the drive held within 16% over the corners, the lock-range centre
still moved with the corner and grew faster than the half-range as the
drive rose (runs/lock_range_by_corner.md).

Cause. Lock order shifts the free-running ring even far from lock. On
ring_core alone (its own replica and converter, code 24, tt) with ideal
sine sources on the tail gates, 60 mV of drive in lock order lowered
the ring from 709 to 662, 667 and 680 MHz with fin at 1.96, 2.45 and
3.06 GHz, none of them near four times f0, while calibration order (A on
every tail) left it within 0.1% of the undriven 708 MHz. The same held
with 2.2 kOhm resistors for loads (shift about -6%) and with an ideal
linear transconductor for each tail (-5%), and with an ideal
differential-only coupling between stages, so neither the loads, the
tail device nor the common mode carries it. The shift follows the phase
step of the drive from stage to stage (negative in lock order, positive
in input order, near zero for equal phases) and grows about as the
square of the drive, while the half-range grows linearly. Each stage's
injection leaves sidebands in its output that the next stage's tail
mixes down again, so the product depends on the two drives' phase
difference. These runs were made with a script outside the repository,
on the cells as they stood then.

A calibration order cannot reproduce the shift. The only drive pattern
over three tails whose fin/4 and fin/2 sums both vanish is equal phases
on every tail (the remaining vector of a three-point DFT), and equal
phases give a different second-order shift from lock order.

Fix. None that follows the corner. The drive is held within 16% and set
near 100 mV, so that the half-range reaches 1.8 to 2.6% at the ss
corners, and a 2-unit lock trim takes out the mean offset. The lock,
hold and sensitivity rows stay open where the residual offset and the
half-range do not leave room (signoff/pending).
