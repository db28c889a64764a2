# Sink-gate filter of the swing reference at the reference frequency

The filter between vbn and the reference sink's gate was labelled about
20 MHz, but its 20 um res_high_po_0p35 (20.9 kOhm at typical) and 6 um
MIM plate (76 fF) put its corner at 101 MHz at typical and 76 to 136 MHz
over the corners, about the 96 MHz at which the switched node kicks the
gate through the sink's Cgd. It passed the kicks it was placed to
reject.

Fix. The filter is 80 um of res_high_po_0p35 (81 kOhm at typical, 69 to
93 kOhm over the corners) with a 14 um plate (400 fF, 352 to 453 fF), a
corner of 4.9 MHz at typical and 3.8 to 6.6 MHz over the corners. The
resistances and capacitances are the kit's, from an operating point and
a 1 MHz AC run of each part alone at tt, ss_hot, ss_hot_hicap and
ff_cold. Its time constant of about 32 ns is short against the bias's
start-up of 0.5 to 1 us.

The kick itself is small. The bias bench measures it as the gate's
peak-to-peak over its settled window, and the vref ripple hardly moves,
because the switched capacitor sets it (runs/replica_amplifier_repair.md).
