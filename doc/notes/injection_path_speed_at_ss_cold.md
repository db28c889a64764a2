# Limited injection path too slow at ss_cold

Two early versions of the limited path held the tail-gate drive at tt and
failed at ss, 1.62 V and -40 C. With two minimum limiter inverters and
nine full multiplexers of minimum gates, the drive at ss_cold was 53 mV
for 400 mV per phase and 47 mV for 200 mV, against 62 mV at tt. With a
single limiter inverter, the 200 mV input stopped at the first gate,
whose output stayed between 1.0 and 1.7 V, and the tail gates carried no
fin.

Cause. At ss_cold the thresholds are 0.82 V (nfet) and 0.91 to 1.05 V
(pfet), and a fully driven device carries 355 uA/um (nfet) and
103 uA/um (pfet), against 476 and 183 uA/um at tt. Minimum gates with a
fan-out of three or more then need longer than half a period of fin
(204 ps) to swing, and the pull-up is the slow edge.

Fix. Two limiter inverters, the first one light, with pfets three times
the nfet width, and gates sized for a fan-out near two. The selection is
made once at each buffer (one gate enabled in lock and one in
calibration) rather than in nine full multiplexers, which keeps the
buffer path within its current budget. The drive at ss_cold is then
within 1% of itself at 200 and 400 mV.
