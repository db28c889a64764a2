# Bank switch attempts at ss_cold

At ss_cold the 64-code sweep of the bank is not monotonic. Codes reached by
opening one or more switches read up to 18% low (code 8 at 535 MHz against
647 MHz at code 9, code 16 at 476 MHz against 607 MHz at code 17), so the
bank bench stops with "frequency does not fall". The other corners were
monotonic in the same run. Each attempt below was run with
`signoff sim signoff/prescaler.toml bank --corner C --out build/sim_bN` on
a working copy of spice/ring_core.spice, schematic, 64 codes in one
transient at 14 ns a code.

| Attempt | Change to each bank bit | ss_cold | tt | ff_cold |
|---|---|---|---|---|
| 0 (kept) | NMOS switch to ground only | not monotonic (code 16 to 17) | step 1.18%, span 1.668 (before the 40 ns lead-in: code 0 read low in a later run) | not monotonic at code 0 to 1 before the 40 ns lead-in |
| 1 | pfet pull-up W 0.42 um, L 8 um from each bottom plate to vdd, on while the bit is low | not monotonic (code 10 to 11) | not monotonic (code 32 to 33) | not monotonic (code 32 to 33) |
| 2 | half-width charge-cancelling nfet on each bottom plate, driven by the inverted bit | not monotonic (code 16 to 17), odd codes faster than even | step 0.91%, span 1.483 (span missed) | step 1.24%, span 1.623 |

| 3 | no circuit change, codes swept in Gray order (one bit a step) | not monotonic (code 24 to 25) | step 1.73%, span 1.674 | step 2.49%, span 1.814 |

Attempt 1 failed because about 300 kOhm is comparable to the 90 kOhm
reactance of a bit-0 unit at 650 MHz, so an open unit still loads the
ring. Attempt 2 adds the dummies' own capacitance to every open unit,
which cuts the span below 1.6 at tt, and does not cure ss_cold. Attempt
3 shows that the figure depends on which switches open before each
14 ns step, so every step must settle longer than it does now. All three
were reverted. The cause and the next candidates are in
doc/notes/bank_switch_charge_at_ss_cold.md.
