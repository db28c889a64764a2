# Bank step and span cannot both hold with the present ring stage

With 30 fixed units the bank spans 1.55 at ss_hot and steps 1.41% at
ff_cold (runs/bank_step_span_attempts.md). The steps are even (the
largest step times 63 is within 2% of span minus one at ff_cold), so the
miss is not a bank nonlinearity.

Cause. For an even bank the largest step is (span - 1) / 63, so span at
least 1.6 at one corner and a step of at most 1.3% at another need span
minus one to move by no more than 0.82 / 0.6 = 1.37 between them. With
the present stage it moves by 1.57 from ss_hot to ff_cold. About 45 units'
worth of each output's load is MOS capacitance (pairs, cross-coupled
pair, loads, converter input and open switches), which does not follow
the MIM corners, and the stage delay adds a part that does not scale with
the load and shrinks at ff and -40 C.

Fix. None in the bank. Fewer fixed units raise both figures together.
The fixed load is set to 34 units, which splits the two misses about
evenly. The spread must come down in the ring stage, by less MOS
capacitance on the outputs or a delay closer to proportional to the load.
