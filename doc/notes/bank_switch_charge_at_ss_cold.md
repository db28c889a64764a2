# Opening bank switches at ss_cold leaves units loading the ring

At ss, 1.62 V and -40 C the free-running sweep reads codes reached by
opening switches up to 18% low, so the bank is not monotonic and the
bank-fit sweep of the lock and calibration benches picks wrong codes
(residual up to 12%).

Cause. An opening switch dumps channel charge on its bottom plate, and
the plate then swings around a level below ground with the ring's 535 mV
swing (the largest, at cap low). On the negative peaks the open switch
conducts again, so the unit keeps loading the ring until the plate
recovers through subthreshold conduction, which takes longer than a
14 ns code step at -40 C.

Tried. A pfet pull-up on each bottom plate and half-width
charge-cancelling dummies (runs/bank_switch_attempts.md). Neither cured
ss_cold, and both were reverted.

Open. Candidates are slower switch gate edges from weak code drivers, a
bottom-plate level held above ground by a much higher resistance, and a
smaller swing at cap low (review row 12).
