* ----------------------------------------------------------------------
* cosim_logic.spice  Prescaler logic in Icarus between XSPICE bridges
* ----------------------------------------------------------------------

* Node lists follow the bit order of bench/logic/cosim_top.sv. The
* compiled logic is read from logic.vvp in the run folder, a lower-case
* name because ngspice lowers the case of sim_args.
asample  [ref clk_out rst_n] [ref_d clock_d reset_d] to_logic
alogic   [ref_d clock_d reset_d]
+        [done_d error_d inj_d code_5d code_4d code_3d code_2d code_1d code_0d]
+        calibration_logic
adrive   [done_d error_d inj_d code_5d code_4d code_3d code_2d code_1d code_0d]
+        [done range_error inj_en code_5 code_4 code_3 code_2 code_1 code_0]
+        from_logic

* XSPICE bridges default to 1 ns. The inputs are sampled like a
* comparator, the outputs leave a flop's delay after their clock and
* rise as a driver would. An unknown output lands at mid-rail, where the
* code check of the bench sees it.
.model to_logic          adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                        rise_delay=10p fall_delay=10p)
.model calibration_logic d_cosim(simulation="ivlng" sim_args=["logic.vvp"]
+                        delay=100p)
.model from_logic        dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                        t_rise=100p t_fall=100p)
