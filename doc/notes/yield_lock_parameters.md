# Yield bench's lock parameters from a stand-in exchange

The yield bench first took f_L and delta from the ring core with its
bias, converter and phase exchange, the exchange's buffer inputs driven
by 50 Ohm pulse sources with 100 ps edges at fin in lock order (run at
tt with `signoff sim signoff/prescaler.toml yield --corner tt -j 1
--samples 0`). The fit gave delta of +2.4 MHz from the ring's settled
bias and +17 MHz with a drift term, against -3 to -10 MHz from the whole
prescaler in the agreement bench, and the run cost about 0.7 CPU s a
nanosecond, more than the whole prescaler.

Cause. The pulse sources are not the limiter's output, whose edges set
how much lock order moves the ring, and the ring's frequency rose by 6%
along the run while the bias recovered from a bias run without the ring.
The pulses' breakpoints at every input edge held the step short.

Fix. The slip run is the whole prescaler (decks.lock) at the code that
the ring core's own sweep puts nearest 2.45 GHz, started from the bias of
that running core. The draws keep the core's bank fit, so delta also
holds the small difference between the core beside its neighbours and
the whole prescaler.
