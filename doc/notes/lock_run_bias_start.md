# Lock runs started from a bias sawtooth

The locked phase at tt and 2.45 GHz crept by about 4 degrees across the
drift window (edges 65 to 97), where the ring should sit still, and the
bank bench needed a 500 ns lead-in before its first code.

Cause. Every whole-prescaler transient started from four bias nodes set
to their mean values over ten reference cycles of a replica_bias run.
The switched reference is a sampled loop, and mean values leave its
capacitors away from the state that they hold at any one phase of ref.
That offset faded over about 400 ns and moved vbp, and with it the
ring's frequency, through the whole lock run.

Fix. The bias run ends on a whole number of reference cycles, and every
node of replica_bias starts the next deck at the value it had there, so
the reference picks up at the phase where it was left. The lock run
takes the same nodes from the end of its own code sweep, at the start of
a reference cycle, with the ring running. The drift at tt and 2.45 GHz
fell from 4.1 to 1.2 degrees (`signoff sim signoff/prescaler.toml lock
--corner tt`, schematic, before and after), and the bank bench's
lead-in is 100 ns. The first 100 ns of a sweep are still needed, because
the ring's start moves vbp by about 20 mV and the replica loop takes
that long to bring it back (doc/plots/lock_phase_tt.png shows the lock
run settling by edge 55).
