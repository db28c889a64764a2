# domil prescaler

A self-calibrating, three-phase injection-locked divide-by-4 prescaler
in SKY130. It takes the three 120-degree phases of a 2.35 to 2.55 GHz
ring VCO and delivers a CMOS clock at exactly fin/4 (612.5 MHz at 2.45
GHz) after a start-up calibration. A three-stage CML ring runs near
fin/4, and an injection device beside each stage's tail carries one
input phase. At start-up a successive approximation search sets a 6-bit
MIM bank with injection arranged so that it exerts no net pull, and the
ring then locks with only the residual of the search to pull in.

## 1. Block diagram

The signal path is shown below.

```
in_a ─ input_buffer ─┐                          ┌─────────── ring_core ────────────┐
in_b ─ input_buffer ─┼─ phase_exchange ─ tails ─┤ stage 1 → stage 2 → stage 3 ─┐   ├─ cml_to_cmos ─ clk_out
in_c ─ input_buffer ─┘  (inj_en)                │ 6-bit MIM bank on each output │   │   (20 fF)
                                                │ lock trim on inj_en           │   │
ibias (20 uA) ─ replica_bias ─ vbn, vbp ────────┘                               ┘   │
ref (96 MHz) ──┴──────────── calibrator ─ code[5:0], inj_en         clk_out ─ ring_counter
```

| Block | File | Function |
|---|---|---|
| input_buffer (x3) | spice/input_buffer.spice | AC-coupled inverter with split gates, pfet mirrored from vbn, then a two-inverter limiter biased at its own threshold |
| phase_exchange | spice/phase_exchange.spice | NAND gates with full gate drive route A, C, B to tails 1, 2, 3 in lock and A to every tail in calibration, MIM divider to each injection gate |
| ring_core | spice/ring_core.spice | three CML stages (low-threshold triode loads, cross-coupled pair, DC tail beside an injection device), 6-bit bank with one switch a unit and lock trim on every output |
| replica_bias | spice/replica_bias.spice | tail mirror with decoupled vbn, switched-capacitor swing reference on one MIM plate, OTA and a half stage built from the ring's own fingers |
| cml_to_cmos | spice/cml_to_cmos.spice | AC-coupled self-biased inverters on stage 3 with held bias, output chain, dummies on stages 1 and 2 |
| calibrator | rtl/calibrator.sv | reset synchroniser, six-trial search, nearest of codes c and c + 1, range_error |
| ring_counter | rtl/ring_counter.sv | two-bit Johnson counter, clock gate, 8-bit upper counter |

The ring core is also drawn (layout/ring_core.py, a klayout.db script
with explicit placement and wires, 9810 um2 by signoff in
runs/ci_run.txt), and every prescaler row simulates its extracted
netlist with parallel devices merged (layout/merge_parallel.py). The
picture below was written by layout/plot_ring_core.py from
build/gds/ring_core.gds.

![Ring core layout](doc/plots/ring_core_layout.png)

Two departures from the plan were forced by simulation and are kept as
design notes (doc/notes). Calibration drives every tail from buffer A,
because input order lines up the fin/2 pull and the ring ran at fin/2.
Two bank units per output are switched in during calibration and out in
lock, because lock order pulls the ring below the frequency that the
search measures (doc/notes/lock_order_shifts_the_ring.md).

## 2. Ports

The ports of the prescaler and its logic are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_a, in_b, in_c | input | fin, B lagging A and C lagging B by 120 degrees, 400 mV peak nominal, 200 mV minimum |
| ibias | input | 20 uA into the pin |
| ref | input | 96 MHz CMOS reference, needed whenever the ring runs |
| code[5:0], inj_en | input | from the calibrator |
| clk_out | output | fin/4, CMOS, 20 fF load and the ring counter |
| rst_n | input (logic) | must stay low until supply, ref and the three inputs have been present for at least 2 us |
| target[9:0] | input (logic) | round(fin / 6 MHz): 392, 408 and 425 at 2.35, 2.45 and 2.55 GHz |
| done, range_error | output (logic) | search finished, and target outside the bank |

## 3. Results

