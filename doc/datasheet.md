# Injection-locked divide-by-4 prescaler in SKY130

## 1. Description

The prescaler divides the three 120-degree phases of a 2.35 to 2.55 GHz
ring VCO by exactly four and delivers a CMOS clock on clk_out (612.5 MHz
at 2.45 GHz). It is built on the 1.8 V devices of the SKY130 PDK and
simulated in ngspice. A three-stage current-mode ring runs near fin/4.
Beside the DC tail of every stage sits an injection device whose gate
carries one input phase, squared by a limiting input buffer and divided
to about 100 mV by a MIM divider. Each tail current then holds a fin
component that the stage mixes down to the ring's fundamental, and the
ring locks to fin/4. Because every stage is injected, the lock range is
wider than with injection at one point.

A 6-bit binary bank of MIM units on each of the six ring outputs sets
the ring's free-running frequency f0. A replica bias holds the swing of
the ring's triode loads against a switched-capacitor reference clocked
by the 96 MHz reference, and a differential-to-CMOS converter on stage 3
drives clk_out.

Calibration and lock run as follows. After reset the calibration logic
holds inj_en low, and input buffer A drives every tail, so the
injections cancel at fin/4 and at fin/2 and the ring runs free. A
successive-approximation search then sets the bank code. For each of
six trials it counts ring cycles over 64 reference cycles and compares
the count with target[9:0], which is round(fin / 6 MHz). It keeps the
nearer of codes c and c + 1, raises done and inj_en together, and the
inputs are routed to the tails in lock order (A, C and B to stages 1, 2
and 3). The ring then pulls in from the residual of the search alone.
Two units of the bank on every output (the lock trim) are switched in
during calibration and out in lock, because lock order pulls the ring
below the frequency that the search measured. If the target lies
outside the bank, range_error is raised with done.

Only the ring core is drawn (section 8). Unless section 6 says
otherwise, every figure below comes from the prescaler with the ring
core's extracted netlist and the other four blocks as schematics with
estimated wire loads.

## 2. Pins

The pins of the analog macro and of its calibration logic are listed
below. Voltages are referred to vss.

| Pin | Type | Direction | Voltage range | Description |
|---|---|---|---|---|
| vdd | supply | input | 1.62 to 1.98 V | supply of every block |
| vss | ground | input | 0 V | ground |
| in_a | analog | input | 200 to 400 mV peak, AC-coupled | phase A of fin |
| in_b | analog | input | 200 to 400 mV peak, AC-coupled | phase B, lagging A by 120 degrees |
| in_c | analog | input | 200 to 400 mV peak, AC-coupled | phase C, lagging B by 120 degrees |
| ibias | analog current | input | diode-connected nfet gate, 0 to vdd | 20 uA into the pin |
| ref | digital | input | CMOS, 0 to vdd | 96 MHz reference, needed whenever the ring runs |
| code[5:0] | digital | input | CMOS, 0 to vdd | bank code, from the calibration logic |
| inj_en | digital | input | CMOS, 0 to vdd | injection in lock order when high, from the calibration logic |
| clk_out | digital | output | CMOS, 0 to vdd | fin/4, into 20 fF and the ring counter |
| rst_n | logic | input | CMOS, 0 to vdd | active-low reset of the calibration logic |
| target[9:0] | logic | input | CMOS, 0 to vdd | round(fin / 6 MHz): 392, 408 and 425 at 2.35, 2.45 and 2.55 GHz |
| done | logic | output | CMOS, 0 to vdd | search finished |
| range_error | logic | output | CMOS, 0 to vdd | target outside the bank |

The inputs are coupled through MIM capacitors and carry no DC current.
The benches drive them from 50 Ohm sine sources centred on 0 V. The
logic pins belong to the SystemVerilog calibration logic, which is
placed and routed by the stock OpenROAD flow on sky130hd (bench flow,
section 6).

## 3. Operating conditions

The prescaler is specified over the conditions below.

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -40 | 27 | 105 | C | |
| Input frequency fin | 2.35 | 2.45 | 2.55 | GHz | three phases 120 degrees apart |
| Input drive per phase | 200 | 400 | | mV peak | from 50 Ohm, not characterised above 400 mV |
| Bias current ibias | | 20 | | uA | into the pin |
| Reference frequency | | 96 | | MHz | CMOS, 100 ps edges through 50 Ohm in the benches |
| clk_out load | | 20 | | fF | plus the ring counter |

At slow process and -40 C the bank does not reach the bottom of the
band: the search ends in range_error for fin from 2.35 GHz to about
2.4 GHz at 1.62 V (code 63 at 601 MHz) and to about 2.45 GHz at 1.98 V
(614 MHz). These figures are from the extracted core: 601 MHz at the
ss_cold corner of section 4 (signoff/pending) and 614 MHz at the
crossed corner ss, 1.98 V, -40 C, with the MIM corner low
(runs/crossed_corners.md). The lock, residual and search-time rows are
not met there (section 6).

