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

With the larger cross-coupled pair (commit 3bbef72) the same transient
stopped again in its first picoseconds, at ff_cold with the deck of that
commit, and at other corners with each setting tried on the way (gmin,
maxord, tolerances, a smaller rshunt, a larger itl4, every break closed
or no initial conditions). ngspice named the converter breaks'
return nodes or the reference source as the trouble. Each setting mended
some corners and stopped others, so these are numerical rather than a
circuit fault, and the cause was not traced further.

Fix. The deck's stand-ins for the ring's loads and tails were the earlier
ring's sizes, so they were replaced by ring_core itself with its outputs
joined in pairs. The ripple transient raises gmin to 1e-10 and holds its
step to 10 ps. All five corners then ran, with margins of 75.8 to 82.0
deg as before (the deck of commit e15c260 run by hand with ngspice from
the run folders of `signoff sim signoff/prescaler.toml stability`). The
deck now takes about 9 CPU minutes a corner, against under 1
(runs/ci_cpu_minutes.md).

The ripple transient then left the deck, because the bias bench measures
the reference's ripple with the whole replica_bias. The replica loop's
vref is the plate reference's estimated swing below vdd, the buffers and
the exchange take vbn from replica_bias with its reference stopped, and
the operating point keeps the 1 TOhm shunt. The margins moved by at most
0.003 deg at the five corners (75.84 to 81.98 deg) and a corner takes
about 10 s (`signoff sim signoff/prescaler.toml stability --corner C`
for each corner).
