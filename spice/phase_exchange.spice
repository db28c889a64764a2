* ----------------------------------------------------------------------
* phase_exchange.spice  Lock and calibration phase routing to tails
* ----------------------------------------------------------------------

* Lock order sends A, C and B to tails 1, 2 and 3. Calibration sends A to
* all three tails, which cancels both the fin/4 and the fin/2 pull. Input
* order (A, B, C) would cancel fin/4 but line up fin/2, and the ring then
* runs at fin/2. Every buffer drives three equal paths in both modes, so
* the tail drive and mean tail current do not change with inj_en.

.subckt phase_exchange vdd vss buf_a buf_b buf_c inj_en vbn gate_1 gate_2 gate_3

* Enable inverter
xinv_n    inj_en_b inj_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_p    inj_en_b inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail 1, A always
xgate_1a  buf_a path_1 vdd      vss      vdd vss phase_exchange_gate
xgate_1x  buf_a path_1 vss      vdd      vdd vss phase_exchange_gate

* Tail 2, C in lock and A in calibration
xgate_2c  buf_c path_2 inj_en   inj_en_b vdd vss phase_exchange_gate
xgate_2a  buf_a path_2 inj_en_b inj_en   vdd vss phase_exchange_gate

* Tail 3, B in lock and A in calibration
xgate_3b  buf_b path_3 inj_en   inj_en_b vdd vss phase_exchange_gate
xgate_3a  buf_a path_3 inj_en_b inj_en   vdd vss phase_exchange_gate

* Dummy paths
* A takes two dummies in lock. B and C take two always and a third in
* calibration, so every buffer drives three paths and carries three off
* gates in either mode.
xgate_da2 buf_a dummy_a2 inj_en   inj_en_b vdd vss phase_exchange_gate
xgate_da3 buf_a dummy_a3 inj_en   inj_en_b vdd vss phase_exchange_gate
xgate_db1 buf_b dummy_b1 vdd      vss      vdd vss phase_exchange_gate
xgate_db2 buf_b dummy_b2 vdd      vss      vdd vss phase_exchange_gate
xgate_dc1 buf_c dummy_c1 vdd      vss      vdd vss phase_exchange_gate
xgate_dc2 buf_c dummy_c2 vdd      vss      vdd vss phase_exchange_gate

xgate_db3 buf_b dummy_b3 inj_en_b inj_en   vdd vss phase_exchange_gate
xgate_dc3 buf_c dummy_c3 inj_en_b inj_en   vdd vss phase_exchange_gate

* Off gates on B and C
xgate_xb1 buf_b dummy_b1 vss      vdd      vdd vss phase_exchange_gate
xgate_xb2 buf_b dummy_b2 vss      vdd      vdd vss phase_exchange_gate
xgate_xc1 buf_c dummy_c1 vss      vdd      vdd vss phase_exchange_gate
xgate_xc2 buf_c dummy_c2 vss      vdd      vdd vss phase_exchange_gate

* Tail couplings
xcouple_1 path_1 gate_1 vbn vss phase_exchange_coupling
xcouple_2 path_2 gate_2 vbn vss phase_exchange_coupling
xcouple_3 path_3 gate_3 vbn vss phase_exchange_coupling

* Dummy tails
xdummy_a2 dummy_a2 vbn vss phase_exchange_dummy
xdummy_a3 dummy_a3 vbn vss phase_exchange_dummy
xdummy_b1 dummy_b1 vbn vss phase_exchange_dummy
xdummy_b2 dummy_b2 vbn vss phase_exchange_dummy
xdummy_c1 dummy_c1 vbn vss phase_exchange_dummy
xdummy_c2 dummy_c2 vbn vss phase_exchange_dummy
xdummy_b3 dummy_b3 vbn vss phase_exchange_dummy
xdummy_c3 dummy_c3 vbn vss phase_exchange_dummy

.ends phase_exchange

* ----------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------

.subckt phase_exchange_gate in out on on_b vdd vss
xn  in on   out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp  in on_b out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends phase_exchange_gate

* ----------------------------------------------------------------------
* Coupling to a tail gate
* ----------------------------------------------------------------------

.subckt phase_exchange_coupling path gate vbn vss

* About 16 fF against the 60 fF tail gate, for about 50 mV there
xcouple path gate sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

* About 1.2 kOhm, a corner near 1 GHz that keeps 96 MHz tones off the tail
xbias   vbn  gate vss sky130_fd_pr__res_high_po_0p69 l=1.5

cwire   gate vss 5f

.ends phase_exchange_coupling

* ----------------------------------------------------------------------
* Dummy tail
* ----------------------------------------------------------------------

.subckt phase_exchange_dummy path vbn vss
xcouple path gate sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xbias   vbn  gate vss sky130_fd_pr__res_high_po_0p69 l=1.5

* Inverted channel of two thirds the tail area, as the saturated tail's Cgs
xgate   vss  gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
cwire   gate vss 5f
.ends phase_exchange_dummy
