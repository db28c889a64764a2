# Converter duty off by 2.8% at ss_cold, 445 MHz

With 0.5 um by 1.25 um first buffers after 1 um by 2.5 um input
inverters the duty cycle read 52.8% at ss_cold and 445 MHz.

Cause. The narrow devices switch at a different threshold (narrow-width
effect) from the inverters that bias them.

Fix. The first buffers use the same 1 um by 2.5 um sizing as the input
inverters.
