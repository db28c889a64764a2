* ----------------------------------------------------------------------
* cml_to_cmos.spice  Ring output to CMOS clock converter
* ----------------------------------------------------------------------

* The six bias networks sit outside the core so that a testbench can open
* any input inverter's self-bias loop between its output and its network.
.subckt cml_to_cmos vdd vss out1_p out1_n out2_p out2_n out3_p out3_n clk_out
xcore     vdd vss out1_p out1_n out2_p out2_n out3_p out3_n clk_out
+         gate1_p inv1_p gate1_n inv1_n gate2_p inv2_p gate2_n inv2_n
+         gate3_p inv3_p gate3_n inv3_n cml_to_cmos_core
xbias1p   inv1_p    gate1_p   vss  cml_to_cmos_bias
xbias1n   inv1_n    gate1_n   vss  cml_to_cmos_bias
xbias2p   inv2_p    gate2_p   vss  cml_to_cmos_bias
xbias2n   inv2_n    gate2_n   vss  cml_to_cmos_bias
xbias3p   inv3_p    gate3_p   vss  cml_to_cmos_bias
xbias3n   inv3_n    gate3_n   vss  cml_to_cmos_bias
.ends cml_to_cmos

* ----------------------------------------------------------------------
* Self-bias network
* ----------------------------------------------------------------------

* The hold capacitor sets the loop's dominant pole near 0.8 MHz, so the
* loop crosses below 15 MHz, well inside the inverter's own output pole
* at ss and -40 C. The gate resistor lets a common-mode step at the ring
* outputs settle onto the held level within a few nanoseconds.
.subckt cml_to_cmos_bias inv gate vss
xrout     inv       hold      vss  sky130_fd_pr__res_high_po_0p35 l=150
xchold    hold      vss       sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrgate    hold      gate      vss  sky130_fd_pr__res_high_po_0p35 l=40
.ends cml_to_cmos_bias

* ----------------------------------------------------------------------
* Input inverters and output chain
* ----------------------------------------------------------------------

.subckt cml_to_cmos_core vdd vss out1_p out1_n out2_p out2_n out3_p out3_n clk_out
+ gate1_p inv1_p gate1_n inv1_n gate2_p inv2_p gate2_n inv2_n
+ gate3_p inv3_p gate3_n inv3_n

* stage 3 input pair
xcin3p    out3_p    gate3_p   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
xcin3n    out3_n    gate3_n   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
xmn3p     inv3_p    gate3_p   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp3p     inv3_p    gate3_p   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn3n     inv3_n    gate3_n   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp3n     inv3_n    gate3_n   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* stage 3 first buffers
xbn3p     chain_1   inv3_p    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbp3p     chain_1   inv3_p    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbn3n     spare3_n  inv3_n    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbp3n     spare3_n  inv3_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output chain
xcn2      chain_2   chain_1   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xcp2      chain_2   chain_1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcn3      clk_out   chain_2   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xcp3      clk_out   chain_2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Stages 1 and 2 carry copies of the stage 3 input so that the ring sees
* the same load on every output.

* stage 1 input pair, dummy
xcin1p    out1_p    gate1_p   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
xcin1n    out1_n    gate1_n   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
xmn1p     inv1_p    gate1_p   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp1p     inv1_p    gate1_p   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1n     inv1_n    gate1_n   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp1n     inv1_n    gate1_n   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* stage 1 first buffers
xbn1p     spare1_p  inv1_p    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbp1p     spare1_p  inv1_p    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbn1n     spare1_n  inv1_n    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbp1n     spare1_n  inv1_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* stage 2 input pair, dummy
xcin2p    out2_p    gate2_p   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
xcin2n    out2_n    gate2_n   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=20
xmn2p     inv2_p    gate2_p   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp2p     inv2_p    gate2_p   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2n     inv2_n    gate2_n   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 m=3 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp2n     inv2_n    gate2_n   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* stage 2 first buffers
xbn2p     spare2_p  inv2_p    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbp2p     spare2_p  inv2_p    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbn2n     spare2_n  inv2_n    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbp2n     spare2_n  inv2_n    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire load
cwire     clk_out   vss  10f

.ends cml_to_cmos_core
