# Bias settled on another mismatch sample

Mismatch sample 9 did not lock at tt on the schematic (1077 deg) nor on
the extracted core (893 deg, `signoff run signoff/prescaler.toml` on
commit 848b765). Its code sweep ran at 779 MHz at code 0, about 7% above
the other samples, and code 31 ran slower than code 32, so the bank fit
put the calibrated code far from fin/4.

Cause. Every whole-prescaler deck starts from the bias of a separate run
of replica_bias alone. ngspice draws a sample's device values in an order
set by the whole netlist, so replica_bias alone holds other values than
the same devices inside the prescaler. The capacitance of the swing
reference's plate, printed by an operating point of each deck with the
sample's header, was 277.661 fF in the bias run and 277.715 fF in the
sweep and lock decks, which agree with each other. At sample 9 the bias
run ended at vbn 826 mV and vref 1442 mV, and the sweep ended at vbn
849 mV and vref 1322 mV. Every mismatch sample was swept while its bias
moved by tens of millivolts from a state that belongs to another sample.
The nominal corners were not affected, because they draw nothing.

Fix. The bias run keeps the prescaler's whole top level and the bench's
sources and includes, with the supply of every block but replica_bias
tied to vss (prescaler/decks.py, bias_only_top). A first version still
drew other values, because it alone included bench/swing_reference.spice,
whose parameters read the kit's capacitor parameters and move the draws.
Every prescaler deck now includes that file, and an operating point of
the bias run and of the sweep of sample 3 then printed the same plate
capacitance (277.547 fF). Sample 9 locked at code 20 with 4.27 deg with
the first version, and the nominal tt lock run gave the same code and
drift as before (code 20, 2.166 deg). These runs were made by hand with
the sample's header and netlist from the sign-off run:

    SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=... SIGNOFF_SEED=N SIGNOFF_FIN=2.45e9 SIGNOFF_AMP=0.4 python3 -m prescaler.lock

The bias run inside the prescaler takes about 31 s of CPU against 5.4 s
alone (sample 9, run by hand under /usr/bin/time), because the unpowered
blocks are still evaluated at every step. Only mismatch samples take it,
since a nominal corner draws nothing and replica_bias alone is exact
there.
