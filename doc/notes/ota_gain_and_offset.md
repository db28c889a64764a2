# Swing amplifier with low gain and a large offset

The first OTA had a gain of about 10 and 58 mV of offset, and with
0.15 um PMOS mirrors a gain of 12 and 47 mV of offset.

Cause. pfet_01v8 has a threshold near 1.0 V at L = 1 um, so the PMOS
diodes pushed the input pair into triode (40 mV of Vds). At L = 0.15 um
channel-length modulation limited the mirror gain.

Fix. PMOS at L = 0.25 um, an 8 um input pair and an output sink 5% wider
than its diode. The gain is about 60 and the offset about 5 mV at tt.
