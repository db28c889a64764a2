# Lock at the corners: attempts

The lock bench locks at tt at 2.35, 2.42, 2.45, 2.48 and 2.55 GHz and
with 200 mV per phase. At ff_cold with 400 mV per phase, and at ss_cold,
it does not yet. Each attempt below ran the bench's own decks
(prescaler.decks.sweep, fit and nearest code, then prescaler.decks.lock)
from a script outside the repository on variant netlists that were not
committed, one run per corner and input, schematic. Figures are the drift
in degrees over output edges 65 to 97 (limit 10), with the output ratio
where the ring did not lock.

| Attempt | Variant | tt | ss_hot | ss_cold | ss_hot_hicap | ff_cold |
|---|---|---|---|---|---|---|
| 1 (kept) | linear buffers, 16 fF coupling, 3-unit lock trim | 3.5 to 4.1 (2.42 to 2.48 GHz), 6.8 at 200 mV | 2.7, 6.2 at 200 mV | 2.5 at 2.42 GHz, 32 and 96 at 2.45 and 2.48 GHz, 125 at 200 mV | 1.9 to 2.7, 921 at 200 mV | ratio 4.36 to 4.48 at 400 mV, 3.1 at 200 mV |
| 2 | two-inverter limiter after each buffer, 10.6 fF coupling, 5-unit trim | 5.0 to 5.5 | 808 at 2.42 GHz (ratio 3.93), 12.2 and 7.8 | 5.4 at 2.42 GHz, 50 and 100 | ratio 3.69 to 3.79 | ratio 4.31 to 4.45 |
| 3 | limiter, 8 fF coupling, 3-unit trim | 5.6 to 5.8 | 648 at 2.42 GHz, 9.0 and 7.0 | 63 to 106 | 1495, 783 and 7.4 | 1.2 at 2.42 GHz, ratios 4.16 and 4.27 |

The limiter holds the tail drive nearly independent of the input
amplitude, but the offset between the calibrated frequency and the centre
of the lock range still moves with the corner, from about +2% (ss_hot) to
about -4% (ff_cold). Attempt 1 is kept. The cause is in
doc/notes/tail_drive_moves_f0.md.
