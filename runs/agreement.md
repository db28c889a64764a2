# Agreement bench at tt, and the planted coupling fault

The agreement bench (prescaler/agreement.py) ran at tt on the extracted
core with

    signoff sim signoff/prescaler.toml agreement --corner tt -j 1 --samples 0

on the working tree of commit 47cda4b, and the planted fault
tests/faults/exchange_coupling_tenth.patch was run by

    signoff run signoff/prescaler.toml --only faults -v -j 4

on the tree of commit 1e8a4e9 with the configuration lines of 47cda4b,
whose agreement bench then differed from 47cda4b only in that it had no
second slip input (the ring slipped at the first at tt in both). That
run was stopped once the fault's own run had printed its figures,
because its clean reference also reruns every row of the lock bench.

The model is fitted from a run 5% above four times the calibrated f0
(2.566 GHz with code 21), from its 30th output cycle on
(doc/notes/lock_model_fit.md). The table below gives the figures that the
bench printed, from the model fitted on the transistors and from the
transistors themselves.

| Figure | Without the fault | With the fault |
|---|---|---|
| code, f0 | 21, 610.94 MHz | 20, 612.58 MHz |
| f_L at 400 mV (model) | 13.14 MHz | 11.47 MHz |
| f_L at 200 mV (model) | 13.39 MHz | 11.69 MHz |
| delta at 400 mV (model) | -8.20 MHz | +1.80 MHz |
| lock edges at 400 mV (model) | 2.358 to 2.464 GHz | 2.412 to 2.503 GHz |
| I_in / I_osc by eq. 4.10 (model) | 0.0093 | 0.0081 |
| locked phase at 2.45 GHz (transistors) | 55.4 deg | 16.9 deg |
| locked phase at 2.42 GHz (transistors) | 25.1 deg | -19.7 deg |
| shift at 2.42 GHz (transistors) | -30.3 deg | -36.6 deg |
| shift at 2.42 GHz (model) | -38.0 deg | -45.4 deg |
| phase_error_deg | 7.77 | 8.85 |
| margin at 2.42 GHz (model) | 82.9% of f_L | 18.3% |
| margin at 2.48 GHz (model) | -31.3% | 50.9% |
| margin at 2.45 GHz, 200 mV (model) | 24.0% | 85.9% |

model_agreement is met at tt (7.77 deg against 10). The fault is not
caught: with tail 1 at about a tenth of its drive the lock range narrows
by an eighth and its centre moves up by 10 MHz, and the model, fitted on
the faulty prescaler, follows both, so its error grows by only 1.1 deg.

With the kicked start the fault could not fail the row through any
model of the clean prescaler. The row compares shifts from 2.45 to 2.42
GHz, and the fault moved the transistors' shift by only 6.3 deg (-30.3
to -36.6 deg), against the row's 10 deg. A model that matched the clean prescaler exactly and did
not see the fault would meet the row on the faulty one with 6.3 deg. The
row would fail only for a model whose own error at tt lay between 3.7
and 10 deg on the side opposite the fault's move, and a model is not
made worse so that a fault gets caught. The fault's large effect is on
the locked phase at 2.45 GHz, which moves by 38.5 deg (55.4 to 16.9 deg)
as the lock-range centre moves up, and the shift cancels the centre. In
the transistors' own Adler reading, sin(theta) moves by 0.399 without
the fault and by 0.628 with it over the same 7.5 MHz at the output, so
the half-range falls from 18.8 to 11.9 MHz, while the phase at 2.45 GHz
moves from the curved part of the arcsine to its straight middle, which
takes back most of what the narrower range adds to the shift.

The model puts 2.48 GHz 31% of f_L outside its lock range, while the
transistors hold 2.48 GHz at tt with 2.98 deg of drift (runs/ci_table.md),
so the half-range fitted from the slipping ring is too narrow and the
printed margins are pessimistic at tt. The clean-clone run of commit
69ea395 (runs/ci_run.txt) printed the same figures as the first column.

Earlier forms of the bench, run with the same command on working trees
that were not committed, fitted from the third cycle on: with a constant
ring frequency the error was 4.3 deg (f_L 16.7 MHz, delta -3.2 MHz, rms
of 8.3 MHz per cycle), with the drift term 5.8 deg (14.4 MHz, -9.6 MHz,
5.3 MHz rms). The first 15 cycles of that run were still held by the
input, so those fits are not kept.

## Lock deck resumed from the sweep

Once the lock deck carried on from the sweep's last state
(runs/lock_record_ss_hot_hicap.md), the bench was run again at tt with

    signoff sim signoff/prescaler.toml agreement --corner tt -j 1 --samples 0

on the working tree of the commit that brought the resumed deck. It
printed the figures below. The planted fault's run follows at the end.

| Figure | Kicked start | Resumed start |
|---|---|---|
| code, f0 | 21, 610.94 MHz | 21, 610.94 MHz |
| f_L at 400 and 200 mV (model) | 13.14, 13.39 MHz | 13.04, 13.22 MHz |
| delta at 400 mV (model) | -8.20 MHz | -6.37 MHz |
| rms error of the fit per cycle | 1.0 MHz | 0.42 MHz |
| lock edges at 400 mV (model) | 2.358 to 2.464 GHz | 2.366 to 2.470 GHz |
| shift at 2.42 GHz (transistors) | -30.3 deg | -29.9 deg |
| shift at 2.42 GHz (model) | -38.0 deg | -35.6 deg |
| phase_error_deg | 7.77 | 5.69 |
| margin at 2.48 GHz (model) | -31.3% | -18.3% |

The slipping ring now slips from its first cycle. The locked phases
that the bench prints changed their origin (155.1 and 125.2 deg at 2.45
and 2.42 GHz), because the resumed ring keeps the phase that it ran with
in the sweep, while the shift between them moved by 0.4 deg.

The planted fault was then run on the resumed deck, on a copy of commit
83c36cd with tests/faults/exchange_coupling_tenth.patch applied, by the
same command. It printed the figures below, and the row fails.

| Figure | Without the fault | With the fault |
|---|---|---|
| code, f0 | 21, 610.94 MHz | 20, 612.58 MHz |
| f_L at 400 mV (model) | 13.04 MHz | 11.30 MHz |
| delta at 400 mV (model) | -6.37 MHz | +2.67 MHz |
| lock edges at 400 mV (model) | 2.366 to 2.470 GHz | 2.416 to 2.506 GHz |
| shift at 2.42 GHz (transistors) | -29.9 deg | -37.6 deg |
| shift at 2.42 GHz (model) | -35.6 deg | -51.1 deg |
| phase_error_deg | 5.69 | 13.48 |

The weaker tail narrows the lock range and moves its centre up by about
9 MHz, so the model fitted on the faulty prescaler puts 2.42 GHz only 9%
of f_L inside its lower edge, where the arcsine is steep, and its shift
runs 13.5 deg past the transistors'. The fault is caught through the
model's own edge, which the slip fit places too narrow (the transistors
hold 2.48 GHz at tt while the fit puts the upper edge at 2.470 GHz).
