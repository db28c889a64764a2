# Open bank plates remember how they were opened

An open unit's bottom plate floats, so its level depends on when and how
its switch opened. Plates open since power-up sit where the ring outputs
left them as they fell to their working level (0.2 V below ground at
ss_cold, swinging from -0.32 to -0.07 V, and -0.22 to -0.07 V at
ff_cold), while a plate opened later starts from ground less the switch's
channel charge. With the inputs quiet at ss_cold, code 32 read 0.33%
lower after its low bits had been closed and opened again than when they
had been open since the start, and at ss_hot the step from code 31 to 32
is about 0.4% of f0 larger than its neighbours. The sweep stays monotonic,
and on the plates' negative peaks the switch stays more than 0.5 V below
its threshold (0.88 V at ss_cold and 0.79 V at ff_cold for the 0.42 um
switch).

Cause. Nothing sets the DC level of an open plate. The switch's drain
junction and its channel, which would restore it, are far below
conduction at -40 C.

Status. Open. The three holds tried so far cost span or disturbed vbn
(bank_plate_hold_disturbs_vbn.md). Two candidates remain: switch sources
on a shared, decoupled rail near 0.3 V (the p and n banks' currents
cancel in it, and the larger reverse bias lowers the open-state
capacitance), and a follower that shares the switch's drain diffusion so
that it adds only its overlap.
