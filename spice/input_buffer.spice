* ----------------------------------------------------------------------
* input_buffer.spice  Self-biased AC-coupled input inverter
* ----------------------------------------------------------------------

* The feedback resistor sits outside the core so that a testbench can
* open the nfet self-bias loop between gate_n and out.
.subckt input_buffer vdd vss in out
xcore  vdd    vss    in     gate_n gate_p out input_buffer_core
xrf    out    gate_n vss sky130_fd_pr__res_high_po_0p35 l=20
.ends input_buffer

* ----------------------------------------------------------------------
* Inverter, input coupling and pfet bias
* ----------------------------------------------------------------------

.subckt input_buffer_core vdd vss in gate_n gate_p out

* input coupling, split gates
* The pfet gate is biased from a mirror and the nfet alone closes the
* self-bias loop. A shared gate at vdd/2 leaves both devices near threshold
* at ss, 1.62 V and -40 C, where the gain fell to a third.
xcn    in     gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1
xcp    in     gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1

* pfet bias, 1:10 mirror of about 28 uA
xmref  pbias  pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrref  pbias  vss    vss sky130_fd_pr__res_high_po_0p35 l=32
xrp    pbias  gate_p vss sky130_fd_pr__res_high_po_0p35 l=20

* inverter
xmn    out    gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp    out    gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire load
cwire  out    vss 5f

.ends input_buffer_core
