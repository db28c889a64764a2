* ----------------------------------------------------------------------
* drive.spice  Sources and load around the prescaler
* ----------------------------------------------------------------------

* Three phases through 50 Ohm, B lags A and C lags B
* Delays rather than phase offsets, so every coupling capacitor starts
* from zero charge.
va       src_a    0      sin(0 {amp} {fin} 0 0 0)
vb       src_b    0      sin(0 {amp} {fin} {1/(3*fin)} 0 0)
vc       src_c    0      sin(0 {amp} {fin} {2/(3*fin)} 0 0)
ra       src_a    in_a   50
rb       src_b    in_b   50
rc       src_c    in_c   50

* Device under test
xdut vdd 0 in_a in_b in_c ibias ref code_0 code_1 code_2 code_3 code_4 code_5
+ inj_en clk_out prescaler
cload    clk_out  0      20f
