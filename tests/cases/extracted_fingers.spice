* core, extracted by Magic
.subckt core vdd vss in out bit
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=0.66 ps=4.33 w=8 l=0.15
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.32 ps=8.33 w=8 l=0.15
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.32 ps=8.33 w=8 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=8 l=0.15
X4 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=8 l=0.15
X5 out bit sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 out bit sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 bit out sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 out bit sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2
C0 out vss 2.5e-15
C1 vss out 1.5f
C2 out in 0.2f
.ends core
