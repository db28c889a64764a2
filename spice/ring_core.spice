* ----------------------------------------------------------------------
* ring_core.spice  Three-stage CML ring with capacitor banks
* ----------------------------------------------------------------------

.subckt ring_core vdd vss vbp gate_1 gate_2 gate_3 code_0 code_1 code_2 code_3
+ code_4 code_5 inj_en out1_p out1_n out2_p out2_n out3_p out3_n

* Stages
* Every stage inverts, so the loop closes straight from stage 3 to stage 1.
xstage_1 vdd vss vbp gate_1 out3_p out3_n out1_p out1_n tail_1 ring_core_stage
xstage_2 vdd vss vbp gate_2 out1_p out1_n out2_p out2_n tail_2 ring_core_stage
xstage_3 vdd vss vbp gate_3 out2_p out2_n out3_p out3_n tail_3 ring_core_stage

* Lock trim enable
* Lock order pulls the ring about 3.5% below the frequency that the
* search measures with A on every tail, so three units per output are
* switched in during calibration and out once inj_en rises.
xtrim_n  trim inj_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_p  trim inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Banks
xbank_1p out1_p vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_1n out1_n vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_2p out2_p vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_2n out2_n vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_3p out3_p vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_3n out3_n vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank

* Wire loads
cwire_1p out1_p vss 8f
cwire_1n out1_n vss 8f
cwire_2p out2_p vss 8f
cwire_2n out2_n vss 8f
cwire_3p out3_p vss 8f
cwire_3n out3_n vss 8f
cwire_t1 tail_1 vss 3f
cwire_t2 tail_2 vss 3f
cwire_t3 tail_3 vss 3f

.ends ring_core

* ----------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------

.subckt ring_core_stage vdd vss vbp gate in_p in_n out_p out_n tail

* Triode loads, four 0.75 um load units each
* The replica carries one unit at a quarter of the tail current.
xload_p  out_p vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xload_n  out_n vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58

* Pair, wide for gm/Id near 15 at 80 uA a side
xpair_p  out_p in_p tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpair_n  out_n in_n tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Tail and injection device, 16 tail units of 10 uA
xtail    tail  gate vss  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends ring_core_stage

* ----------------------------------------------------------------------
* Six-bit bank on one output
* ----------------------------------------------------------------------

.subckt ring_core_bank out vss code_0 code_1 code_2 code_3 code_4 code_5 trim

* Fixed load, 40 units for a span of 1.7
xfixed   out  vss  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=40

* Binary units
xunit_0  out  bit_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xunit_1  out  bit_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xunit_2  out  bit_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xunit_3  out  bit_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xunit_4  out  bit_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xunit_5  out  bit_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32

* Switches scaled with their units
* Bit 0 sets the on resistance of every bit, far below 1/(2 pi f C) of a unit.
xswitch_0 bit_0 code_0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xswitch_1 bit_1 code_1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xswitch_2 bit_2 code_2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xswitch_3 bit_3 code_3 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xswitch_4 bit_4 code_4 vss vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xswitch_5 bit_5 code_5 vss vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58

* Lock trim, in only while inj_en is low
xunit_t   out   bit_t sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3
xswitch_t bit_t trim  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ring_core_bank
