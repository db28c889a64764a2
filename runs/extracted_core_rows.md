# Prescaler rows on the extracted core

The prescaler first simulated the extracted ring core on commit 848b765
(one switch a bank unit, parallel devices merged, no wiring estimate at
the top level). The whole configuration ran once there:

    signoff run signoff/prescaler.toml

The table below sets each row's worst figure from that run beside the
last clean-clone run on the schematic core with its 46 fF wiring
estimate (runs/ci_table.md, commit 244fd60).

| Row | Schematic, 46 fF estimate | Extracted core, commit 848b765 |
|---|---|---|
| lock_typical | 1.14 deg | 2.17 deg |
| lock | 0.65 to 6.96 deg | range_error at ss_cold and 2.35 GHz (code 63 runs at 594 MHz), 11.9 deg at ss_hot_hicap and 2.55 GHz, 0.78 to 8.79 deg elsewhere |
| hold | 0.66 to 7.03 deg | unlocked at 2.48 GHz at tt and ff_cold, 15.4 and 17.6 deg at ss_hot_hicap, 0.92 to 3.95 deg at ss_hot and ss_cold |
| sensitivity | 0.67 to 4.83 deg | 1.08 to 8.19 deg |
| duty | 47.99 to 49.84% | 47.57 to 48.33% |
| supply_current | 2.72 mA | 2.68 mA |
| lock_mismatch | sample 9 unlocked | sample 9 unlocked (893 deg), 1.13 to 5.05 deg in the others |
| duty_mismatch | 47.38 to 49.31% | 46.04 to 49.49% |
| bank_step | 0.77 to 1.23% | 1.12 to 1.48% |
| bank_span | 1.47 to 1.79 | 1.43 to 1.72 |
| stability | 75.8 to 82.0 deg | "timestep too small" at ss_cold, 77.3 to 82.0 deg elsewhere |
| startup | 0.58 to 0.91 us | the ring's mean differential amplitude 96 mV at ff_cold and 88 mV at ss_hot_hicap, below the bench's 100 mV floor |
| residual, search_time | met | range_error at ss_cold and 2.35 GHz |
| replica_swing | 357 to 449 mV | 357 to 449 mV |

What changed, and why:

- The lock range has moved. At tt its centre lies 2.0% below the calibrated f0
  and it ends at 2.459 GHz, so 2.48 GHz is not held
  (runs/lock_range_extracted.md). Moving the core's coupling capacitance
  to ground moved the centre by only 0.2%.
- The bank's code 63 runs at 594 MHz at ss_cold, above fin/4 at
  2.35 GHz (587.5 MHz). The span is short at the cap-low corners
  (bank_span), so no fixed load puts both ends of the band inside the
  bank at ss_cold and ss_hot_hicap together.
- The ring swings 7 to 17% less on the extracted core at the crossed
  corners (runs/crossed_corners.md), and at ff_cold and ss_hot_hicap the start-up
  bench's check that the ring runs fails.
- bank_step rose with the bits' uneven plate wiring, which the next
  commit (8297de8) evened out.
- Sample 9 failed for the bias run's mismatch draws
  (doc/notes/bias_settle_mismatch_draws.md), and the stability deck for
  its tolerances (design review finding 33). Both are mended in commit
  26228a7.

The clean-clone run on commit 1964f4d (runs/ci_table.md,
runs/ci_values.csv) holds the current figures, with the bits evened out,
every mismatch sample's bias drawn as in its decks and the stability deck
mended. There bank_step and stability are met again, sample 9 locks, and
hold, lock, lock_mismatch (sample 3, 10.6 deg), start-up, residual and
search time stay missed.
