# Code sweep stopped with "timestep too small"

The 64-code sweep stopped at 583 ns, on the edge from code 52 to 53, with
"Timestep too small" on a code source branch.

Cause. The default abstol of 1 pA and vntol of 1 uV could not be met on
the first step after a code edge with 100 ps edges and the gear method.

Fix. The sweep and lock decks run with abstol 1e-10, vntol 1e-5 and
chgtol 1e-15 and a 5 ps print step. Both changes let the same deck run
past the edge.
