# Free-running frequency moves with temperature

A ring calibrated at one temperature extreme does not stay locked at the
other. At ss and 1.62 V, code 0 runs at 933 MHz at -40 C and at 757 MHz
at 105 C, 23% apart, while the lock range is about 2% each side of its
centre. The code found at 105 C (30) runs near 720 MHz at -40 C, and the
output locks to no ratio (3.40 against 4). The code found at -40 C (63)
runs well below fin/4 at 105 C. Both figures come from the lock bench at
ss_cold with the calibration at each temperature (schematic):

    signoff sim signoff/prescaler.toml lock --corner ss_cold --at fin=2.45e9 --at amp=0.4 --samples 0

Cause. The held swing is not the cause. The bias bench gives 448.7 mV at
-40 C and 446.7 mV at 105 C, and the tail current is mirrored from the
20 uA input at both. The delay of a stage at a fixed swing and tail
current still moves, because the triode loads are set by the replica at
one drain voltage (400 mV below vdd) and the ring's outputs sweep the
whole range below it, where the load's resistance depends on its
overdrive and so on its threshold. The pair also steers a smaller part
of the tail at 105 C. Neither share has been measured on its own yet.

Fix. None yet. The row lock_after_temperature_change stays pending. A
bias that holds the stage delay rather than the swing (a replica ring or
a frequency-locked reference) would track this, at the cost of a second
loop, and a search run again after a temperature change would make the
row moot in the product.
