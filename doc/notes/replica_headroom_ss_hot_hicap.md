# Replica loop out of headroom at ss_hot_hicap

With the cross-coupled pair on a fifth of the stage current and the
wider tail and injection device (commit 3bbef72), the replica held 41 mV
less than its reference at ss_hot_hicap in the stability deck's ripple
run, and the bias bench gave 387 mV of swing against a 350 mV reference.
The bank bench at ss_hot_hicap then found code 63 too slow for its
window (`signoff run signoff/prescaler.toml`).

Cause. At ss, 1.62 V and 105 C a 3 um triode load finger carries only
about 125 uA at 350 mV with vbp at the amplifier's 0.15 V floor, and the
replica's share of the new stage current is more than that. The loop
stopped at the floor, so the swing and the ring's delay grew.

Fix. The loads are 3.5 um a finger in the ring and in the replica. At
ss_hot_hicap vbp settles at 0.25 V, the bias bench gives 360 mV of
swing against a 346 mV reference, near the 362 mV of the clean-clone run
of commit 1964f4d, and code 0 runs at 668 MHz against 640 MHz
(`signoff sim signoff/ring_core.toml core`, `signoff sim
signoff/prescaler.toml bias` on commit e15c260).
