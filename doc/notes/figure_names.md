# Bench figures printed with the bench prefix were not read

The logic and block benches first printed figures as logic.failures = N.
signoff reported that no 'name = number' line was printed.

Cause. signoff adds the bench name itself, and a figure of a row can
only come from the bench named in that row (logic.unknown_outputs from
the bench logic).

Fix. Every bench prints bare names (failures = N), and the logic bench
runs both the search testbench and the reset testbench.
