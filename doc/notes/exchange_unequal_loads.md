# Phase exchange paths unequal in lock order

The first all-A exchange gave 3 to 7 degrees of path skew in lock order
and a 10% change of tail drive between the two modes.

Cause. In calibration B and C drove only two paths, and their off gates
landed on their own dummy nets while A's landed on the tail paths.

Fix. B and C take a third dummy path that is on in calibration, so every
buffer drives three paths and carries three off gates in either mode. The
skew at tt fell to 2.9 degrees. The 9.5% mode step remains, because a
dummy tail gate is not an exact copy of a working tail.
