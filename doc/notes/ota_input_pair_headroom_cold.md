# Swing amplifier's input pair in triode at 1.62 V and -40 C

At sf, 1.62 V and -40 C with the high passives the replica held 413 mV
against a 349 mV reference, and at ss, 1.62 V and -40 C with the high
passives 377 mV against 347 mV (runs/crossed_corners.md).

Cause. The input pair's gates sit the held swing (about 0.35 V) below
vdd, and its drains sit one PMOS diode drop below vdd. The standard
pfet_01v8 diodes of 2/0.25 have a threshold of 1.02 to 1.07 V at -40 C
and drop 1.17 to 1.21 V at 10 uA, while the nfet pair's sources sit
only 0.80 to 0.88 V below their gates. The pair was left with 11 mV of
Vds at sf, 26 mV at ss with the high passives, and 69 and 79 mV against
a Vdsat of 69 and 63 mV at ff_cold and ss_cold, so it worked as a pair
of resistors and the loop's gain collapsed at every cold corner at
1.62 V.

Fix. The four PMOS mirror devices are low-threshold pfets (4/0.7),
which drop about 0.5 V less. The pair keeps at least 150 mV above its
Vdsat at every corner checked, 0.22 V of Vds at sf, 1.62 V and -40 C,
where the replica now holds 351 mV against 349 mV. The length of 0.7 um
keeps the systematic offset within about 6 mV at every corner, where
0.35 um gave up to 9 mV.
