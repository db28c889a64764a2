# Recorded runs

Each record below names the command that made it. The sign-off output
files were written by signoff and copied here unchanged.

| File | Made by |
|---|---|
| ci_run.txt | `bash .ci/run` on a clean clone with an empty HOME, the part that `signoff run signoff/prescaler.toml` printed |
| ci_table.md, ci_values.csv | the same run, build/signoff/prescaler/spec/table.md and values.csv |
| ci_cpu_minutes.md | the same run, the run folders' write times |
| f0_drive_removed.md | `signoff sim signoff/prescaler.toml drive --corner tt` |
| bank_switch_attempts.md | `signoff sim signoff/prescaler.toml bank --corner C` on variant bank netlists |
| lock_corner_attempts.md | the lock bench's own decks on variant netlists, from a script outside the repository |
