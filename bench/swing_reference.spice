* ----------------------------------------------------------------------
* swing_reference.spice  Estimated held swing for initial conditions
* ----------------------------------------------------------------------

* The switched reference has no operating point, so benches start vref
* near I_sink / (96 MHz * C_ref) below vdd. C_ref is the 11.63 um plate
* of replica_bias and the sink carries about 10.5 uA.
.param ref_cap   = {sw_cap_mim_ca*pow(11.63+sw_cap_mim_dw*1e6,2)}
.param swing_ref = {10.5u/(96e6*ref_cap)}
