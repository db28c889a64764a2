# Swing amplifier's output sink in triode at ss_hot_hicap

At ss_hot_hicap the replica held 360 mV against a 346 mV reference, so
the ring swung 4% more than the plate reference asked for.

Cause. The amplifier's output sink (2.1/2 at about 10 uA) needs 0.30 V
of Vds to stay saturated at ss and 105 C, and vbp settles at 0.25 V
there, 51 mV inside triode. The sink's output resistance and with it the
amplifier's gain collapse just where the loop must hold the smallest
drop, and the replica loop crossed unity at 8.2 MHz against 41.7 MHz at
ss_cold.

Fix. The fold diode and the sink keep their 5% ratio at a W/L of 8
(6/0.75 and 6.3/0.75), so the sink needs 0.13 V at ss_hot_hicap, where
vbp now settles at 0.23 V, 107 mV clear of it. The replica then holds
351 mV against the 346 mV reference. A sink of 16.8/2 was saturated as
well but cost the loop its phase margin at ss_cold
(replica_loop_fold_pole.md). The figures at every corner are in
runs/replica_amplifier_repair.md.
