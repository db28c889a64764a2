# Calibration in input order locks the ring at fin/2

With inj_en low the first phase exchange sent A, B and C to tails 1, 2 and
3. At 2.45 GHz and 400 mV per phase the free-running sweep read 1225 MHz
on every code from 0 to 32, which is fin/2, and the search failed.

Cause. A stage lags the one before it by a sixth of the ring period, so
the second harmonic of the tail current steps by 120 degrees per stage.
Input order steps the injected phase by the same 120 degrees, so it lines
up the fin/2 pull while it cancels the fin/4 pull. No ordering of three
phases 120 degrees apart cancels both (checked for all 48 orderings with
and without inversion).

Fix. In calibration every tail is driven by buffer A. The three
injections then cancel at fin/4 and at fin/2. Every buffer drives three
equal paths in both modes (dummy paths with dummy tail gates), so the
drive on each tail and the mean tail current do not change with inj_en.
