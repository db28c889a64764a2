# Transmission gates wired with gate and source swapped

The rewritten phase exchange passed no signal (15 mV at the tail gate for
400 mV per phase) and the operating point failed with a singular matrix
on an internal path.

Cause. The transmission-gate subcircuit listed the MOS pins as drain,
source, gate instead of drain, gate, source.

Fix. Pins in the kit's order (d g s b). The block bench now checks the
gate amplitude of every path.
