# Replica loop margin with a wide output mirror

With the output mirror widened at its length of 2 um (16/2 and 16.8/2)
and low-threshold PMOS mirrors of 6/1, the replica loop's phase margin
at ss_cold fell from 80.9 to 59.7 deg, under the specification's 60 deg
(`signoff sim signoff/prescaler.toml stability --corner ss_cold`).

Cause. The saturated input pair raised the loop's gain, so it crossed
at 52 MHz instead of 42 MHz, and the fold node carried about 0.4 pF of
gate area on a fold diode of a few hundred microsiemens, a pole near
100 MHz. The PMOS diodes added more gate area on the two mirror nodes.

Fix. The output mirror keeps its W/L of 8 at L = 0.75 um and the PMOS
mirrors are 4/0.7. The table below gives the replica loop at ss_cold
for the sizes tried. Each was run by hand with ngspice from the run
folder of the stability bench, with the sizes changed in its cells.spice.

| PMOS mirrors | Fold and sink | Crossing (MHz) | Margin (deg) |
|---|---|---|---|
| 6/1 | 16/2, 16.8/2 | 52.4 | 59.6 |
| 4/0.7 | 12/1.5, 12.6/1.5 | 57.1 | 69.4 |
| 4/0.7 | 8/1, 8.4/1 | 59.2 | 74.1 |
| 3/0.5 | 8/1, 8.4/1 | 60.8 | 77.1 |
| 4/0.7 | 6/0.75, 6.3/0.75 | 59.8 | 76.1 |

The last row is kept. 3/0.5 gave one degree more but a larger
systematic offset. With the last row the bench gives 76.2 deg at
ss_cold and 82.9 to 89.8 deg at the other four corners
(runs/replica_amplifier_repair.md).
