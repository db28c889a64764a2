# Open plate hold on vbn slowed every code change

A follower on each open bottom plate, its gate on vbn and its drain fed
from vdd through a pfet that the bit's code line turns off, held the open
plates of the bank at 0.18 to 0.46 V at ss, 1.62 V and -40 C. The ring
then took more than 20 ns to settle after a code change, and codes 15 and
31 read faster than codes 14 and 30.

Cause. Every follower's channel forms when its bit closes and empties when
it opens, and 378 of them hang on vbn. A code change moved vbn by up to
20 mV, and vbn recovered with a time constant near 10 ns, moving the tail
current of all three stages with it. Filtering the hold gate from vbn
through 50 kOhm and 0.45 pF per bank still left steps of 5 to 7 mV on vbn.

A follower gated from its own feed (no vbn) settles each open plate to
about vdd minus one threshold, but its source junction and overlap almost
double the open-state capacitance of a unit, which cut the span from 1.63
to 1.55 at ss_cold, and it approaches its level logarithmically.

Fix. None of the three holds is kept (runs/bank_step_span_attempts.md).
The bank keeps bare unit switches, and its sweep is monotonic at every
corner run once the converter no longer rings
(converter_ringing_corrupts_code_sweep.md). A hold for the open plates
must leave vbn alone and add less than about 0.1 fF per unit.
