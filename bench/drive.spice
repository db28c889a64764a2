* ----------------------------------------------------------------------
* drive.spice  Sources and load around the prescaler
* ----------------------------------------------------------------------

* Supply and bias
vsupply  vdd      0      {vdd}
ibias    0        ibias  20u

* Three phases through 50 Ohm, B lags A and C lags B
* Delays rather than phase offsets, so every coupling capacitor starts
* from zero charge.
va       src_a    0      sin(0 {amp} {fin} 0 0 0)
vb       src_b    0      sin(0 {amp} {fin} {1/(3*fin)} 0 0)
vc       src_c    0      sin(0 {amp} {fin} {2/(3*fin)} 0 0)
ra       src_a    in_a   50
rb       src_b    in_b   50
rc       src_c    in_c   50

* Reference, 100 ps edges through 50 Ohm
vref     src_ref  0      pulse(0 {vdd} 1n 100p 100p {0.5/96e6-100p} {1/96e6})
rref     src_ref  ref    50

* Device under test
xdut vdd 0 in_a in_b in_c ibias ref code_0 code_1 code_2 code_3 code_4 code_5
+ inj_en clk_out prescaler
cload    clk_out  0      20f
