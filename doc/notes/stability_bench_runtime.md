# Stability deck slow with its loop breaks in the transient

The stability deck took up to 363 s of CPU, and the version with the
opened self-bias loops ran about ten times slower again.

Cause. The 1 MH loop-break inductor and the opened loops cost many Newton
iterations in every step of the ripple transient.

Fix. The transient runs with the break shorted (1 nH) and the injection
capacitors at 1 fF, with the gear method, and returns to the break for
the operating point and the AC run. The deck takes 15 to 34 s a corner.
