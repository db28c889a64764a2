.. ----------------------------------------------------------------------
.. design_review.rst  Findings of the plan review and their cover
.. ----------------------------------------------------------------------

Design review
=============

1. Findings of the plan review
------------------------------

The plan was reviewed before any circuit was designed. The table below
keeps each finding with its failing case, its severity, the fix and the
test or run that covers it. Rows 11 to 13 came from a second reading of
the plan and were checked here by simulation where a part exists. Rows
14 and 15 were found while the first circuits were simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Bank units on a plate-built fixed load: the step at code 0 moves
       by 1.15 and 0.86 over the capacitor corners, so bank_span fails at
       cap low or bank_step at cap high.
     - Serious
     - The fixed load, the bank and C_ref are all 1 x 1 um cap_mim_m3_1
       units, so only the MOS share of C_L moves the step.
     - bank_step and bank_span at the five corners (bench bank).
   * - 2
     - Enabling injection raised the mean tail current and moved f0
       away from the calibrated value.
     - Serious
     - The tails carry the same drive in calibration and in lock. The
       plan's B and C exchange was replaced (row 14), and the lock trim
       corrects what lock order still moves (row 15).
     - lock_typical, lock, hold and sensitivity (bench lock); the
       recorded run runs/f0_drive_removed.md.
   * - 3
     - A switched reference with 2 mV of ripple alone needs about 9 us to
       settle.
     - Serious
     - A 2 pF switched node and an RC low-pass near 2 MHz, with a clamp
       while ref is absent.
     - startup at the five corners; ripple_mv of the bias bench.
   * - 4
     - A binary two-bit ring counter misses 700 MHz at ss_n40C_1v60 by
       0.20 ns.
     - Serious
     - Two-bit Johnson counter with Q_N fed straight back, clock gating
       from the enable synchroniser, state decoded in the reference
       domain.
     - flow_violations, flow_setup_slack and flow_hold_slack (bench
       flow, the logic through the stock sky130hd flow at ss_n40C_1v60
       and ff_n40C_1v95 with a 5% derate).
   * - 5
     - Every transient re-simulated the bias start-up, about 265 CPU
       minutes a CI run.
     - Serious
     - Bias nodes start settled (one short run of replica_bias alone per
       bench run), the code sweep is one transient, only startup
       simulates power-up.
     - The CPU minutes of each bench in runs/ci_cpu_minutes.md. Each
       bench added to CI is timed at one corner first, and the stability
       deck's ripple transient, which the bias bench also measures, was
       taken out to pay for the model and flow benches (row 37).
   * - 6
     - The corner set missed the slowest ring and the worst headroom.
     - Serious
     - Five corners: tt, ss_hot, ss_cold, ss_hot_hicap and ff_cold.
     - Every row at the five corners.
   * - 7
     - Code 0 is never counted, so a reachable target at code 0 cannot
       be told from one beyond the bank.
     - Moderate
     - Code 0 is reserved. An all-rejected search ends at code 0 with
       range_error.
     - Out-of-range cases of the logic bench; residual at the five
       corners.
   * - 8
     - On a 5 MHz input grid the target rounding adds 0.125%, so a 1.3%
       local step gives 1.005% of residual.
     - Moderate
     - The local step at the codes in use stays at or below 1.1%.
     - residual over the 5 MHz grid at the five corners.
   * - 9
     - Fin/4 injection left in calibration pulls codes near the target
       onto fin/4.
     - Moderate
     - Calibration drives every tail from buffer A, which cancels fin/4
       by symmetry. The exchange bench measures the cancellation (about
       -52 dB at tt).
     - cancel_db of the exchange bench, and the pull bench over the ten
       mismatch samples at tt, where no code was pulled onto fin/4
       (runs/calibration_pull_mismatch.md).
   * - 10
     - A ring just outside its lock range can drift under 10 degrees in
       32 cycles.
     - Moderate
     - The window is the specification's. The lock model
       (prescaler/model.py) prints the margin to the lock edge of each
       hold point and of the 200 mV point.
     - margin_hold_2420_pct, margin_hold_2480_pct and
       margin_sensitivity_pct of the agreement bench at tt, printed for
       information beside model_agreement.
   * - 11
     - A search made at -40 C can leave the ring outside its lock range
       at 105 C, because no budget holds the drift of f0 at a fixed code.
     - Serious
     - The lock bench calibrates at one temperature extreme and locks at
       the other.
     - lock_after_temperature_change at ss_hot and ss_cold, missed at
       both, because f0 moves by 23% over the range (row 29).
   * - 12
     - The swing held by the replica followed 1/C_ref of MIM units (320
       to 535 mV over the capacitor corners).
     - Serious
     - C_ref is one 11.63 um plate, and the replica is half a ring stage
       side built from the ring's own fingers. The held swing is 357 to
       449 mV over the five corners (bias bench, schematic).
     - The own row replica_swing (400 mV within 15%) at the five
       corners.
   * - 13
     - Reset released before the bias settles can end a search on a
       wrong code with range_error low.
     - Serious
     - The port table requires rst_n low until supply, ref and the
       inputs have been present for at least 2 us.
     - The d_cosim run (make cosim, runs/cosim.md).
   * - 14
     - Calibration in input order (A, B, C to tails 1, 2, 3) lines up the
       fin/2 pull. At 2.45 GHz the ring ran at 1225 MHz on every code
       from 0 to 32.
     - Serious
     - In calibration buffer A drives all three tails, which cancels
       fin/4 and fin/2. Every buffer drives three equal paths in both
       modes.
     - cancel_fin2_db of the exchange bench; the bank and lock benches.
   * - 15
     - Lock order pulls the ring below the frequency that the search
       measured, so the lock range was centred 3.5% below the calibrated
       frequency at tt.
     - Serious
     - Units on each ring output are switched in during calibration
       and out in lock (lock trim), two of them since the drive was
       raised to about 100 mV. The offset still varies with the corner
       (row 16).
     - hold and lock at the five corners.

