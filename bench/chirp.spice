* ----------------------------------------------------------------------
* chirp.spice  Linearly swept three-phase input around the prescaler
* ----------------------------------------------------------------------

* fin holds at fin_start until ramp_start, then moves by fin_rate (Hz/s)
* until ramp_stop and holds again. Phase is in input cycles. The three
* amplitudes rise together over the first 2 ns, so every coupling
* capacitor starts from zero charge.
bphase   phase    0      v={fin_start*time
+                          + 0.5*fin_rate*pow(min(max(time-ramp_start,0),ramp_stop-ramp_start),2)
+                          + fin_rate*(ramp_stop-ramp_start)*max(time-ramp_stop,0)}
bva      src_a    0      v={amp*min(time/2n,1)*sin(6.283185307*v(phase))}
bvb      src_b    0      v={amp*min(time/2n,1)*sin(6.283185307*(v(phase)-1/3))}
bvc      src_c    0      v={amp*min(time/2n,1)*sin(6.283185307*(v(phase)-2/3))}

.include dut.spice
