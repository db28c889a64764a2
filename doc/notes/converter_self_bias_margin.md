# Converter self-bias loop has 25 degrees of margin at ss_cold

The stability bench opens each converter input inverter at the output
end of its feedback resistor. At ss, 1.62 V and -40 C the loop crosses
unity at 121 MHz with 24.7 degrees of margin (91.6 at tt).

Cause. The inverters bias near threshold at ss_cold, so their output
pole falls to 60 to 100 MHz, close to the crossing that the 87 kOhm
feedback resistor and the gate capacitance set.

Tried. A longer feedback resistor (about 0.26 and 0.7 MOhm) made the
loop worse at ss_cold (-9.6 degrees with 0.26 MOhm, and a phase that the
bench refuses with 0.7 MOhm), because the keepers' positive feedback then
dominates the weakened self-bias. Both were reverted.

Open. The stability row stays pending at ss_cold. Weaker keepers or a
lower-impedance self-bias are the next candidates.
