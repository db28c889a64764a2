# Bank step and span

The bank bench sweeps all 64 codes in one transient with the inputs
quiet. Every code settles for two reference cycles before a 10 ns window,
and code 0 starts after a 500 ns lead-in. The sweep runs on a 25 ps step
with reltol 2e-3 (prescaler/decks.py). Each run below is
`signoff sim signoff/prescaler.toml bank --corner C --out /tmp/dm/RUN`,
on the schematic, with the ring stage and the bias as they stood in the
working tree at the time. That stage changed between the attempts, so the
attempts compare only within a row.

## 1. Final design

The bank has 34 fixed units and one minimum switch (0.42 um / 0.15 um)
per unit. The converter is the one in runs/converter_self_bias_attempts.md.
The table below gives the figures of the runs fin_C, made from one copy of
the working tree.

| Corner | Largest step | Span | f0 code 0 | f0 code 31 | f0 code 63 | CPU |
|---|---|---|---|---|---|---|
| tt | 1.019% | 1.650 | 778.4 MHz | 590.6 MHz | 471.7 MHz | 10 min 36 s |
| ss_hot | 0.884% | 1.517 | 781.0 MHz | 623.7 MHz | 514.8 MHz | 7 min 30 s |
| ss_cold | 0.869% | 1.534 | 959.4 MHz | 761.5 MHz | 625.6 MHz | 6 min 50 s |
| ss_hot_hicap | 1.130% | 1.729 | 684.5 MHz | 505.3 MHz | 395.8 MHz | 7 min 13 s |
| ff_cold | 1.264% | 1.794 | 793.3 MHz | 571.2 MHz | 442.2 MHz | 11 min 19 s |

Every sweep is monotonic. bank_step is met at every corner, with 2.8% to
spare at ff_cold. bank_span is missed at ss_hot by 0.083 and at ss_cold
by 0.066. Code 31, which replaces code 63 in the sampled sweep of the lock
and calibration benches, runs at 505 MHz or more, at least 15% above the
438 MHz edge of the fin/6 band. At ss_cold the bank does not reach down to
587.5 MHz (fin/4 at 2.35 GHz), so the calibration bench ends there in
range_error with this ring stage.

## 2. Attempts

Three fixed loads were tried on the ring as it stood at each time.

| Attempt | Variant | tt | ss_hot | ss_cold | ss_hot_hicap | ff_cold |
|---|---|---|---|---|---|---|
| 1 | 40 fixed units (runs/bank_fixed_40.patch), 10 ps step, converter with two fingers and 16 units | 1.053%, 1.630 | 0.860%, 1.505 | | | did not finish in 30 min |
| 2 | 30 fixed units (runs/bank_fixed_30.patch), 25 ps step | 1.153%, 1.706 | 0.921%, 1.554 | | | 1.407%, 1.870 |
| 3 | 34 fixed units, converter with three fingers and 20 units, 500 ns lead-in (final) | 1.019%, 1.650 | 0.884%, 1.517 | 0.869%, 1.534 | 1.130%, 1.729 | 1.264%, 1.794 |

Runs of the final bank with a shorter lead-in are not counted as
attempts. With 40 ns before code 0 the bench failed at ss_cold, because
the converter gave no clock edge in the first 60 ns there, and with
100 ns code 0 read 0.6% high at tt while the replica loop settled.

The limits cannot both be met with this ring stage. For an even bank the
largest step is (span - 1) / 63, so span at least 1.6 at one corner and a
step of at most 1.3% at another allow span minus one to differ by a factor
of 1.37 between them. It differs by 1.54 between ss_hot and ff_cold in
the final runs, and the fixed load moves both corners alike
(doc/notes/bank_step_span_corner_spread.md). With 32 fixed units ff_cold
would step about 1.30% and ss_hot would still span only about 1.53.

## 3. Open plate hold

Three holds for the open bottom plates were tried before the attempts
above, on a copy of the cells as they stood before the ring stage took
low-threshold loads (40 fixed units, 0.5 um unit switches, 40 ns
lead-in). A script outside the repository ran decks.sweep on a list of
codes, as runs/code_sequence.py now does, and the variant patches put the
same holds on the final bank. None is kept
(doc/notes/bank_plate_hold_disturbs_vbn.md). The sweep at ss_cold was 0,
14, 15, 16, 17, 30, 31, 32, 33, 62, 63.

| Variant | f0 code 0 | Result at ss_cold |
|---|---|---|
| bare switches | 714.3 MHz | monotonic |
| runs/bank_hold_vbn.patch | 667.2 MHz | code 15 above code 14 and code 31 above code 30, vbn stepped by 20 mV |
| runs/bank_hold_filtered.patch | 670.0 MHz | code 32 read from 499 to 544 MHz with the order of codes |
| runs/bank_hold_diode.patch | 681.9 MHz | monotonic, span over these codes 1.547 against 1.625 bare |

The same copy gave, for the whole sweep with bare switches, the figures
below. Unit switches removed most of the extra step at the carries, and
the rest is the open plates' history (doc/notes/bank_open_plate_history.md).

| Switches | ss_hot | ff_cold |
|---|---|---|
| one switch per bit, 0.5 um to 16 um | 1.280% (at 31 to 32), 1.587 | 1.395%, 1.822 |
| one 0.42 um switch per unit | 1.116% (at 31 to 32), 1.602 | 1.389%, 1.832 |
