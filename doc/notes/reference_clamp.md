# Clamp of the swing reference while ref is absent

A diode clamp could not hold vref within 0.6 V of vdd, and the first
activity detector never closed the clamp when ref stopped low.

Cause. pfet_01v8 needs more than 0.7 V for 10 uA at tt and passes only nA
at 0.6 V at ss_cold, and any diode that holds 0.6 V leaks about 10% at a
534 mV swing. The detector's phase-2 pump stayed on with a static ref.

Fix. A clamp driven by a reference-activity detector whose bucket pump
runs through two non-overlapping switches, so it never conducts with a
static ref. Smaller bucket and alive capacitors close it in about 120 ns,
and vref stays within 0.43 V of vdd at tt. This was checked once by hand.
No bench tests it yet.
