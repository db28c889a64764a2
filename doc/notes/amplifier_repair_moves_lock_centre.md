# Amplifier repair moved the lock range off 2.42 GHz at ss_hot_hicap

With the replica amplifier's output sink kept out of triode (design
review row 42), a clean-clone run of commit 6a930ce missed hold at
ss_hot_hicap and 2.42 GHz (the ring ran at an output ratio of 3.969),
missed model_agreement at tt with 12.2 deg, stopped mismatch sample 8 in
its sweep and gave no start-up figure at two corners
(runs/hold_resumed_deck.md).

Cause. Once the amplifier held its reference, the swing at ss_hot_hicap
fell from 360 to 351 mV and f0 at a fixed code rose by about 1.5%. The
search then chose code 11 in place of 10. The capacitive lock trim lifts
f0 by about 2.2% at cap high and low codes when inj_en rises, so the
lock range sat high and its lower edge above -1.7%. At tt the search
chose code 22 in place of 21, and the lock model's slip fit, which
already placed the upper edge too low, put it 0.3% above 2.45 GHz, where
the arcsine is steep.

Fix. None yet. The repair was taken out of the circuit again. It waits
for a lock trim whose shift does not depend on the code and the
capacitor corner (design review row 49), and for a lock-model fit that
does not rest on a ring slipping 5% above its range. The causes of the
mismatch sample's sweep and the start-up misses were not looked into.
