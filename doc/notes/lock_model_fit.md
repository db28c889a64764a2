# Lock model fitted from a slipping ring

The lock model needs the half-range f_L and the centre offset delta at
each drive. A first fit took them from the pull-in of a locked run at
2.45 GHz at tt (`signoff sim signoff/prescaler.toml agreement --corner tt
-j 1 --samples 0`, edges of the lock deck). It could not tell f_L from
delta.

Cause. With f_L near 2.5% of f0 the ring's phase relaxes with a time
constant of 1 / (8 pi f_L cos theta), about one and a half output cycles,
so the pull-in lies in the first two or three edges. The phase then
creeps by about 90 degrees over the next 40 edges while the bias recovers
from the kick that starts the ring. Neither part spreads the phase over
the Adler curve.

Fix. The model is fitted from a run with the same code whose input lies
5% above four times the ring's frequency, outside the lock range, where
the ring slips and its phase sweeps the whole curve. Each output cycle is
integrated from its measured starting phase and A = f0 + delta, f_L and c
are fitted to the measured periods, with a slope in the ring's own
frequency along the run for the bias.

A first version of this fit took the cycles from edge 3 on. At tt the ring
held the input for the first 15 edges and only then slipped, and the fit
gave f_L of 14.4 MHz with 5.3 MHz rms of error per cycle. From edge 30
on the error is 1.0 MHz rms, f_L 13.1 MHz and delta -8.2 MHz, so the
model's upper lock edge lies at 2.464 GHz. The transistors hold 2.48 GHz
at tt with the same code (hold row, 2.98 deg), so the slipping ring sees
a weaker injection than a ring inside its range, and the model is taken
no further than its 2.42 GHz figure and the margins it prints, which are
pessimistic. The figures are from the extracted core at tt
(runs/agreement.md).

At ff_cold the ring held the input 5% above four times its frequency, so
the fit found no spread of phase and the yield bench failed there
(`signoff sim signoff/prescaler.toml yield --corner ff_cold -j 1
--samples 0`). Fix. A ring that holds the first input is run again 9%
above, where it slipped, with f_L of 4.3% and delta of +1.3% of f0.