2. Findings of the review of the first landed circuit
------------------------------------------------------

The first landed circuit was read as netlists and waveforms and run at
tt and at the corners, and the changed plan was read once more. The
table below keeps those findings. Rows 16 to 23 were found by running
the circuit, rows 24 to 27 by reading the plan, and rows 28 to 30 by
running the drawn core, the temperature rows and the pull run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - The lock-range centre moves with the corner and with mismatch:
       ff_cold ran at a ratio of 4.4 at 2.35 GHz, ss_cold missed by 137
       degrees, 8 of 10 mismatch samples missed at tt.
     - Serious
     - The drive at the injection gate is held within 16% over the
       corners, injection enters through its own device beside a DC
       tail, and a cross-coupled pair makes the stage steer its tail.
       Lock order still moves the ring's own frequency by an amount that
       depends on the corner and grows with the drive, and no
       calibration order can reproduce it
       (doc/notes/lock_order_shifts_the_ring.md). A 2-unit lock trim
       takes out the mean. Lock, hold and sensitivity now hold at the
       five corners (0.65 to 7.03 degrees) and 9 of 10 mismatch samples
       lock, sample 9 does not (runs/ci_table.md, schematic). Not
       closed.
     - lock, hold, sensitivity and lock_mismatch; the lock-range table
       runs/lock_range_by_corner.md.
   * - 17
     - The exchange's transmission gates passed the buffers' mid-rail
       output, so the tail drive fell to 30 mV at ss_cold and
       sensitivity missed by 3690 degrees.
     - Serious
     - Limited buffers and a NAND exchange whose enable devices sit on
       the rails: 89 to 124 mV at the injection gate over the five
       corners, the same at 200 and 400 mV.
     - The exchange bench at the five corners
       (runs/injection_drive_corners.md); sensitivity.
   * - 18
     - C_ref built from 1 um units followed the MIM edge term, so the
       held swing ran from 320 to 535 mV.
     - Serious
     - C_ref is one plate. The replica is built from the ring's own
       fingers, which also showed that the first replica held about
       520 mV across the ring (doc/notes/replica_tail_fingers.md).
     - replica_swing at the five corners.
   * - 19
     - Open bank units conducted at ss_cold and the sweep was not
       monotonic.
     - Serious
     - The cause was the converter's ringing self-bias, not the bank
       (doc/notes/converter_ringing_corrupts_code_sweep.md). Every code
       now settles two reference cycles, and each unit has its own
       switch. Three open-plate holds were tried and none is kept.
     - bank_step and bank_span at the five corners
       (runs/bank_step_span_attempts.md).
   * - 20
     - The converter's self-bias loop had 24.7 degrees of margin at
       ss_cold, and the stability deck stopped at ss_hot_hicap.
     - Serious
     - No keepers. Each input inverter is biased through a T network
       whose hold capacitor is the loop's dominant pole, and the
       couplings are 20 units. The deck hangs the converter on a real
       ring_core.
     - stability at the five corners (75.8 degrees or more on the
       converter, runs/converter_self_bias_attempts.md).
   * - 21
     - The input buffer's pfet current came from the supply over a
       poly resistor, about 3:1 from ss_cold to ff_cold.
     - Moderate
     - One tail unit on vbn and a 1:5 mirror, 44 to 49 uA over the
       corners.
     - The buffer and exchange benches at the five corners.
   * - 22
     - vbn had tens of femtofarads to ground under eleven tail-gate
       resistors and the reference sink.
     - Moderate
     - A 30 um MIM plate on vbn, and the sink's gate filtered near
       20 MHz.
     - The exchange and stability benches.
   * - 23
     - The lock transient started before the bias settled, and the
       locked phase crept about 7 degrees over 100 output cycles.
     - Moderate
     - Every transient starts from all nodes of replica_bias, taken at
       the start of a reference cycle: from a run of the bias alone for
       the code sweeps, and from the end of the run's own sweep, with the
       ring running, for the lock. Four averaged nodes had left a
       sawtooth offset that faded over about 400 ns. The drift at tt and
       2.45 GHz fell from 4.1 to 1.2 degrees (`signoff sim
       signoff/prescaler.toml lock --corner tt`, schematic, before and
       after the change).
     - lock_typical; doc/plots/lock_phase_tt.png.
   * - 24
     - A three-stage ring swings only about 0.6 of I_tail x R_L.
     - Serious
     - With the drop truly held at 400 mV the stage gain fell to about
       3, so each stage carries a cross-coupled pair on an eighth of
       its tail (doc/notes/ring_gain_at_held_400_mv.md).
     - The ring bench at the five corners.
   * - 25
     - Linear loads and the vbp range exclude each other at ss, 1.62 V.
     - Serious
     - Low-threshold loads keep about 0.2 V more overdrive cold. vbp
       runs from 0.24 V (ss_hot_hicap) to 0.89 V (ff_cold).
     - replica_swing and the lock rows at ss_cold and ss_hot.
   * - 26
     - Calibration order adds at fin/6, near code 63 at the slow
       corners.
     - Serious
     - Step and span are measured with the inputs quiet, and code 31
       replaces code 63 in the sampled sweep. A driven sweep with a
       code within 3% of fin/6 fails.
     - The bank bench; the lock and calibration sweeps.
   * - 27
     - With the plate reference the free-running spread is about -9%
       to +7%, and ff with cap low is in no locked corner.
     - Moderate
     - The block benches ran once at six crossed corners, ff with cap
       low among them (runs/crossed_corners.md). The ring at ss and
       -40 C runs far faster than the plan's spread.
     - runs/crossed_corners.md.
   * - 28
     - The drawn core carries about 50 fF of wiring a output, so it ran
       17% slower than the schematic at code 0 and spanned 1.40 to 1.63.
       Its small bits are light, because their plate wiring a unit is up
       to 3.5 times that of bit 5, and its steps reach 2.0 to 2.5%.
     - Serious
     - The fixed load is 22 units, and every unit now has a switch of
       its own under its plate, so the plate wiring a unit is 0.47 to
       0.67 fF for every bit and the extracted steps are 1.1 to 1.5%
       (doc/notes/drawn_core_wiring.md). Every prescaler row simulates
       the extracted core. The span still misses at the slow corners
       and bit 0 is still about 8% light. Not closed.
     - core_bank_span in signoff/ring_core.toml; bank_step and
       bank_span.
   * - 29
     - At ss the ring runs 23% faster at -40 C than at 105 C with the
       swing held, so a code found at one extreme does not lock at the
       other.
     - Serious
     - None yet (doc/notes/ring_f0_moves_with_temperature.md).
     - lock_after_temperature_change.
   * - 30
     - The code sweep behind the search is taken while vbp still
       recovers from the ring's start, so a code counted alone can run
       up to 5.7% from where the fit puts it (mismatch sample 9, which
       does not lock).
     - Serious
     - The cause was the bias run, which drew another mismatch sample
       of the bias devices than the prescaler decks (finding 32). At a
       nominal corner the 100 ns lead-in covers the ring's start
       (doc/notes/sweep_inside_bias_transient.md). Finding 9's pull was
       not seen in any sample.
     - lock_mismatch; runs/calibration_pull_mismatch.md.
   * - 31
     - Magic writes every finger, switch and MIM unit of the drawn core
       as a device, so the extracted core held 486 transistors and 780
       MIM units, each with two inner nodes, and a lock run would have
       cost about half as much again.
     - Moderate
     - layout/merge_parallel.py merges exact parallel devices into one
       with m and the kit's mismatch count set, and both configurations
       simulate that netlist through their extracted key
       (doc/notes/extracted_core_device_count.md).
     - tests/test_merge_parallel.py; the pex check of both
       configurations.
   * - 32
     - A mismatch sample's bias run held other values of the bias
       devices than the prescaler decks, because ngspice draws them in
       an order set by the whole netlist. Sample 9 was swept while vref
       moved by 120 mV and did not lock.
     - Serious
     - A mismatch sample's bias runs inside the prescaler's own top
       level with every other block unpowered, so the draws agree
       (doc/notes/bias_settle_mismatch_draws.md). Sample 9 locks at
       4.27 deg when run by hand.
     - lock_mismatch; tests/test_decks.py for the top level.
   * - 33
     - On the extracted core the stability deck stopped at ss_cold with
       "timestep too small" at 6.2 ns.
     - Minor
     - The tolerances of the other transient decks mended ss_cold but
       stopped ss_hot and ss_hot_hicap the same way. A 1 TOhm shunt on
       every node (rshunt) mends all five, for nets of the extracted
       core that only capacitors reach. The margins are 75.8 to 82.0
       deg as before (`signoff sim signoff/prescaler.toml stability`).
     - stability.
   * - 34
     - On the extracted core the lock range at tt is centred 2.0% below
       the calibrated f0 and ends at 2.459 GHz, the range at
       ss_hot_hicap is 1.27% wide, code 63 runs above fin/4 at 2.35 GHz
       at ss_cold, and the ring swings 7 to 17% less, so hold, lock,
       residual, search time and start-up miss where they were met on
       the schematic with its wiring estimate.
     - Serious
     - Moving the core's coupling to ground moved the centre by only
       0.2%, and a larger lock trim would lose 2.42 GHz at ss_hot_hicap
       (runs/lock_range_extracted.md). The cross-coupled pair now
       carries a fifth of the stage current (finding 35). Hold misses
       only at ss_hot_hicap (10.15 deg at 2.48 GHz), start-up only there
       (98.4 mV), and code 63 at ss_cold stays above fin/4 at 2.35 GHz
       (bank_span).
     - hold, lock, residual, search_time, startup.
   * - 35
     - With the cross-coupled pair on a ninth of the stage current the
       extracted ring swung 88 mV at ss_hot_hicap and held lock over
       only 1.27% each side there.
     - Serious
     - The pair carries a fifth, with 8.5 um tail and injection devices
       to keep the ring's speed and 3.5 um load fingers so that the
       replica loop stays in range at ss_hot_hicap
       (doc/notes/cross_pair_share.md,
       doc/notes/replica_headroom_ss_hot_hicap.md).
     - runs/stage_current_attempts.md; hold, lock, startup,
       lock_mismatch.
   * - 36
     - With the larger pair the stability deck's ripple transient
       stopped in its first picoseconds at some corners, and its
       stand-ins for the ring's loads and tails had the earlier sizes.
     - Minor
     - The deck loads vbp and vbn with ring_core itself. The ripple
       transient first ran with gmin at 1e-10 and a 10 ps step, and was
       then taken out (row 37, doc/notes/stability_deck_extracted_core.md).
     - stability.
   * - 37
     - A whole CI run took 51 minutes and 353 CPU minutes on one machine
       and about 100 minutes and 690 CPU minutes on another, against
       CI's stop at 120 minutes, before the model, flow and agreement
       benches were added. The stability deck spent about 9 minutes a
       corner on a ripple transient.
     - Serious
     - The ripple leaves the stability deck, whose operating point and
       AC runs take about 10 s a corner with margins within 0.003 deg of
       before. The bias bench keeps the ripple. The new benches are timed
       at one corner before they join CI.
     - runs/ci_cpu_minutes.md from the clean-clone run; cpu_budget in
       signoff/pending while a run takes more than the specification's
       aim.
   * - 38
     - The lock model could not be fitted from the pull-in of a locked
       run, which lasts two or three output cycles, while the bias's
       recovery from the ring's start moves the phase for 40 more.
     - Moderate
     - The model is fitted from a slipping run 5% above the ring's own
       frequency, from its 30th cycle on, with a drift of the ring's
       frequency along the run (doc/notes/lock_model_fit.md).
     - model_agreement at tt; tests/test_model.py on synthetic Adler
       data.

