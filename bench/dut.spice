* ----------------------------------------------------------------------
* dut.spice  Prescaler and its load behind the input sources
* ----------------------------------------------------------------------

ra       src_a    in_a   50
rb       src_b    in_b   50
rc       src_c    in_c   50

xdut vdd 0 in_a in_b in_c ibias ref code_0 code_1 code_2 code_3 code_4 code_5
+ inj_en clk_out prescaler
cload    clk_out  0      20f
