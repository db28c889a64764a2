* ----------------------------------------------------------------------
* prescaler.spice  Injection-locked divide-by-4 prescaler, top level
* ----------------------------------------------------------------------

.subckt prescaler vdd vss in_a in_b in_c ibias ref code_0 code_1 code_2 code_3
+ code_4 code_5 inj_en clk_out

* Input buffers
xbuffer_a  vdd vss vbn in_a buf_a input_buffer
xbuffer_b  vdd vss vbn in_b buf_b input_buffer
xbuffer_c  vdd vss vbn in_c buf_c input_buffer

* Phase exchange and tail coupling
xexchange  vdd vss buf_a buf_b buf_c inj_en vbn gate_1 gate_2 gate_3 phase_exchange

* Ring with banks
xring      vdd vss vbn vbp gate_1 gate_2 gate_3 code_0 code_1 code_2 code_3 code_4 code_5
+          inj_en out1_p out1_n out2_p out2_n out3_p out3_n ring_core

* Bias
xbias      vdd vss ibias ref vbn vbp replica_bias

* Output converter
xconverter vdd vss out1_p out1_n out2_p out2_n out3_p out3_n clk_out cml_to_cmos

.ends prescaler
