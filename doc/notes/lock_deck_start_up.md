# Lock runs measured a start-up that the product never has

At ss_hot_hicap the lock bench reported 6.0 to 8.7 deg of drift at the
calibrated code, and hold missed at 2.48 GHz with 10.15 deg, while every
other corner stayed under 3 deg.

Cause. Every lock run started its ring afresh, from a kick on stage 1
15 ns before inj_en, with only the bias nodes carried from the sweep.
The kick moves vbp by about 18 mV through the loads' gate capacitance,
and the replica loop takes about 100 ns to bring it back, which is the
time of the drift window (edges 65 to 97). With a lock half-range of
about 2% at ss_hot_hicap, the locked phase followed vbp by about 10 deg.
In the product the ring runs through the whole search before inj_en
rises, so the bias never sees a start inside the lock.

Fix. The calibration sweep stops on a reference cycle start and writes
every node of the prescaler at its last point (decks.running_state). The
lock and swept-input decks start from those nodes, keep the sweep's last
code until the found code is applied at the first reference edge, and
raise inj_en two reference cycles later, as the calibrator does. The
input sources carry on from the sweep's phase (bench/drive_resume.spice,
bench/chirp_resume.spice). At ss_hot_hicap and 2.45 GHz the drift fell
from 6.8 to 1.48 deg, and at tt from 1.12 to 0.92 deg
(runs/lock_record_ss_hot_hicap.md). A lock run after a search at
another temperature still starts from the settled bias and a kick,
because no state of the ring at the lock temperature exists there.

With the same deck, hold at ss_hot_hicap gave 2.01 deg at 2.42 GHz and
2.51 deg at 2.48 GHz (`signoff sim signoff/prescaler.toml lock --corner
ss_hot_hicap -j 2 --samples 0 --at fin=2.42e9,2.48e9 --at fcal=2.45e9
--at amp=0.4`, commit 60d8ffb).

The first form of the state reader asked for the sweep to end within
1e-6 of a reference cycle and refused the run, because the deck prints
its stop time to seven digits, which leaves 3e-6 of a cycle (33 fs). It
now allows 1e-3 of a cycle (10 ps).
