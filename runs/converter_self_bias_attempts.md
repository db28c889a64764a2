# Converter self-bias loop

The converter's input inverters were biased by an 87 kOhm feedback
resistor each, with weak cross-coupled keepers between the two stage 3
inverters. That loop had 24.7 degrees of margin at ss_cold, and the
stability deck stopped at ss_hot_hicap (runs/ci_run.txt). The redesign
drops the keepers and biases each inverter through a T network: 150 um of
res_high_po_0p35 from the output to a 25 x 25 um MIM hold capacitor, then
40 um to the gate. The hold node is the loop's dominant pole. The input
inverters are three fingers of 1 um / 2.5 um, coupled through 20 units,
and the ring stand-in of the stability deck is now a ring_core held at its
balanced operating point.

## 1. Design exploration

The values were chosen on a converter-only AC deck built like the
converter section of bench/stability.spice, which is not kept. It gave
the margins below at ss_cold, each on the schematic.

| Network (output R, hold, gate R), coupling, fingers | Margin at ss_cold | Note |
|---|---|---|
| 87 kOhm feedback resistor, keepers, 40 units, 2 (the former design) | 30.0 deg | stability deck: 24.7 deg |
| 200 um, 20 x 20 um, 20 um, 16 units, 1 | 74.9 deg | duty 54.5% at 760 MHz, ss_cold |
| 50 um, 40 x 40 um, 40 um, 20 units, 2 | 72.5 deg | hold capacitor too large |
| 150 um, 25 x 25 um, 40 um, 16 units, 2 | 76.4 deg | no clock for 100 ns after start at ss_cold once the ring ran at 950 MHz |
| 150 um, 25 x 25 um, 40 um, 20 units, 3 (kept) | 76.4 deg | |

## 2. Stability deck

Command: `signoff sim signoff/prescaler.toml stability --corner C --out
/tmp/dm/st_C`, on the working copy of spice/ and bench/ as of this
record. Figures are from the schematic. Every corner took 1 min 45 s to
2 min of CPU.

| Corner | Converter margin | Crossing | Whole deck (worst loop) |
|---|---|---|---|
| tt | 85.8 deg | 8.8 MHz | 79.8 deg (buffer) |
| ss_hot | 82.0 deg | 10.8 MHz | 77.3 deg (buffer) |
| ss_cold | 75.8 deg | 11.7 MHz | 75.8 deg (converter) |
| ss_hot_hicap | 81.0 deg | 8.4 MHz | 78.4 deg (buffer) |
| ff_cold | 89.1 deg | 7.1 MHz | 82.0 deg (buffer) |

## 3. Converter bench

Command: `signoff sim signoff/prescaler.toml converter --corner C --out
/tmp/dm/cb_C`, schematic. The ring is a stand-in of sine sources behind
1.4 kOhm (0.4 V peak to peak, and 0.16 V for duty_small), and the
current is that of one converter with its dummies at 612.5 MHz.

| Corner | Duty 612.5 MHz | 445 MHz | 760 MHz | 0.16 V swing | Current |
|---|---|---|---|---|---|
| tt | 50.17% | 50.10% | 50.23% | 50.24% | 0.50 mA |
| ss_hot | 49.71% | 49.52% | 49.90% | 49.98% | 0.31 mA |
| ss_cold | 50.65% | 50.27% | 50.96% | 48.05% | 0.13 mA |
| ss_hot_hicap | 49.90% | 49.69% | 50.10% | 49.94% | 0.30 mA |
| ff_cold | 50.72% | 50.69% | 50.70% | 50.45% | 1.01 mA |

The current is within the 0.9 mA budget at tt and exceeds it at ff_cold.

## 4. Lock bench

The lock bench judges the duty row on the whole prescaler. It was run by
hand at 2.45 GHz and 400 mV, one corner at a time, on the header and cells
that the final bank runs used:

    SIGNOFF_HEADER=/tmp/dm/fin_C/spec/bank/C/header.spice \
    SIGNOFF_NETLIST=/tmp/dm/fin_C/spec/bank/C/cells.spice \
    SIGNOFF_DIR=/tmp/dm/lk_C SIGNOFF_VDD=V SIGNOFF_FIN=2.45e9 SIGNOFF_AMP=0.4 \
    python3 -m prescaler.lock

The table below gives its figures (schematic).

| Corner | Code | Drift | Duty | Supply current | CPU |
|---|---|---|---|---|---|
| tt | 27 | 9.28 deg | 49.77% | 2.70 mA | 4 min 21 s |
| ff_cold | 25 | 3.94 deg | 49.75% | 3.45 mA | 6 min 24 s |

The other corners were not run. At ss_cold the calibration ends in
range_error with the present ring stage (runs/residual_ss_cold.md).
