* ----------------------------------------------------------------------
* drive.spice  Sources and load around the prescaler
* ----------------------------------------------------------------------

* Three phases through 50 Ohm, B lags A and C lags B
* Delays rather than phase offsets, so every coupling capacitor starts
* from zero charge.
va       src_a    0      sin(0 {amp} {fin} 0 0 0)
vb       src_b    0      sin(0 {amp} {fin} {1/(3*fin)} 0 0)
vc       src_c    0      sin(0 {amp} {fin} {2/(3*fin)} 0 0)

.include dut.spice
