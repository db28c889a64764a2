# Recorded runs

Each record below names the command that made it. The sign-off output
files were written by signoff and copied here unchanged.

| File | Made by |
|---|---|
| ci_run.txt | `bash .ci/run` on a clean clone with an empty HOME, the part that `signoff run` printed for each configuration |
| ci_table.md, ci_values.csv | the same run, table.md and values.csv of build/signoff/prescaler/spec and build/signoff/ring_core/spec |
| ci_cpu_minutes.md, bench_minutes.py | a whole run of both configurations under `/usr/bin/time`, and runs/bench_minutes.py on its run folders; the CPU attempts runs/cpu_short_sweep.patch and runs/cpu_looser_tolerances.patch |
| f0_drive_removed.md | `signoff sim signoff/prescaler.toml drive --corner tt`, on an earlier design |
| bank_switch_attempts.md | `signoff sim signoff/prescaler.toml bank --corner C` on variant bank netlists, earlier design |
| bank_step_span_attempts.md, bank_fixed_30.patch, bank_fixed_40.patch, bank_hold_*.patch | `signoff sim signoff/prescaler.toml bank --corner C` and runs/code_sequence.py on the variants |
| bank_settle_doubled.md, bank_settle_doubled.patch | the bank bench with four reference cycles of settling |
| converter_self_bias_attempts.md | the stability and converter benches on the converter variants |
| residual_ss_cold.md | `signoff sim signoff/prescaler.toml calibration --corner ss_cold` |
| injection_drive_corners.md | the exchange, buffer and stability benches before and after the limited injection path |
| lock_corner_attempts.md | the lock bench's own decks on variant netlists, earlier design |
| lock_range_by_corner.md, lock_drive_14_shunt.patch, lock_trim_1_unit.patch | `signoff sim signoff/prescaler.toml lock_range --corner C`, on the committed cells and on the two patches |
| crossed_corners.md | `signoff sim runs/crossed/crossed.toml BENCH --corner C` |
| calibration_pull_mismatch.md | `signoff sim signoff/prescaler.toml pull --corner tt --samples 10` |
| lock_range_extracted.md, ground_coupling.py | `signoff sim signoff/prescaler.toml lock_range --corner tt,ss_hot_hicap` on the extracted core, and at tt again with its coupling moved to ground by runs/ground_coupling.py |
| extracted_core_rows.md | `signoff run signoff/prescaler.toml` on the first two commits that simulate the extracted core |
| stage_current_attempts.md, stage_variant.py, stage_x2.patch, stage_x3.patch, stage_x2r.patch, stage_x2rc.patch | runs/stage_variant.py on the extracted core of commit 9fc3b5e with a schematic patch, then `signoff sim` of the core, startup and lock_range benches |
| load_length_temperature.md, stage_load_0.5.patch, stage_load_0.7.patch, stage_load_1.0.patch | runs/stage_variant.py --load-length on commit 3bbef72 with a schematic patch, then `signoff sim signoff/ring_core.toml core --at temp=-40,105` |
| agreement.md | `signoff sim signoff/prescaler.toml agreement --corner tt -j 1 --samples 0`, and the planted coupling fault's own run of `signoff run signoff/prescaler.toml --only faults` |
| cosim.md | `/usr/bin/time -v make cosim` on commit cac191d, and the short run `signoff sim signoff/prescaler.toml cosim --corner tt --out build/cosim_proof --at release=2e-7 --at stop=1.2e-6` |
| lock_record_ss_hot_hicap.md | `signoff sim signoff/prescaler.toml lock_record --corner ss_hot_hicap -j 1 --samples 0` and prescaler/plot_lock_phase.py on its run folder |
| hold_resumed_deck.md | the run folders of two clean-clone runs of `.ci/run`, stopped by hand, with the lock deck resumed from the sweep and an amplifier repair since taken out |
