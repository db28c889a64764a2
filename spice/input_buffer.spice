* ----------------------------------------------------------------------
* input_buffer.spice  Self-biased input buffer and limiter
* ----------------------------------------------------------------------

* The feedback resistor sits outside the core so that a testbench can
* open the nfet self-bias loop between gate_n and core.
.subckt input_buffer vdd vss vbn in out
xcore   vdd    vss    vbn    in     gate_n core input_buffer_core
xrf     core   gate_n vss    sky130_fd_pr__res_high_po_0p35 l=120
xlimit  vdd    vss    core   out    input_buffer_limiter
.ends input_buffer

* ----------------------------------------------------------------------
* Inverter, input coupling and pfet bias
* ----------------------------------------------------------------------

.subckt input_buffer_core vdd vss vbn in gate_n out

* input coupling, split gates
* The pfet gate is biased from a mirror and the nfet alone closes the
* self-bias loop. A shared gate at vdd/2 leaves both devices near threshold
* at ss, 1.62 V and -40 C, where the gain fell to a third.
xcn     in     gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1
xcp     in     gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1

* pfet bias, one tail unit on vbn and a 1:5 mirror
xsink   pbias  vbn    vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58
xmref   pbias  pbias  vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xrp     pbias  gate_p vss    sky130_fd_pr__res_high_po_0p35 l=20

* inverter
xmn     out    gate_n vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp     out    gate_p vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5  m=5 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends input_buffer_core

* ----------------------------------------------------------------------
* Limiter
* ----------------------------------------------------------------------

* The first inverter is AC coupled and its gate is biased from a
* diode-connected inverter of the same ratio, so it switches at the middle
* of the swing at every corner. A bias resistor from its own output would
* close a second loop, which had 53 deg of margin at ss_cold where both
* devices sit below threshold.
.subckt input_buffer_limiter vdd vss in out

* threshold reference
xrefn   trip   trip   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrefp   trip   trip   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* coupling and bias
xcl     in     gate   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrl     trip   gate   vss    sky130_fd_pr__res_high_po_0p35 l=60

* inverters
xmn1    mid    gate   vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1    mid    gate   vdd    vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xmn2    out    mid    vss    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
xmp2    out    mid    vdd    vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.10 as=1.10 pd=8.14 ps=8.14

* wire load
cwire   out    vss    5f

.ends input_buffer_limiter