## 4. Sign-off corners

Every row is judged at the five corners below unless the table of
section 6 names fewer. Process, supply, temperature and the resistor and
MIM corners of the PDK are set together.

| Corner | Process | vdd (V) | Temperature (C) | Resistors, MIM | Worst case for |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | typical rows, mismatch |
| ss_hot | ss | 1.62 | 105 | high, low | smallest bank span, hot |
| ss_cold | ss | 1.62 | -40 | high, low | headroom, fastest locked ring, band bottom |
| ss_hot_hicap | ss | 1.62 | 105 | high, high | slowest ring, weakest lock, band top |
| ff_cold | ff | 1.98 | -40 | low, high | largest bank step, strongest drive |

Mismatch is run with 10 fixed-seed samples at tt.

## 5. Power-on, calibration and temperature

### 5.1 Sequence

The prescaler must be brought up in the order below.

| Step | Action | Duration |
|---|---|---|
| 1 | Apply vdd, ibias, ref and the three inputs, with rst_n held low | at least 2 us after all are present |
| 2 | Release rst_n | two ref cycles through the reset synchroniser |
| 3 | Search: six trials of 2 settling, 64 counting and 2 crossing ref cycles, with inj_en low | about 4.3 us |
| 4 | done and inj_en rise together, and range_error if the target is outside the bank | one ref cycle |
| 5 | The ring locks to fin/4 | |

The 2 us of step 1 covers the start-up of the self-biased blocks and the
swing reference, because a search begun while the bias still settles
can end on a wrong code. While the search runs, clk_out follows the ring
at each trial code and is not fin/4, so it must be ignored until done is
high. The drift rows judge clk_out from its 65th rising edge after
inj_en (106 ns at 2.45 GHz), and the earlier edges are not
characterised. The whole sequence was simulated once at tt and 2.45 GHz
with the logic acting on the transistors (extracted core) through
ngspice's d_cosim and Icarus (`make cosim`, commit cac191d,
runs/cosim.md): reset was released 2 us after power-up, the search took
4.27 us and ended on code 21, as the model's search did, and clk_out
drifted by 0.78 deg over edges 65 to 97. The lock bench runs the search
in Icarus against the calibration model and then locks the transistors
with the code that it found.

### 5.2 Temperature

The search runs once, after rst_n is released, and the code is then
held. At a fixed code the ring's free-running frequency moves by about
22% between -40 and 105 C with the swing and the tail current held
(runs/load_length_temperature.md, extracted core of commit 3bbef72 at
ss_hot), while the lock range is a few percent each side. The search
must therefore be run again, by pulsing rst_n low, after the
temperature has changed, and clk_out is not fin/4 while it runs. The
largest temperature change that a locked prescaler can take without a
new search is not characterised yet. The own row
lock_after_temperature_change, which locks at one temperature extreme
with the code found at the other, is not met (signoff/pending).

## 6. Electrical characteristics

The table below gives every row of the locked limits
(signoff/prescaler.limits.toml and signoff/ring_core.limits.toml) and
the two own rows of signoff/prescaler.toml. It was generated by
`python3 -m prescaler.datasheet_table runs/ci_values.csv` from
runs/ci_values.csv, the figures of the clean-clone sign-off run at
commit a370b69 (runs/ci_run.txt). Min and Max are taken over every corner, input and
sample of a row, and Typ over its tt runs without mismatch.

The Source column says what was simulated:

| Source | Netlist |
|---|---|
| extracted core | the prescaler with the ring core's extracted netlist (capacitance only, parallel devices merged) and the other four blocks as schematics, which signoff's own table calls "on the schematic" |
| extracted core alone | the drawn ring core alone, in signoff/ring_core.toml |
| schematic | the replica_bias block alone on its bench |
| model driven by the logic | the calibration model driven by the calibrator RTL in Icarus; the model is the bank fit of a sweep of the extracted core in the state that the search counts, with the inputs driven in calibration order (A on every tail) and inj_en low |
| RTL in Icarus | the logic benches against a behavioural ring |

The Status column says "met" where the run met the row. A row that is
not met points to signoff/pending, which gives the reason and the best
figure of each. A row marked "no figure" had at least one run that gave
no value, and signoff then writes none of that row's values, so its
figures from the other runs stand in signoff/pending. Rows whose bench
is not built yet have no figure. Stretch rows gate nothing.

