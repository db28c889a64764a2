# Calibration-order pull over the mismatch samples

The pull bench (prescaler/pull.py) fits the bank from the lock bench's
sampled sweep at 2.45 GHz and 400 mV in calibration order, takes the code
whose fitted f0 lies nearest to 0.3% above fin/4, and counts that code
alone for 40 ns, once in calibration order and once with the inputs
quiet, each after the sweep's 100 ns lead-in and two reference cycles of
settling. It ran at tt over the ten mismatch samples on commit b2f04b9
(schematic, 10 ps largest step and default tolerances):

    signoff sim signoff/prescaler.toml pull --corner tt --samples 10

The table below gives each sample's code and its offset from fin/4.

| Sample | Code | Fitted (%) | Quiet (%) | Calibration order (%) | Pulled onto fin/4 |
|---|---|---|---|---|---|
| 1 | 31 | +0.13 | -0.17 | +0.85 | no |
| 2 | 18 | +0.25 | +2.45 | +2.39 | no |
| 3 | 18 | +0.29 | +1.84 | +1.73 | no |
| 4 | 21 | +0.09 | +0.47 | +0.56 | no |
| 5 | 20 | +0.32 | -0.51 | +0.45 | no |
| 6 | 18 | -0.16 | -4.15 | -3.45 | no |
| 7 | 24 | +0.70 | -0.29 | +0.62 | no |
| 8 | 15 | -0.02 | -0.04 | -0.05 | no |
| 9 | 17 | +1.15 | +5.74 | +5.64 | no |
| 10 | 20 | +0.37 | +0.90 | +1.06 | no |

No sample's ring was counted within 0.02% of fin/4 in calibration order,
so none was pulled onto it. The drive raised f0 by -0.1 to +1.0% against
the quiet inputs.

The table also shows that a code counted alone can run far from where
the sweep's fit puts it: 4 to 5% in samples 6 and 9, 1.5 to 2% in
samples 2 and 3. Sample 9 is the one that does not lock in lock_mismatch.
In the quiet runs vbp was still moving by 10 to 20 mV between 20 and
160 ns (samples 2, 6 and 8), and the ring's frequency with it. Both the sweep
and the single-code counts are taken inside that transient, so neither
is the settled f0 of the product, which searches about 4 us after its
bias has settled. The transient follows the ring's start from the bias
of replica_bias alone, against which the running ring holds vbp about
20 mV higher at tt.
