# Switched-capacitor dump switch starved at ss_cold

At ss_cold the swing reference gave 589 mV and settled in 1.4 us.

Cause. The pfet dump switch had about 1.05 V of Vsg against a threshold
near 1 V, so C_ref did not fully share its charge in half a reference
period.

Fix. Dump switch from 2 to 6 um. The swing is 535 mV and the bias
settles in 0.94 us at ss_cold.
