# Lock rows with the resumed lock deck and a repaired amplifier

A clean-clone run of `.ci/run` was started at commit ae7d54f, which
held the lock deck resumed from the sweep (doc/notes/lock_deck_start_up.md)
and a repaired replica amplifier (design review row 42), since taken
out again.
It was stopped by hand after 38 of the lock bench's runs had started,
once hold had missed at ss_hot_hicap and 2.42 GHz, a row that the
pending list of that commit no longer held. The figures below are those
runs' own printouts (command.log of each run folder) on the extracted
core, at 400 mV unless the drive says 200 mV. Runs that had not
finished are left out.

| Corner | lock 2.35 / 2.45 / 2.55 GHz (deg) | hold 2.42 / 2.48 GHz (deg) | sensitivity, 200 mV (deg) | code at 2.45 GHz |
|---|---|---|---|---|
| tt | 0.99 / 1.28 / 1.13 | 0.90 / 4.19 | 1.14 | 22 |
| ss_hot | 0.89 / 1.10 / 1.05 | 0.96 / 0.90 | 0.83 | 24 |
| ss_cold | range_error / 1.38 / 1.35 | 1.35 / 1.82 | 1.49 | 62 |
| ff_cold | 0.61 / 0.64 / 0.85 | 1.27 / 0.99 | not finished | 24 |
| ss_hot_hicap | 2.43 / 2.71 / 2.64 | not locked / 2.73 | 2.41 | 11 |

At ss_hot_hicap and 2.42 GHz the ring with the 2.45 GHz code (11, 615.3
MHz on the sweep's fit) ran at an output ratio of 3.969, that is at
609.7 MHz against 605.0 MHz, below its lock range. Before the amplifier
repair the same corner found code 10 (612.1 MHz) and held 2.42 GHz with
2.01 deg (doc/notes/lock_deck_start_up.md). With the repair the replica
holds the swing at 351 mV instead of 360 mV, and f0 rises by about 1.5%
at a fixed code. The capacitive lock trim shifts f0 up by about 2.2% at
cap high and low codes when inj_en rises, so the lock range sits high
at this corner and its lower edge lies above -1.7% (design review row
49). The drift at every other point stays under 4.2 deg, and at
ss_hot_hicap under 2.8 deg, against 6.0 to 8.7 deg with the ring kicked
inside the lock run.

A second clean-clone run, of commit 6a930ce, which put hold back on the
pending list, ran with the same circuit. Its agreement bench at tt found
code 22 (610.69 MHz) and printed phase_error_deg = 12.203, against the
row's 10 deg: the slip fit gave f_L 12.30 MHz and delta -8.62 MHz, so
its upper lock edge lay at 2.4575 GHz, 0.3% above the 2.45 GHz point,
where the arcsine is steep, and the model's shift was -44.2 deg against
the transistors' -32.0 deg. The transistors hold 2.48 GHz at tt with 4.19
deg, so the fitted half-range is too narrow there, as runs/agreement.md
found before. The amplifier repair was therefore taken out of the
circuit again, until the lock model's fit no longer leans on the ring
slipping 5% above its range.

The same run gave two more misses with the repaired amplifier. Mismatch
sample 8 at tt stopped in its calibration sweep ("the swept frequency is
not monotonic in the code"), where commit 69ea395 had locked it with 1.23
deg, and start-up gave no value at two corners, ss_hot_hicap among them.
The other nine samples locked with 0.80 to 1.30 deg. These belong to the
repaired amplifier and were not looked into further.
