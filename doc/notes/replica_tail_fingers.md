# Replica held about 520 mV across the ring's loads, not 400 mV

The first replica drove its own drop to vref, but the ring stages
swung far more than a 400 mV drop allows, and the held swing that the
bias bench printed did not describe the ring.

Cause. The replica tail was four 1 um fingers (L 0.5 um) and the ring
tail one 16 um device. At tt the narrow fingers carry 10.2 uA per um and
the wide device 13.1 uA per um, so the ring ran 5.2 times the replica's
current through loads only 4 times the replica's load. Each ring load
then dropped about 520 mV at full current.

Fix. The replica is half a ring stage side built from the ring's own
fingers: one load finger of the two per ring load, 16 um of the 32 um
pair and half of the ring's tail and cross tail, each as wide as the
ring's. With the drop truly held at 400 mV the stage gain fell to about
3 and the pairs no longer steered their whole tail (137 mV single-ended
swing at tt, no oscillation at ss_cold with standard loads). A
cross-coupled pair on an eighth of the tail and low-threshold loads
restore 122 to 243 mV of swing over the five corners
(doc/notes/ring_gain_at_held_400_mv.md).
