* ----------------------------------------------------------------------
* supply.spice  Supply, bias current and reference of the benches
* ----------------------------------------------------------------------

* Supply and bias
vsupply  vdd      0      {vdd}
ibias    0        ibias  20u

* Reference, 100 ps edges through 50 Ohm
vref     src_ref  0      pulse(0 {vdd} 1n 100p 100p {0.5/96e6-100p} {1/96e6})
rref     src_ref  ref    50
