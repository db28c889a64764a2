# Minimum multiplexer into the tail coupling

The first multiplexer (two gated NANDs and a NAND, minimum devices)
drove the tail coupling directly. The tail drive was 45 mV instead of
the 60 mV that the divider gives from a full square wave, and the drive
changed by 5.3% between lock and calibration at tt.

Cause. The last NAND could not swing the coupling plate in a half period,
and its lock and calibration inputs sit at different places in the nfet
stack, so the two modes had different edges.

Fix. An inverter drives the coupling plate after the last NAND. The
change between the modes fell to about 1%.
