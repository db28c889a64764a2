# Ring gain with the drop truly held at 400 mV

With the replica built from the ring's own fingers, the ring stopped at
ss, 1.62 V and -40 C and swung only 137 mV single-ended at tt.

Cause. The stage gain at the balanced point is about gm/Id times half
the held drop times the ratio of the loads' small-signal to
large-signal resistance. With 400 mV held and gm/Id near 15 it is about
3, against the 2 that three stages need. Standard loads wide enough to
hold the drop at ss_cold sit close to saturation at tt, which lowers
that ratio further, and narrower ones leave vbp at the amplifier's floor
at the slow corners.

Fix. Each stage has a cross-coupled nfet pair on an eighth of the tail,
and the loads are low-threshold pfets (pfet_01v8_lvt, two 3 um by
0.35 um fingers), which keep about 0.2 V more overdrive at ss and
-40 C. The replica carries one load finger and half the cross tail.
From ring_core alone at code 0 with its own replica and converter
(schematic): 175 mV single-ended swing at tt, 224 mV at ss_cold, 122 mV
at ff_cold, with vbp between 0.24 V (ss_hot_hicap) and 0.89 V (ff_cold)
on the bias bench.
