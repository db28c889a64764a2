* ----------------------------------------------------------------------
* drive_resume.spice  Sources resumed from a running prescaler
* ----------------------------------------------------------------------

* Three phases through 50 Ohm, B lags A and C lags B
* The deck starts from the last state of an earlier run, so the phases
* carry on from where that run stopped rather than from zero.
va       src_a    0      sin(0 {amp} {fin} 0 0 {phase})
vb       src_b    0      sin(0 {amp} {fin} 0 0 {phase-120})
vc       src_c    0      sin(0 {amp} {fin} 0 0 {phase-240})

.include dut.spice