<!-- generated by python3 -m prescaler.datasheet_table runs/ci_values.csv -->
| Row | Limit | Min | Typ (tt) | Max | Unit | Conditions | Corners | Source | Bench | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| `lock_typical` | ≤ 10 | 0.92 | 0.92 | 0.92 | deg | fin 2.45 GHz, 400 mV | tt | extracted core | lock | met |
| `lock` | ≤ 10 |  |  |  | deg | fin 2.35, 2.45, 2.55 GHz, 400 mV | all 5 | extracted core | lock | not met, no figure (signoff/pending) |
| `hold` | ≤ 10 | 0.75 | 0.85 to 1.29 | 2.51 | deg | fin 2.42, 2.48 GHz, code found at 2.45 GHz, 400 mV | all 5 | extracted core | lock | met |
| `sensitivity` | ≤ 10 | 0.56 | 0.89 | 1.30 | deg | fin 2.45 GHz, 200 mV | all 5 | extracted core | lock | met |
| `duty` | 45 to 55 | 48.0 | 48.4 | 49.0 | % | fin 2.45 GHz, 400 mV | all 5 | extracted core | lock | met |
| `supply_current` | ≤ 5 | 2.80 | 2.80 | 2.80 | mA | fin 2.45 GHz, 400 mV | tt | extracted core | lock | met |
| `lock_mismatch` | ≤ 10 | 0.64 |  | 1.17 | deg | fin 2.45 GHz, 400 mV | tt, 10 samples | extracted core | lock | met |
| `duty_mismatch` | 45 to 55 | 46.9 |  | 49.3 | % | fin 2.45 GHz, 400 mV | tt, 10 samples | extracted core | lock | met |
| `bank_step` | ≤ 1.3 | 0.83 | 0.98 | 1.22 | % |  | all 5 | extracted core | bank | met |
| `bank_span` | ≥ 1.6 | 1.44 | 1.57 | 1.73 |  |  | all 5 | extracted core | bank | not met (signoff/pending) |
| `stability` | ≥ 60 | 75.8 | 79.8 | 82.0 | deg |  | all 5 | extracted core | stability | met |
| `startup` | ≤ 2 |  |  |  | us |  | all 5 | extracted core | startup | not met, no figure (signoff/pending) |
| `residual` | -1 to 1 |  |  |  | % |  | all 5 | model driven by the logic | calibration | not met, no figure (signoff/pending) |
| `search_time` | ≤ 5 |  |  |  | us |  | all 5 | model driven by the logic | calibration | not met, no figure (signoff/pending) |
| `model_agreement` | ≤ 10 | 5.69 | 5.69 | 5.69 | deg |  | tt | model against extracted core | agreement | met |
| `logic_bench` | ≤ 0 | 0 | 0 | 0 |  |  | tt | RTL in Icarus | logic | met |
| `logic_reset` | ≤ 0 | 0 | 0 | 0 |  |  | tt | RTL in Icarus | logic | met |
| `flow_violations` | ≤ 0 | 0 | 0 | 0 |  |  | tt | logic through OpenROAD | flow | met |
| `flow_setup_slack` | ≥ 0 | 0.19 | 0.19 | 0.19 | ns |  | tt | logic through OpenROAD | flow | met |
| `flow_hold_slack` | ≥ 0 | 0.12 | 0.12 | 0.12 | ns |  | tt | logic through OpenROAD | flow | met |
| `calibration_yield` (stretch) | ≥ 99 | 0 | 97.8 | 97.8 | % |  | all 5 | model | yield | missed (stretch) |
| `lock_range` (stretch) | ≤ 10 | 0.54 | 0.86 to 2212 | 2820 | deg | fin 2.352, 2.548 GHz, code found at 2.45 GHz, 400 mV | all 5 | extracted core | lock | missed (stretch) |
| `lock_after_temperature_change` (own row) | ≤ 10 |  |  |  | deg | fin 2.45 GHz, search at -40, 105 C, 400 mV | ss_hot, ss_cold | extracted core | lock | not met, no figure (signoff/pending) |
| `replica_swing` (own row) | 340 to 460 | 356 | 397 | 449 | mV |  | all 5 | schematic | bias | met |
| `core_bank_span` | ≥ 1.6 | 1.43 | 1.56 | 1.73 |  |  | all 5 | extracted core alone | core | not met (signoff/pending) |
<!-- end of generated table -->

The lock and swept-input decks of that run carry on from the running
prescaler at the end of its calibration sweep, as the product does after
its search (doc/notes/lock_deck_start_up.md). Hold is met at every
corner, with 2.01 deg at 2.42 GHz and 2.51 deg at 2.48 GHz at
ss_hot_hicap, the same figures as the single lock benches of commit
60d8ffb. The earlier run of commit 69ea395, whose lock deck started the
ring from a kick 15 ns before inj_en, gave 9.53 and 10.15 deg there on
the same circuit.

