# Tail-gate drive over the corners, linear and limited injection paths

Every figure below is from the schematic with estimated wire loads. No
layout of these blocks exists, so none is extracted.

## 1. Commands

The linear path (AC-coupled buffers with a poly-resistor pfet bias, and
an exchange of transmission gates) was run on the committed
spice/input_buffer.spice and spice/phase_exchange.spice, before they
changed:

    signoff sim signoff/prescaler.toml exchange --corner C --out /tmp/exch_before_C

The limited path (buffer with a pfet current mirrored from vbn, limiter
inverters, source-gated NAND selection and a MIM divider into each tail
gate) was run with:

    signoff sim signoff/prescaler.toml exchange --corner C
    signoff sim signoff/prescaler.toml buffer --corner C
    signoff sim signoff/prescaler.toml stability --corner C

for C in tt, ss_hot, ss_cold, ss_hot_hicap and ff_cold. The three crossed
corners are in no configuration. For them the tt decks that signoff wrote
for the exchange and buffer benches (run.sp and cells.spice) were rerun
with ngspice under the kit header of the crossed corner (process, res and
cap files, temperature and vdd), by a script outside the repository.

## 2. Linear path

The exchange bench gave the figures below for the linear path.

| Corner | gate_pk_mv | gate_cal_pk_mv | delay_skew_deg | cancel_db | cancel_fin2_db | mode_step_pct |
|---|---|---|---|---|---|---|
| tt | 57.58 | 55.16 | 2.87 | -52.6 | -52.6 | 9.54 |
| ss_hot | 37.67 | 36.07 | 4.20 | -50.9 | -50.9 | 8.50 |
| ss_cold | 30.27 | 29.34 | 4.04 | -40.6 | -40.6 | 8.38 |
| ss_hot_hicap | 47.06 | 45.20 | 3.72 | -49.5 | -49.5 | 7.43 |
| ff_cold | 87.95 | 84.29 | 1.78 | -53.5 | -53.5 | 9.36 |

## 3. Limited path

The exchange and buffer benches gave the figures below for the limited
path. The drive at 200 mV per phase is the buffer bench's gate_pk_200_mv,
and idd_path_ma is the largest buffer's supply current with a third of
the exchange's.

| Corner | gate_pk_mv (400 mV) | gate_pk_200_mv | delay_skew_deg | cancel_db | cancel_fin2_db | mode_step_pct | idd_ma | idd_path_ma |
|---|---|---|---|---|---|---|---|---|
| tt | 60.07 | 60.38 | 0.21 | -51.4 | -51.0 | 0.97 | 0.214 | 0.411 |
| ss_hot | 51.67 | 51.36 | 0.29 | -47.6 | -47.1 | 0.67 | 0.186 | 0.358 |
| ss_cold | 52.03 | 51.63 | 0.27 | -48.4 | -47.5 | 1.38 | 0.176 | 0.340 |
| ss_hot_hicap | 53.84 | 53.13 | 0.29 | -47.7 | -47.4 | 0.61 | 0.190 | 0.375 |
| ff_cold | 68.13 | 68.82 | 0.03 | -62.7 | -60.3 | 1.00 | 0.246 | 0.467 |
| ss, 1.62 V, -40 C, res high, cap high | 54.45 | 52.73 | 0.26 | -48.7 | -48.0 | 1.04 | 0.181 | 0.359 |
| ff, 1.62 V, 105 C, res low, cap low | 52.14 | 52.36 | 0.21 | -50.0 | -49.7 | 0.93 | 0.204 | 0.378 |
| ff, 1.98 V, -40 C, res low, cap low | 63.73 | 64.37 | 0.03 | -63.5 | -61.0 | 1.03 | 0.242 | 0.445 |

Over the eight corners the drive stays within -14.0% and +13.4% of its
tt value at 400 mV per phase, and within -14.5% and +14.6% of it at
200 mV. At each corner the two inputs give drives within 3.2% of each
other. About 10 points of the spread come from the supply, because the
path swings from rail to rail.

The stability bench gave the buffer self-bias loop margins below.

| Corner | pm_buffer_deg | fu_buffer_mhz |
|---|---|---|
| tt | 79.8 | 55.8 |
| ss_hot | 77.3 | 57.8 |
| ss_cold | 81.4 | 66.8 |
| ss_hot_hicap | 78.4 | 44.7 |
| ff_cold | 82.0 | 54.6 |