The table below gives the rows of the specification as the last whole
sign-off run printed them (runs/ci_run.txt and runs/ci_table.md, made by
`.ci/run` on a clean clone at commit a370b69). Every prescaler figure
comes from the extracted ring core (capacitance only, parallel devices
merged) with the other four blocks as schematics, which signoff's table
calls "on the schematic". The drawn core's own row comes from its
extracted netlist alone. Residual and search time come from the
calibration model driven by the logic in Icarus. The model is the bank
fit of a transistor sweep driven in calibration order (A on every tail)
with inj_en low, so it gives f0 as the search counts it, not the f0 of
the bank rows, which are taken with the inputs quiet. The same rows on the schematic core with its 46 fF
wiring estimate are set beside these in runs/extracted_core_rows.md.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| lock_typical (drift at 2.45 GHz) | at most 10 deg | 0.92 deg | tt | met |
| lock (2.35, 2.45, 2.55 GHz) | at most 10 deg | 0.49 to 1.81 deg at the other corners and inputs | five corners | missed at ss_cold. At slow process and -40 C the bank does not reach the bottom of the band: the search ends in range_error for fin from 2.35 GHz to about 2.4 GHz at 1.62 V (code 63 at 601 MHz) and to about 2.45 GHz at 1.98 V (614 MHz). |
| hold (2.42, 2.48 GHz, 2.45 GHz code) | at most 10 deg | 0.75 to 2.51 deg, the largest at ss_hot_hicap | five corners | met |
| sensitivity (200 mV per phase) | at most 10 deg | 0.56 to 1.30 deg | five corners | met |
| duty | 45 to 55% | 48.0 to 49.0% | five corners | met |
| supply_current | at most 5 mA | 2.80 mA | tt | met |
| lock_mismatch | at most 10 deg | 0.64 to 1.17 deg | tt, 10 samples | met |
| duty_mismatch | 45 to 55% | 46.9 to 49.3% | tt, 10 samples | met |
| bank_step | at most 1.3% | 0.83 to 1.22% | five corners | met |
| bank_span | at least 1.6 | 1.44 to 1.73 | five corners | missed at ss_hot, ss_cold and tt |
| stability (phase margin) | at least 60 deg | 75.8 to 82.0 deg | five corners | met |
| replica_swing (own row) | 340 to 460 mV | 356 to 449 mV | five corners | met |
| startup | at most 2 us | 0.58 to 0.80 us | five corners | missed at ss_hot_hicap, where the ring's mean amplitude (98.4 mV) is under the bench's 100 mV floor |
| residual (model driven by the logic) | within 1% | -0.70 to +0.77% at the other corners | five corners | missed at ss_cold. At slow process and -40 C the bank does not reach the bottom of the band: the search ends in range_error for fin from 2.35 GHz to about 2.4 GHz at 1.62 V (code 63 at 601 MHz) and to about 2.45 GHz at 1.98 V (614 MHz). |
| search_time | at most 5 us | 4.28 us at the other corners | five corners | missed at ss_cold. At slow process and -40 C the bank does not reach the bottom of the band: the search ends in range_error for fin from 2.35 GHz to about 2.4 GHz at 1.62 V (code 63 at 601 MHz) and to about 2.45 GHz at 1.98 V (614 MHz). |
| lock_after_temperature_change (own row) | at most 10 deg | 1.38 and 0.98 deg at the search's own temperature, unlocked at the other | ss_hot, ss_cold | missed |
| logic_bench, logic_reset | 0 | 0, 0 | RTL in Icarus | met |
| core_bank_span (drawn core, extracted) | at least 1.6 | 1.43 to 1.73 | five corners | missed at tt, ss_hot and ss_cold |
| model_agreement (lock model against transistors, shift at 2.42 GHz) | at most 10 deg | 5.69 deg | tt | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 0.195 ns (ss_n40C_1v60), 0.116 ns (ff_n40C_1v95) | routed logic, 5% derate | met |
| lock_range (stretch, 2.352 and 2.548 GHz) | at most 10 deg | 0.54 to 0.98 deg at 2.352 GHz at tt, ss_cold and ff_cold | five corners | missed at 2.548 GHz, and at 2.352 GHz at ss_hot and ss_hot_hicap |
| calibration_yield (stretch, 1000 model draws a corner) | at least 99% | 97.8% at tt, 96.5% at ff_cold, 65 to 71% at ss_cold and ss_hot, 0% at ss_hot_hicap | five corners | missed |

The lock and swept-input decks carry on from the prescaler's state at
the end of its calibration sweep, apply the found code at a reference
edge and raise inj_en two reference cycles later, as the product does
(doc/notes/lock_deck_start_up.md). The previous whole run, of commit
69ea395 on the same circuit, started the ring afresh from a kick 15 ns
before inj_en, and gave 1.12 deg at tt, up to 8.66 deg of lock drift
and 9.53 and 10.15 deg of hold at ss_hot_hicap, and 7.77 deg of
model_agreement. The figures of a stopped run with a repaired replica
amplifier, since taken out again, are in runs/hold_resumed_deck.md.

The ring's cross-coupled pair carries a fifth of the stage current, which
widened the lock range and raised the ring's swing on the extracted
core. Start-up now misses only at ss_hot_hicap, where the swing
reference holds 360 mV on the high MIM corner, and at ss_cold the bank
does not reach the bottom of the band (doc/notes/cross_pair_share.md,
runs/stage_current_attempts.md).

The plot below shows the phase of every output edge against fin after
inj_en rises, at tt and 2.45 GHz (extracted ring core, the lock run of
the same sign-off run, written by prescaler/plot_lock_phase.py). The ring
pulls in from the search's residual within about ten output edges. The drift row
judges edges 65 to 97 (shaded).

