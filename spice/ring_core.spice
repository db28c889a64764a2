* ----------------------------------------------------------------------
* ring_core.spice  Three-stage CML ring with capacitor banks
* ----------------------------------------------------------------------

.subckt ring_core vdd vss vbn vbp gate_1 gate_2 gate_3 code_0 code_1 code_2 code_3
+ code_4 code_5 inj_en out1_p out1_n out2_p out2_n out3_p out3_n

* Stages
* Every stage inverts, so the loop closes straight from stage 3 to stage 1.
xstage_1 vdd vss vbn vbp gate_1 out3_p out3_n out1_p out1_n tail_1 ring_core_stage
xstage_2 vdd vss vbn vbp gate_2 out1_p out1_n out2_p out2_n tail_2 ring_core_stage
xstage_3 vdd vss vbn vbp gate_3 out2_p out2_n out3_p out3_n tail_3 ring_core_stage

* Lock trim enable
* Lock order pulls the ring below the frequency that the search measures
* with A on every tail, by about 1 to 2% with 100 mV of drive, so two
* units per output are switched in during calibration and out once
* inj_en rises.
xtrim_n  trim inj_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_p  trim inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Banks
xbank_1p out1_p vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_1n out1_n vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_2p out2_p vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_2n out2_n vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_3p out3_p vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank
xbank_3n out3_n vss code_0 code_1 code_2 code_3 code_4 code_5 trim ring_core_bank

.ends ring_core

* ----------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------

.subckt ring_core_stage vdd vss vbn vbp gate in_p in_n out_p out_n tail

* Triode loads, two fingers each
* Low-threshold loads keep about 0.2 V more overdrive at ss and -40 C,
* where standard loads run out of gate drive before the swing is held.
* The replica carries one finger at half the tail current. Fingers of
* 3.5 um keep the replica loop in range at ss_hot_hicap, where 3 um ran
* it to its floor once the cross-coupled pair took a fifth.
xload_p1 out_p vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02  as=1.02  pd=7.58 ps=7.58
xload_p2 out_p vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02  as=1.02  pd=7.58 ps=7.58
xload_n1 out_n vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02  as=1.02  pd=7.58 ps=7.58
xload_n2 out_n vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.02  as=1.02  pd=7.58 ps=7.58

* Pair, wide for gm/Id near 15 at 100 uA a side
xpair_p  out_p in_p tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpair_n  out_n in_n tail vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Cross-coupled pair on a fifth of the stage current
* With 400 mV held across linear loads the stage gain is only about 3,
* so the pair would not steer its whole tail without it. On a ninth, the
* extracted ring swung under 100 mV at ff_cold and ss_hot_hicap and held
* lock over only 1.3% at ss_hot_hicap.
xcross_p out_p out_n cross vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcross_n out_n out_p cross vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcrosst  cross vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58

* DC tail and injection device
* The injection gate is AC coupled and biased from vbn. They are 6% wider
* than the 8 um that the stage had on a ninth, to win back the speed that
* the larger cross-coupled pair takes.
xtail    tail  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=8.5  l=0.5  ad=2.47 as=2.47 pd=17.58 ps=17.58
xinject  tail  gate vss  vss sky130_fd_pr__nfet_01v8 w=8.5  l=0.5  ad=2.47 as=2.47 pd=17.58 ps=17.58

.ends ring_core_stage

* ----------------------------------------------------------------------
* Six-bit bank on one output
* ----------------------------------------------------------------------

.subckt ring_core_bank out vss code_0 code_1 code_2 code_3 code_4 code_5 trim

* Fixed load
* The drawn core adds about 40 fF of wiring to every output, which takes
* the place of 12 of the 34 planned fixed units.
xfixed    out     vss     sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=22

* Binary units
xunit_0   out     bit_0   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xunit_1   out     bit_1   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xunit_2   out     bit_2   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xunit_3   out     bit_3   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xunit_4   out     bit_4   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xunit_5   out     bit_5   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32

* Switches
* Every unit has its own minimum switch, so an open bit adds the same
* junction and overlap per unit at every weight. A single wide switch per
* bit gave bit 0 about half again the perimeter per unit of bit 5.
xswitch_0 bit_0   code_0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitch_1 bit_1   code_1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitch_2 bit_2   code_2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitch_3 bit_3   code_3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitch_4 bit_4   code_4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitch_5 bit_5   code_5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Lock trim, in only while inj_en is low
xunit_t   out     bit_t   sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xswitch_t bit_t   trim    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ring_core_bank
