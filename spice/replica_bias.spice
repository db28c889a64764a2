* ----------------------------------------------------------------------
* replica_bias.spice  Tail mirror and replica swing loop
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Tail mirror
* ----------------------------------------------------------------------

.subckt replica_bias_mirror vss ibias vbn
* The diode and the vbn pin are joined through a short resistor because
* the two ports cannot share a net.
xdiode  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfeed  ibias vbn   vss sky130_fd_pr__res_high_po_0p35 l=4.6

* vbn decoupling
* Eleven tail-gate resistors return through vbn, so it must be an AC
* ground at fin and at 96 MHz.
xcvbn   vbn   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwire   vbn vss 20f
.ends replica_bias_mirror

* ----------------------------------------------------------------------
* Swing reference
* ----------------------------------------------------------------------

* vref = vdd - I_sink / (96 MHz * C_ref). C_ref is one MIM plate, which
* moves about 12% over the capacitor corners, where a 1 um unit moves +31%
* and -25%. It is 278 fF rather than 260 fF because the sink's drain sits
* about 0.5 V above the diode's and carries 10.5 uA.
.subckt replica_bias_reference vdd vss ref vbn vref

* non-overlapping phases
xrefp   ref_b  ref    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrefn   ref_b  ref    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xn1pa   n1_mid ref_b  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1pb   phi1   p2_dly n1_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1na   phi1   ref_b  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1nb   phi1   p2_dly vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xn2pa   n2_mid ref    vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2pb   phi2   p1_dly n2_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn2na   phi2   ref    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2nb   phi2   p1_dly vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xi1p    phi1_b phi1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n    phi1_b phi1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p    p1_dly phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1n    p1_dly phi1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xi2p    phi2_b phi2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n    phi2_b phi2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p    p2_dly phi2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n    p2_dly phi2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switched capacitor
* The dump switch passes vref, where it has only about 1 V of gate drive
* at ss and 1.62 V, so it is three times the reset switch.
xdump   flying phi1_b switched vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreset  flying phi2_b vdd      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref   flying vdd sky130_fd_pr__cap_mim_m3_1 w=11.63 l=11.63

* sink gate filter, about 20 MHz
* The switched node kicks the sink's gate through its Cgd every reference
* edge, so the gate is filtered rather than tied to vbn.
xrsink  vbn sink_gate vss sky130_fd_pr__res_high_po_0p35 l=20
xcsink  sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* 1 unit sink and 2 pF node
xsink   switched sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnode  switched vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* 2 MHz low-pass
xrfilt  switched vref vss sky130_fd_pr__res_high_po_0p35 l=73
xcfilt  vref vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference-absent clamp
* A bucket charged in phase 1 and emptied into the alive node in phase 2
* holds that node high while the reference runs, and a weak sink drains
* it when the reference stops, so the clamp closes about 50 ns after the
* last edge. A diode clamp is not used because its leakage at the 534 mV
* swing of the cap-low corners would move the swing by several percent.
xfill   bucket phi1_b vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xempty  alive  phi2_b bucket vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbucket bucket vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xleak   alive  vbn    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcalive alive  vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa1p    alive_b alive  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa1n    alive_b alive  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa2p    hold   alive_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xa2n    hold   alive_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp  switched hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends replica_bias_reference

* ----------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------

* Current-mirror OTA, so that vbp reaches from 0.15 V to near vdd. The
* output sink is 5% wider than its diode to null the systematic offset at
* vbp = 0.45 V, where the pfet's channel-length modulation dominates.
.subckt replica_bias_amplifier vdd vss vbn vref replica vbp
xtail   tail   vbn     vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.5  m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinref  ref_d  vref    tail vss sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
xinrep  rep_d  replica tail vss sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58

xldref  ref_d  ref_d   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldrep  rep_d  rep_d   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpref  fold   ref_d   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcprep  vbp    rep_d   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

xfold   fold   fold    vss  vss sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkout vbp   fold    vss  vss sky130_fd_pr__nfet_01v8 w=2.1 l=2    ad=0.61 as=0.61 pd=4.78 ps=4.78

* dominant pole and wire
xccomp  vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwire   vbp vss 20f
.ends replica_bias_amplifier

* ----------------------------------------------------------------------
* Replica half stage
* ----------------------------------------------------------------------

* Half a ring stage side, built from the ring's own fingers: one load
* finger, two 8 um pair fingers and half the ring's tail and cross tail,
* so the replica tail sits at the ring tail's drain voltage.
.subckt replica_bias_stage vdd vss vbn vbp replica
xload   replica vbp vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02  as=1.02  pd=7.58 ps=7.58
xpair   replica vdd source vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail   source  vbn vss    vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.5 ad=3.05 as=3.05 pd=21.58 ps=21.58
.ends replica_bias_stage

* ----------------------------------------------------------------------
* Replica bias
* ----------------------------------------------------------------------

* Built from the parts above so that a testbench can open the loop
* between the stage and the amplifier.
.subckt replica_bias vdd vss ibias ref vbn vbp
xmirror     vss ibias vbn                    replica_bias_mirror
xreference  vdd vss ref vbn vref             replica_bias_reference
xamplifier  vdd vss vbn vref replica vbp     replica_bias_amplifier
xstage      vdd vss vbn vbp replica          replica_bias_stage
.ends replica_bias
