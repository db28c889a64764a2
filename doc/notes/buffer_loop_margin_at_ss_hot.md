# Buffer self-bias loop at 56 degrees at ss_hot

With a 55 kOhm feedback resistor the buffer self-bias loop crossed unity
near 83 MHz with 56 degrees of margin at ss_hot and ss_hot_hicap (60 at
tt).

Cause. The buffer output pole (about 20 kOhm against the limiter
coupling and the drains) was close to the crossing that the feedback
resistor and the 290 fF gate coupling set.

Fix. The feedback resistor is 110 kOhm (l = 120 um), which moves the
crossing to 45 to 67 MHz and gives 77 to 81 degrees.