The figures are defined as below. Phase is in degrees of the input
period.

| Figure | Definition |
|---|---|
| drift (lock.drift_deg) | peak-to-peak over k = 65 to 97 of 360 (fin t_k - 4k), where t_k is the k-th rising edge of clk_out at vdd/2 after inj_en rises |
| duty, supply current | duty cycle of clk_out and mean vdd current over the same 32 cycles |
| bank step, span | largest of the 63 relative steps of f0, and f0(0)/f0(63), from a 64-code sweep with the inputs quiet |
| residual | (f0(final code) - fin/4) / (fin/4) for every fin on a 5 MHz grid from 2.35 to 2.55 GHz, where f0 is the frequency as the search counts it, with the inputs driven in calibration order and inj_en low, not the f0 of the bank rows and section 7.1, which are taken with the inputs quiet |
| search time | reset release to done |
| stability | phase margin of every feedback loop |
| startup | supply at 90% to every self-biased node within 1% of its final value and the ring oscillating |

## 7. Plots

The plots below were written by
`python3 -m prescaler.plot_datasheet --runs build/datasheet --values runs/ci_values.csv --agreement build/datasheet/agreement_tt`
(prescaler/plot_datasheet.py) from the run folders of the clean-clone
sign-off run of commit a370b69 (runs/ci_run.txt). build/datasheet held
links to them: bank_C/spec/bank/C to the bank run of corner C,
lock_F/spec/lock/ to the tt lock runs at 2.42, 2.45 and 2.48 GHz (the
2.45 GHz code), and agreement_tt to the agreement run.

### 7.1 Free-running frequency against code

The free-running frequency of every code at the five corners is shown
below, from the extracted core with the inputs quiet. The dashed lines
mark fin/4 at the band edges, and the legend gives each corner's span.
The search counts the ring with the inputs driven in calibration order
and inj_en low, a state in which f0 differs from the one plotted here.

![f0 against code at the five corners](plots/f0_code_corners.png)

### 7.2 Locked phase against input frequency

The mean locked phase of clk_out against in_a at tt with the code found
at 2.45 GHz is shown below, from the extracted core. It is the circular
mean of 360 (fin t_k - 4k) over output edges 65 to 97 after inj_en
rises, plus the phase at which the resumed deck starts in_a (its
.param phase, doc/notes/plot_phase_resumed_source.md). The 2.45 GHz run printed the tt figures of lock_typical,
duty and supply_current in runs/ci_values.csv, and the other two the tt
figures of hold.

![Locked phase against fin at tt](plots/lock_phase_fin_tt.png)

The phase of every output edge after inj_en rises at tt and 2.45 GHz is
shown in doc/plots/lock_phase_tt.png, written by
prescaler/plot_lock_phase.py from the tt lock run at 2.45 GHz of the
sign-off run of runs/ci_run.txt.

### 7.3 Duty cycle and supply current

The duty cycle at the five corners and the ten mismatch samples, and the
supply current, are shown below, from the extracted core at 2.45 GHz and
400 mV. The figures are those of runs/ci_values.csv (section 6). The
supply current row is judged at tt alone.

![Duty and supply current over the corners](plots/duty_current_corners.png)

### 7.4 Lock range against drive

The lock half-range at one code is shown below against the drive per
phase. The points are the extracted-core rows of
runs/lock_range_extracted.md, made by the lock-range bench on commit
848b765 at 400 mV, whose ring stage put a ninth of its current in the
cross-coupled pair where the present stage puts a fifth. The lock range
of the present stage has not been measured, and the bench has not been
run at 200 mV. The dashed line is the detuning of the hold row (2.42
and 2.48 GHz from the 2.45 GHz code). The solid line is the lock
model's half-range at 200 and 400 mV, fitted by the agreement bench at tt
from the prescaler slipping 5% above four times the calibrated f0, in
the clean-clone run of commit a370b69. It puts the
upper lock edge at 2.470 GHz, while the transistors hold 2.48 GHz at tt
with the same code, because the slipping ring sees a weaker injection
than a ring inside its range (doc/notes/lock_model_fit.md).

![Lock half-range against drive](plots/lock_range_drive.png)

## 8. Layout

The ring core is drawn by layout/ring_core.py, a klayout.db script with
explicit placement and wires, and checked with DRC in KLayout and Magic
and LVS in Netgen by signoff/ring_core.toml. Its area is printed by that
run as ring_core.area_um2 (9891.7 um2 in runs/ci_run.txt). The picture
below was written by layout/plot_ring_core.py from build/gds/ring_core.gds.
The other four blocks are not drawn.

![Ring core layout](plots/ring_core_layout.png)