3. Findings of the review of the drawn and cornered circuit
-----------------------------------------------------------

The drawn core and its corner runs were reviewed once more, with the
plan as it then stood. Rows 39 to 49 keep those findings. Rows 39, 40,
44, 46 and 48 concern the band and the bank, whose repairs follow the
ring's final current, and their runs are still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - The band is not covered at every legal operating point. Code 63
       runs at 601 MHz at ss_cold, above the 588 MHz that 2.35 GHz
       needs, and the crossed pair (f0(1) at ff, 1.62 V, 105 C, cap low
       and f0(63) at ss, 1.98 V, -40 C, cap low) spans 1.044 against
       the 1.087 that coverage needs.
     - Serious
     - Not yet repaired. f0 is to be centred about 3% lower on the
       locked corners, and about 4% more span found for the crossed
       pair from the cap-low span or the temperature drift (row 48).
     - lock, residual and search_time at the five corners; a coverage
       table under runs/, still to come.
   * - 40
     - Step and span need a bank that dominates its node. With 1 um
       units, 199 fF of switched and 58 fF of fixed capacitance, span
       - 1 moves by 1.67 between the capacitor corners (1.68 measured),
       against the 1.26 that bank_step and bank_span both allow.
     - Serious
     - Not yet repaired. The fixed share M/N must reach 2.8 with 1 um
       units, 0.88 with 1.5 um or 0.52 with 2 um, at two to three and
       a half times the ring's current.
     - bank_step, bank_span and core_bank_span; a breakdown of an
       output's capacitance at code 0, still to come.
   * - 41
     - The lock deck started the ring from a kick 15 ns before inj_en,
       so vbp moved by 18 mV inside the drift window, and at
       ss_hot_hicap, where the lock half-range is about 2%, the drift
       was 6.0 to 8.7 deg and hold missed at 2.48 GHz (10.15 deg).
     - Serious
     - The lock and swept-input decks carry on from every node of the
       sweep's last state, apply the found code at a reference edge and
       raise inj_en two reference cycles later. At ss_hot_hicap and
       2.45 GHz the drift fell to 1.48 deg, and hold there gave 2.01
       and 2.51 deg at 2.42 and 2.48 GHz (doc/notes/lock_deck_start_up.md).
       The wider lock range is row 49's.
     - lock, hold, sensitivity and startup at ss_hot_hicap;
       runs/lock_record_ss_hot_hicap.md.
   * - 42
     - The OTA's output sink (2.1/2 at 10.5 uA) needs about 0.32 V at
       ss and 105 C, while vbp settles at 0.25 V at ss_hot_hicap, so the
       replica held 360 mV against a 346 mV reference.
     - Moderate
     - Not yet in the circuit. A repair was designed and run at the
       five corners: the output mirror at W/L 8 and L 0.75 um, which
       keeps the sink at least 107 mV out of triode, and low-threshold
       input mirrors, which the cold corners at 1.62 V also need. It
       raises f0 at ss_hot_hicap by about 1.5%, and with it the lock
       model's error at tt reached 12.2 deg against 10, because the
       slip fit puts the upper lock edge only 0.3% above 2.45 GHz
       (runs/hold_resumed_deck.md). It is held back until the model's
       fit is mended.
     - replica_swing and stability at the five corners;
       runs/replica_amplifier_repair.md; the sf, 1.62 V, -40 C crossed
       corner.
   * - 43
     - The bias bench loaded vbp with six standard 3/0.15 pfets where
       the ring has twelve low-threshold 3.5/0.35 fingers, and the ring
       bench's tail gates sat on an ideal 1.2 kOhm.
     - Moderate
     - Not yet in the benches. The bias bench with ring_core and the
       exchange on vbp and vbn, and the ring bench with the exchange's
       own coupling cells, were run with the amplifier repair of row 42
       and are held back with it.
     - replica_swing, stability and the crossed corners.
   * - 44
     - The core bench read code 0 at 31 to 37 ns, inside the 100 ns
       that the replica loop takes to recover from the ring's start.
     - Moderate
     - Not yet repaired. The core bench takes the prescaler's sweep
       lead-in.
     - core_bank_span.
   * - 45
     - The swing reference's sink-gate filter, labelled about 20 MHz,
       was about 21 kOhm with 76 fF, near 100 MHz, so it did not reject
       the reference's kicks.
     - Moderate
     - Not yet in the circuit. 81 kOhm of res_high_po with a 400 fF
       plate (4.9 MHz at tt) was run with the amplifier repair of row 42
       and is held back with it.
     - The bias bench's ripple.
   * - 46
     - The calibration model's fit is never checked, so a fit that
       misses one code by several percent would still give a met
       residual.
     - Moderate
     - Not yet repaired. The calibration bench is to print the largest
       fit error on the sweep's own codes, judged in an own row.
     - That row at the five corners, still to come.
   * - 47
     - CI nears its stop (row 37).
     - Serious
     - As row 37.
     - runs/ci_cpu_minutes.md; cpu_budget in signoff/pending.
   * - 48
     - f0 at one code drifts 22% from -40 to 105 C, so with a lock edge
       of 2% the divider loses lock after about 13 C without a new
       search (row 29).
     - Serious
     - Not yet repaired. The drift is to be decomposed in a recorded
       run and the stage mended where the cause allows.
     - lock_after_temperature_change; the decomposition run, still to
       come.
   * - 49
     - The capacitive lock trim shifts f0 by 2 dC / C_L(code), 0.9% at
       cap low and code 63 and 2.2% at cap high and code 1, while the
       shift it corrects follows the drive. tt sits centred 1.8% low.
     - Serious
     - Not yet repaired. The trim is to move a fixed fraction of the
       stage current between calibration and lock, and the ring to
       spend the supply's room on lock range.
     - hold at the five corners; the lock-range table at tt and
       ss_hot_hicap.
