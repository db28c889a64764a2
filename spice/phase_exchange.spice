* ----------------------------------------------------------------------
* phase_exchange.spice  Lock and calibration phase routing to tails
* ----------------------------------------------------------------------

* Lock order sends A, C and B to tails 1, 2 and 3. Calibration sends A to
* all three tails, which cancels both the fin/4 and the fin/2 pull. Input
* order (A, B, C) would cancel fin/4 but line up fin/2, and the ring then
* runs at fin/2.

.subckt phase_exchange vdd vss buf_a buf_b buf_c inj_en vbn gate_1 gate_2 gate_3

* Enable buffers
xinv_1n   inj_en_b inj_en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_1p   inj_en_b inj_en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_2n   lock     inj_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_2p   lock     inj_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinv_3n   cal      lock     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_3p   cal      lock     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Source gating
* Each buffer drives one gate enabled in lock and one enabled in
* calibration, and each gate output feeds three selects, so every buffer
* drives exactly three paths in either mode and its load does not change
* with inj_en.
xgate_al  a_lock  buf_a  lock  vdd vss phase_exchange_gate
xgate_ac  a_cal   buf_a  cal   vdd vss phase_exchange_gate
xgate_bl  b_lock  buf_b  lock  vdd vss phase_exchange_gate
xgate_bc  b_cal   buf_b  cal   vdd vss phase_exchange_gate
xgate_cl  c_lock  buf_c  lock  vdd vss phase_exchange_gate
xgate_cc  c_cal   buf_c  cal   vdd vss phase_exchange_gate

* Tail paths
*                 lock    cal
xselect_1 path_1  a_lock  a_cal vdd vss phase_exchange_select
xselect_2 path_2  c_lock  a_cal vdd vss phase_exchange_select
xselect_3 path_3  b_lock  a_cal vdd vss phase_exchange_select

* Dummy selects
* Every lock gate drives one tail path and two dummies, so the three lock
* paths see exactly the same load. The dummies stop at the NAND, because
* a gate sees only the selects' inputs.
xdummy_1  dummy_1 a_lock  b_cal vdd vss phase_exchange_nand
xdummy_2  dummy_2 a_lock  c_cal vdd vss phase_exchange_nand
xdummy_3  dummy_3 b_lock  b_cal vdd vss phase_exchange_nand
xdummy_4  dummy_4 b_lock  c_cal vdd vss phase_exchange_nand
xdummy_5  dummy_5 c_lock  b_cal vdd vss phase_exchange_nand
xdummy_6  dummy_6 c_lock  c_cal vdd vss phase_exchange_nand

* Tail couplings
xcouple_1 path_1  gate_1  vbn vss phase_exchange_coupling
xcouple_2 path_2  gate_2  vbn vss phase_exchange_coupling
xcouple_3 path_3  gate_3  vbn vss phase_exchange_coupling

.ends phase_exchange

* ----------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------

* The enable devices have their sources on the rails, so every switch has
* full gate drive at every corner, and an unselected input only moves a
* node that an enabled pfet holds at vdd.

* source gate, input a next to the output and the enable on vss
.subckt phase_exchange_gate out a enable vdd vss
xpa       out  a      vdd  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb       out  enable vdd  vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xna       out  a      mid  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnb       mid  enable vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends phase_exchange_gate

* select and driver
.subckt phase_exchange_select out in_lock in_cal vdd vss
xnand     select  in_lock in_cal vdd vss phase_exchange_nand
xdrive_n  out     select  vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xdrive_p  out     select  vdd    vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
.ends phase_exchange_select

.subckt phase_exchange_nand out a b vdd vss
xpa       out  a    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb       out  b    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna       out  a    mid  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xnb       mid  b    vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
.ends phase_exchange_nand

* ----------------------------------------------------------------------
* Coupling to a tail gate
* ----------------------------------------------------------------------

* A MIM divider sets the fin drive at the gate from the full-swing path.
* The coupling and the shunt are built from one 2 um unit, so the ratio
* follows the unit count across the capacitor corners and only the gate's
* own share moves it. The shunt count is the one setting of the drive:
* 6 units give 106 mV at tt and 89 to 124 mV over the five corners.
.subckt phase_exchange_coupling path gate vbn vss
xcouple   path gate sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xshunt    gate vss  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6

* About 9 kOhm, a corner near 100 MHz
xbias     vbn  gate vss sky130_fd_pr__res_high_po_0p35 l=10

cwire     gate vss 5f

.ends phase_exchange_coupling