![Locked phase at tt](doc/plots/lock_phase_tt.png)

The lock model (prescaler/model.py) fits 1/f0 = t0 + sum b_k bit_k to the
sampled code sweep, and Adler's equation to a run of the prescaler whose
input lies 5% above four times the calibrated f0, where the ring slips
(doc/notes/lock_model_fit.md). The agreement bench compares the model's
locked phase shift from 2.45 to 2.42 GHz with the transistors' at tt
(-35.6 against -29.9 deg) and prints the model's margins to the lock edge
for information (runs/agreement.md). The half-range fitted from the
slipping ring (2.13% at tt) puts the upper lock edge at 2.470 GHz, while
the transistors hold 2.48 GHz, so the margins are pessimistic. The yield bench draws the bank's mismatch from
the ring core's own sweeps over three fixed-seed samples, and takes the
lock range from the prescaler slipping at each corner. The planted fault
that weakens one injection path moves the lock range up and narrows it.
With the resumed lock deck it fails model_agreement with 13.48 deg in
signoff's fault rerun of the run of commit a370b69, as in a run alone at
tt on a patched copy (runs/agreement.md). With the earlier kicked start
it was not caught. The complete datasheet is doc/datasheet.md.

Rows not met, and every part not built yet, are listed with their reasons
in signoff/pending. The CPU minutes of the run are in
runs/ci_cpu_minutes.md.

## 4. Use

The tools below must be on the machine: `signoff` (the project's sign-off
command), ngspice, Icarus Verilog (iverilog, vvp), Magic and Netgen,
Yosys, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME, Python
3.10 or newer with NumPy and the klayout module, and the SKY130 PDK under
$PDK_ROOT.

The prescaler calibrated and locked at 2.45 GHz at the typical corner,
printing its figures:

    make lock

The tests (pytest, then `signoff run` on every configuration in signoff/,
then signoff/pending):

    make test

`make layout` writes build/gds/ring_core.gds, and `make extract` its
extracted netlist (`signoff extract`) with parallel devices merged
(build/extracted/ring_core.merged.spice). `make lock` and `make test` do
both first. `make lock-range` runs the lock-range table over the five corners
(17 to 30 CPU minutes a run, runs/lock_range_by_corner.md). `make test`
installs pytest if it is missing. `.ci/run` installs what the tests use
and calls `make test`.

`make cosim` simulates the whole prescaler from power-up on transistors
(extracted core) with the SystemVerilog logic in ngspice's d_cosim under
Icarus, at tt and 2.45 GHz, through reset, the search and the lock. It
takes one to two hours of one core and is not part of CI. At commit
cac191d it took 119 CPU minutes and gave code 21, as the model's search
did, with a search of 4.27 us, a residual of -0.32% and a drift of 0.78
deg (runs/cosim.md).

The logic is placed and routed by the stock OpenROAD flow on sky130hd
(flow/run_flow.sh, output in build/flow), with clk_ring at 700 MHz, ref
at 96 MHz and a 5% derate at the ss_n40C_1v60 and ff_n40C_1v95 Liberty
corners. The sign-off bench flow (`python3 -m prescaler.flow`) runs it
and prints the routing and antenna violations and the worst setup and
hold slack, each corner timed with its own Liberty alone.

The plots in doc/plots are written by prescaler/plot_lock_phase.py,
prescaler/plot_datasheet.py and layout/plot_ring_core.py, which also
need matplotlib and the klayout module's layout view.

## 5. Sign-off

`signoff` is the project's sign-off command, and the project needs it.
It runs two configurations: signoff/prescaler.toml (every row of the
specification, kind models) and signoff/ring_core.toml (the drawn core's
DRC in KLayout and Magic, LVS in Netgen, extraction and its own span row,
kind analog). Only the last line SIGNOFF PASS means signed off. Today both
runs end in SIGNOFF OPEN, because the rows and parts in signoff/pending
are not met or not built yet. signoff/pending lists every one of them.

## 6. Repository

| Folder | Contents |
|---|---|
| spice/ | the five blocks and the top level (prescaler.spice) |
| layout/ | the ring core's layout script, its picture script and the merge of its extracted netlist |
| rtl/ | calibrator, ring counter, clock gate and the logic top |
| bench/ | block benches, stability and start-up decks, the logic testbenches |
| prescaler/ | the calibration and lock model (model.py), Python benches (lock, bank, calibration, agreement, yield, core, lock range, drive shift, pull, logic, flow, cosim), their measurements, the datasheet table and plot scripts |
| flow/ | the logic's OpenROAD flow: configuration, constraints and run script |
| tests/ | pytest tests, test cases and planted faults |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes and plots |
| runs/ | recorded runs, each with the command that made it |
