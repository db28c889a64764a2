* ----------------------------------------------------------------------
* cosim.spice  Prescaler from power-up with its logic under d_cosim
* ----------------------------------------------------------------------

* Supply ramp and bias
vsupply  vdd      0      pwl(0 0 100n {vdd})
ibias    0        ibias  20u

* Reference, 100 ps edges through 50 Ohm
vref     src_ref  0      pulse(0 {vdd} 1n 100p 100p {0.5/96e6-100p} {1/96e6})
rref     src_ref  ref    50

* Reset held from power-up
vreset   rst_n    0      pwl(0 0 {release} 0 {release+100p} {vdd})

* Input phases, prescaler and load
.include drive.spice

* Logic
.include cosim_logic.spice
