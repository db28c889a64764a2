# Lock range narrower on the extracted core

With the prescaler on the extracted core, 2.48 GHz is no longer held with
the 2.45 GHz code at tt and ff_cold, ss_hot_hicap drifts by 12 to 18 deg
at 2.42, 2.48 and 2.55 GHz, and the start-up bench finds the ring's mean
differential amplitude under its 100 mV floor at ff_cold and
ss_hot_hicap (runs/extracted_core_rows.md).

Cause, as far as it is known. The lock range at tt was already centred
about 2% below the calibrated f0 on the schematic, and reached 2.48 GHz
only because it was 3.3% wide. On the extracted core it is 2.4% wide
(runs/lock_range_extracted.md). Moving the core's coupling capacitance to
ground, or deleting the coupling between the outputs and the tails,
leaves the width within 0.05%, so the coupling is not the cause. The
ring also swings 7 to 17% less on the extracted core at the crossed
corners (runs/crossed_corners.md). A likely cause, not yet tested, is
the extra fixed capacitance that the wiring and the split fingers'
junctions put on the tails and outputs, which would lower the stage's
gain at f0 and with it both the swing and the share of the tail current
that injection can steer.

Fix. A larger lock trim moves the centre at every corner by about the
same amount, so it cannot hold 2.42 GHz at ss_hot_hicap, whose range is
1.27% wide, and 2.48 GHz at tt together, and it was not changed. The
cross-coupled pair now carries a fifth of the stage current
(doc/notes/cross_pair_share.md). With 3 um loads the range at tt was
then centred 1.8% low and about 3.2% wide on the rising sweep, and with
the 3.5 um loads kept 2.48 GHz is held at every corner but ss_hot_hicap,
where it drifts by 10.15 deg (runs/stage_current_attempts.md).
