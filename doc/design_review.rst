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
     - startup at the five corners; ripple_mv of the stability bench.
   * - 4
     - A binary two-bit ring counter misses 700 MHz at ss_n40C_1v60 by
       0.20 ns.
     - Serious
     - Two-bit Johnson counter with Q_N fed straight back, clock gating
       from the enable synchroniser, state decoded in the reference
       domain.
     - flow_setup_slack and flow_hold_slack, pending until the flow
       script is built.
   * - 5
     - Every transient re-simulated the bias start-up, about 265 CPU
       minutes a CI run.
     - Serious
     - Bias nodes start settled (one short run of replica_bias alone per
       bench run), the code sweep is one transient, only startup
       simulates power-up.
     - The CPU minutes of each bench in runs/ci_cpu_minutes.md.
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
     - cancel_db of the exchange bench. The run over mismatch samples
       is not made yet.
   * - 10
     - A ring just outside its lock range can drift under 10 degrees in
       32 cycles.
     - Moderate
     - The window is the specification's. The model will report each
       hold point's margin to the lock edge.
     - Not covered yet: the agreement bench and the model are pending.
   * - 11
     - A search made at -40 C can leave the ring outside its lock range
       at 105 C, because no budget holds the drift of f0 at a fixed code.
     - Serious
     - The lock bench calibrates at one temperature extreme and locks at
       the other.
     - lock_after_temperature_change at ss_hot and ss_cold.
   * - 12
     - The swing held by the replica follows 1/C_ref (306 to 534 mV
       over the capacitor corners), and no row measures it.
     - Moderate
     - None yet. C_ref stays built from units so that f0 tracks C_L. The
       held swing is 400 mV at tt, 517 and 535 mV at the cap-low corners
       and 320 mV at ff_cold (bias bench, signoff sim), and the larger
       swing at cap low is a suspect in the ss_cold bank failure.
     - The own row replica_swing (400 mV within 15%) at the five
       corners, pending.
   * - 13
     - Reset released before the bias settles can end a search on a
       wrong code with range_error low.
     - Serious
     - The port table requires rst_n low until supply, ref and the
       inputs have been present for at least 2 us.
     - The d_cosim run, pending.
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
     - Three units on each ring output are switched in during
       calibration and out in lock (lock trim). The offset still varies
       with the corner, and ff_cold and ss_cold do not lock yet.
     - hold and lock at the five corners.
