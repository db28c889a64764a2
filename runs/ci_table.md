| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked at exactly fin/4 at 2.45 GHz, typical corner | at most 10 | 1.135 | deg | tt amp=0.4 fin=2450000000.0 | 1.135 | 1.135 | met on the schematic |
| Locked at exactly fin/4 after a search on the model, 2.35, 2.45 and 2.55 GHz | at most 10 | 6.958 | deg | ss_hot_hicap amp=0.4 fin=2550000000.0 | 0.649 | 6.958 | met on the schematic |
| Holds lock at 2.42 and 2.48 GHz with the 2.45 GHz code | at most 10 | 7.027 | deg | ss_hot_hicap amp=0.4 fcal=2450000000.0 fin=2420000000.0 | 0.658 | 7.027 | met on the schematic |
| Locks with 200 mV peak per phase at 2.45 GHz | at most 10 | 4.826 | deg | ss_hot_hicap amp=0.2 fin=2450000000.0 | 0.665 | 4.826 | met on the schematic |
| Output duty cycle into 20 fF | at least 45, at most 55 | 47.988 | % | ss_hot amp=0.4 fin=2450000000.0 | 47.988 | 49.836 | met on the schematic |
| Supply current after calibration, locked at 2.45 GHz | at most 5 | 2.7187 | mA | tt amp=0.4 fin=2450000000.0 | 2.7187 | 2.7187 | met on the schematic |
| Locked at 2.45 GHz over mismatch samples | at most 10 | 1076.6 | deg | tt amp=0.4 fin=2450000000.0 sample 9 | 1.064 | 1076.6 | missed on the schematic |
| Output duty cycle over mismatch samples | at least 45, at most 55 | 47.38 | % | tt amp=0.4 fin=2450000000.0 sample 3 | 47.38 | 49.309 | met on the schematic |
| Largest step of the free-running frequency between adjacent codes | at most 1.3 | 1.2294 | % | ff_cold | 0.7699 | 1.2294 | met on the schematic |
| Free-running frequency span, code 0 over code 63 | at least 1.6 | 1.4674 |  | ss_hot | 1.4674 | 1.789 | missed on the schematic |
| Phase margin of every feedback loop | at least 60 | 75.848 | deg | ss_cold | 75.848 | 81.982 | met on the schematic |
| Self-biased blocks settled and ring running after power-up | at most 2 | 0.91292 | us | ss_hot_hicap | 0.58325 | 0.91292 | met on the schematic |
| Residual after calibration, model driven by the logic | at least -1, at most 1 | 0.9102 | % | ff_cold | -0.6282 | 0.9102 | met on the schematic |
| Search done after reset release, model driven by the logic | at most 5 | 4.2802 | us | tt | 4.2802 | 4.2802 | met on the schematic |
| Model against transistors, locked phase shift at 2.42 GHz | at most 10 |  | deg |  |  |  | not measured |
| Self-checking logic bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the logic's stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Calibration yield over 1000 model draws of process and mismatch | at least 99 |  | % |  |  |  | not measured (stretch) |
| Lock at 2.352 and 2.548 GHz with the 2.45 GHz code (±4%) | at most 10 | 2537.8 | deg | tt amp=0.4 fcal=2450000000.0 fin=2548000000.0 | 0.686 | 2537.8 | missed on the schematic (stretch) |
| Locked at 2.45 GHz with the code found at the other temperature extreme | at most 10 |  | deg |  |  |  | not measured |
| Swing held by the replica bias, 400 mV within 15% | at least 340, at most 460 | 448.7 | mV | ss_cold | 356.66 | 448.7 | met on the schematic |

Drawn ring core (signoff/ring_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bank span of the drawn ring core alone, code 0 over code 63 | at least 1.6 | 1.4482 |  | ss_hot | 1.4482 | 1.7422 | missed |
