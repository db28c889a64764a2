# Flow saw false timing misses on the divided ring clock

With both Liberty corners loaded in one flow session, the stock flow
reported a setup miss of -0.43 ns on the Johnson loop and hold misses of
over 1 ns on the upper counter, which neither corner shows alone
(`flow/run_flow.sh`, then `signoff sim signoff/prescaler.toml flow
--corner tt`).

Cause. The divided clock was created on phase[1]'s own output, and with
several corners in one session a generated clock takes the slow corner's
latency up to its divider at the fast one too.

Fix. The divide-by-4 clock is created on the upper counter's clock pins
once the tree is built, and flow/post_cts.tcl drops hold checks on it for
the flow's own repair only. The bench times the routed design one corner
at a time with each Liberty alone, hold included: 0 violations, 0.195 ns
of setup slack at ss_n40C_1v60 and 0.116 ns of hold slack at
ff_n40C_1v95 (runs/ci_run.txt). A first flow took 12.7 CPU minutes;
leaving costly cells out of synthesis and pin access out of the detailed
router brought it to 5.8.
