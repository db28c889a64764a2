# Extracted core too costly to simulate

Magic writes every drawn finger, every bank switch and every MIM unit of
the ring core as a device of its own. With one switch a unit the
extracted core holds 486 transistors and 780 MIM units, where the
schematic holds about 80 transistors and 48 MIM instances with m set.
Every MIM instance of the kit is a subcircuit with two series resistors,
so each unit also adds two inner nodes.

The first 40 ns of the lock bench's code sweep at tt (the deck of
`signoff sim signoff/prescaler.toml lock --corner tt`, cut to 40 ns and
run alone under /usr/bin/time, on the core drawn with one switch a bit)
took 20.2 s with Magic's netlist against 12.6 to 13.6 s with the
schematic core and its 46 fF wiring estimate. Every lock run would have
cost about half as much again.

Cause. The sign-off extraction does not merge parallel devices, and the
drawn core is mostly parallel devices.

Fix. layout/merge_parallel.py writes the netlist that the prescaler and
the core bench simulate (`make extract`). Devices that agree in model,
nets and sizes become one device with m set to their count, with drain
and source put in one order first, and devices with every terminal on
one net are dropped. Capacitors between the same two nets are summed. A
merged device carries its count as mult (mf for a MIM) as well, because
the kit scales its mismatch by that count. signoff takes the merged file
through the extracted key of both configurations and checks that it
matches the schematic and holds Magic's capacitance.

On the same 40 ns deck the merged netlist took 13.4 s, and the ring ran
at 741.37 MHz with it against 741.36 MHz with Magic's netlist. The core
bench at tt gave the same span with both (1.5817). The core drawn with
one switch a unit merges from 1,692 elements to 557, with 83
transistors.
