# Lock range of the extracted core

The lock-range bench (prescaler/lock_range.py, described in
runs/lock_range_by_corner.md) ran on commit 848b765, where the prescaler
first simulated the extracted core (one switch a bank unit, parallel
devices merged), at 400 mV per phase:

    signoff sim signoff/prescaler.toml lock_range --corner tt,ss_hot_hicap --samples 0 -j 2

To see how much of the result comes from the core's coupling capacitance,
the tt run was repeated with every coupling capacitor of the merged
netlist split to ground at both ends (runs/ground_coupling.py, applied to
build/extracted/ring_core.merged.spice before the same command), and on
commit 8297de8 with the thirteen capacitors between the outputs and the
tails deleted from it by hand. For comparison the same command ran at tt
on commit 244fd60, the schematic core with its 46 fF wiring estimate.

The table below gives the code, the centre against the calibrated f0
and the half-range, from the extracted layout except where the schematic
is named.

| Corner | Netlist | Code | Centre | Half-range | Lock from | Lock to |
|---|---|---|---|---|---|---|
| tt | extracted | 20 | -2.03% | 2.43% | 2.342 GHz | 2.459 GHz |
| tt | extracted, coupling to ground | 15 | -1.82% | 2.41% | 2.352 GHz | 2.468 GHz |
| tt | extracted, commit 8297de8, no output-to-tail coupling | 20 | -1.94% | 2.48% | 2.342 GHz | 2.461 GHz |
| tt | schematic with 46 fF, commit 244fd60 | 22 | -2.24% (rising sweep) | 3.28% (rising sweep) | held past -6% | 2.481 GHz |
| ss_hot_hicap | extracted | 8 | +0.02% | 1.27% | 2.423 GHz | 2.485 GHz |

At tt the range ends below 2.48 GHz, so the hold row misses there. The
schematic's range was centred as low, 2.2% below f0, and reached 2.48 GHz
only because it was 3.3% wide. The extracted core's range is a quarter
narrower, and neither grounding its coupling nor deleting the coupling
between outputs and tails widens it. The schematic run's falling sweep
held lock to the end of its -6% span, so the bench gave no figure for
that run, and its rising sweep alone is quoted. At ss_hot_hicap the range is centred but only 1.27% wide, so
2.42 and 2.48 GHz sit at its edges and the locked phase drifts by 15 to
18 deg there. A larger lock trim would raise the centre at both corners
by about the same amount and lose 2.42 GHz at ss_hot_hicap, so the trim
was not changed.
