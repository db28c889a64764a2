# Tail mirror diode not on ibias

The first replica bias held vbn at 0 V.

Cause. The mirror diode was not connected to the ibias pin.

Fix. The diode sits on ibias and reaches the vbn pin through a 5 kOhm
res_high_po, because two ports of a subcircuit cannot share a net.
