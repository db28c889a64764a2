* ----------------------------------------------------------------------
* chirp_resume.spice  Swept three-phase input resumed from a running prescaler
* ----------------------------------------------------------------------

* As chirp.spice, but the deck starts from the last state of an earlier
* run, so the inputs start at full amplitude and carry on from that run's
* phase (phase_start, in input cycles).
bphase   phase    0      v={phase_start + fin_start*time
+                          + 0.5*fin_rate*pow(min(max(time-ramp_start,0),ramp_stop-ramp_start),2)
+                          + fin_rate*(ramp_stop-ramp_start)*max(time-ramp_stop,0)}
bva      src_a    0      v={amp*sin(6.283185307*v(phase))}
bvb      src_b    0      v={amp*sin(6.283185307*(v(phase)-1/3))}
bvc      src_c    0      v={amp*sin(6.283185307*(v(phase)-2/3))}

.include dut.spice
