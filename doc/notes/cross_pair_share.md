# Cross-coupled pair too small for the extracted ring

On the extracted core the ring's mean differential amplitude fell to
96 mV at ff_cold and 88 mV at ss_hot_hicap, under the start-up bench's
100 mV floor, and the lock range at ss_hot_hicap was only 1.27% wide
each side, so 2.42 and 2.48 GHz sat at its edges (runs/lock_range_extracted.md).
The lock range at tt ended at 2.459 GHz.

Cause. The cross-coupled pair carried a ninth of the stage current. With
400 mV held across linear loads the pair's own gain is only about 3, so
the ring settled well short of full switching, and the extracted wiring
took the little margin that the schematic had. A pair that does not
steer its whole tail at the input's peak also mixes the injected fourth
harmonic down weakly, which narrows the lock range.

Fix. The cross-coupled pair carries a fifth of the stage current (4 um
cross tail), and the DC tail and the injection device go from 8 to 8.5
um, with the replica's tail at half the new total. The larger pair alone
slowed the ring by 13%, and the extra tail current wins that back. The
ring then swings 108 and 112 mV at ff_cold and ss_hot_hicap, and the lock
range at ss_hot_hicap is 1.98% wide (runs/stage_current_attempts.md).
Code 0 at ss_hot_hicap runs at 640.2 MHz, closer to 637.5 MHz than
before.
