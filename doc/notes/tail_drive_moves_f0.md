# Tail-gate drive of 150 to 250 mV moves the ring by tens of percent

The first coupling (about 206 fF into the 16 um by 0.5 um tail) put
plus or minus 335 mV on each tail gate. The free-running ring then moved
from 817 MHz to between 500 and 750 MHz depending on the injection order,
and did not lock at 2.45 GHz.

Cause. With 0.2 V of overdrive, a gate swing of that size drives the tail
current from near zero to several times its mean. An ideal-source run on
ring_core alone (code 24, vbp and vbn held) showed the unlocked frequency
moving by -0.2, -0.7 and -2.5% (A on all tails), -1.2, -5.2 and -13%
(lock order) and +0.7, +2.9 and +7.7% (input order) for 30, 60 and 100 mV
of gate drive, close to the square of the drive.

Fix. The coupling capacitor is a 2.7 by 2.7 um MIM plate (about 16 fF),
which gives about 60 mV at the tail gate for 400 mV per phase. The ring
then locks at 2.45 GHz on the code found in calibration.

The lock range was then not centred on the calibrated frequency. At tt
with code 27 (610.1 MHz in calibration) the ring locked from 2.28 to
2.45 GHz and not at 2.46 GHz, a centre about 3.5% below the calibrated
frequency, because lock order pulls the ring down more than A on every
tail does.

Fix. Three units on each ring output are switched in while inj_en is low
and out once it rises (lock trim in ring_core). At tt the prescaler then
holds lock from 2.352 to 2.48 GHz with the 2.45 GHz code.
