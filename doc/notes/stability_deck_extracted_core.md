# Stability deck stopped on the extracted core

With the prescaler on the extracted ring core, the stability deck's
transient stopped with "timestep too small" at 6.2 ns at ss_cold
(`signoff run signoff/prescaler.toml`, commit 848b765), so the deck gave
no phase margin there.

Cause, as the fix indicates. The extracted core holds nets that only
capacitors reach, whose voltages the transient could not settle. Which
nets they are was not traced. The tolerances of the
other transient decks (abstol 1e-10, vntol 1e-5, chgtol 1e-15) mended
ss_cold but stopped ss_hot and ss_hot_hicap the same way (commit 26228a7,
`signoff run signoff/prescaler.toml`).

Fix. The transient keeps the default tolerances and puts a 1 TOhm shunt
on every node (rshunt=1e12). All five corners then ran, with phase
margins of 75.8 to 82.0 deg as on the schematic
(`signoff sim signoff/prescaler.toml stability`, commit 6c16d30).
