# Bias and ring benches on the neighbours' own devices

The bias bench loaded vbp with six standard-threshold 3/0.15 pfets and
vbn with three 16-unit tails behind 1.2 kOhm poly resistors,
sizes of a ring that no longer exists. The ring has twelve
low-threshold 3.5/0.35 load fingers on vbp (four a stage), and its DC
tails, cross-coupled tails and injection gates on vbn, the injection
gates through the exchange's MIM divider and 9 kOhm bias resistor. The
ring bench fed those gates through ideal 1.2 kOhm resistors.

Both benches now use the blocks themselves. The bias bench loads vbp
and vbn with ring_core, its outputs joined in pairs as in the stability
deck, and with phase_exchange, whose coupling cells carry vbn to the
injection gates with the buffers quiet. The ring bench drives its
injection gates from phase_exchange in calibration order with the
buffers quiet. Ring and exchange have a supply of their own in the bias
bench, so its idd is still that of the bias alone.

Note that the exchange is instantiated whole, not as its coupling cells
alone. signoff collects a block's netlist only for a block that the
deck instantiates by its top cell, so a deck that used
phase_exchange_coupling alone stopped with an unknown subcircuit.

With the ring's own loads the bias bench takes about 3 minutes a corner
instead of about half a minute, because the extracted core is simulated
with the bias.
