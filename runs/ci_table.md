| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked at exactly fin/4 at 2.45 GHz, typical corner | at most 10 | 0.917 | deg | tt amp=0.4 fin=2450000000.0 | 0.917 | 0.917 | met on the schematic |
| Locked at exactly fin/4 after a search on the model, 2.35, 2.45 and 2.55 GHz | at most 10 |  | deg |  |  |  | not measured |
| Holds lock at 2.42 and 2.48 GHz with the 2.45 GHz code | at most 10 | 2.514 | deg | ss_hot_hicap amp=0.4 fcal=2450000000.0 fin=2480000000.0 | 0.748 | 2.514 | met on the schematic |
| Locks with 200 mV peak per phase at 2.45 GHz | at most 10 | 1.301 | deg | ss_hot_hicap amp=0.2 fin=2450000000.0 | 0.555 | 1.301 | met on the schematic |
| Output duty cycle into 20 fF | at least 45, at most 55 | 48.038 | % | ss_hot amp=0.4 fin=2450000000.0 | 48.038 | 48.976 | met on the schematic |
| Supply current after calibration, locked at 2.45 GHz | at most 5 | 2.798 | mA | tt amp=0.4 fin=2450000000.0 | 2.798 | 2.798 | met on the schematic |
| Locked at 2.45 GHz over mismatch samples | at most 10 | 1.17 | deg | tt amp=0.4 fin=2450000000.0 sample 7 | 0.635 | 1.17 | met on the schematic |
| Output duty cycle over mismatch samples | at least 45, at most 55 | 46.932 | % | tt amp=0.4 fin=2450000000.0 sample 6 | 46.932 | 49.342 | met on the schematic |
| Largest step of the free-running frequency between adjacent codes | at most 1.3 | 1.2192 | % | ff_cold | 0.8305 | 1.2192 | met on the schematic |
| Free-running frequency span, code 0 over code 63 | at least 1.6 | 1.4364 |  | ss_hot | 1.4364 | 1.7338 | missed on the schematic |
| Phase margin of every feedback loop | at least 60 | 75.844 | deg | ss_cold | 75.844 | 81.981 | met on the schematic |
| Self-biased blocks settled and ring running after power-up | at most 2 |  | us |  |  |  | not measured |
| Residual after calibration, model driven by the logic | at least -1, at most 1 |  | % |  |  |  | not measured |
| Search done after reset release, model driven by the logic | at most 5 |  | us |  |  |  | not measured |
| Model against transistors, locked phase shift at 2.42 GHz | at most 10 | 5.691 | deg | tt | 5.691 | 5.691 | met on the schematic |
| Self-checking logic bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the logic's stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.1948 | ns | tt | 0.1948 | 0.1948 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1159 | ns | tt | 0.1159 | 0.1159 | met |
| Calibration yield over 1000 model draws of process and mismatch | at least 99 | 0 | % | ss_hot_hicap | 0 | 97.8 | missed on the schematic (stretch) |
| Lock at 2.352 and 2.548 GHz with the 2.45 GHz code (±4%) | at most 10 | 2819.6 | deg | ff_cold amp=0.4 fcal=2450000000.0 fin=2548000000.0 | 0.536 | 2819.6 | missed on the schematic (stretch) |
| Locked at 2.45 GHz with the code found at the other temperature extreme | at most 10 |  | deg |  |  |  | not measured |
| Swing held by the replica bias, 400 mV within 15% | at least 340, at most 460 | 448.54 | mV | ss_cold | 356.49 | 448.54 | met on the schematic |

Drawn ring core (signoff/ring_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bank span of the drawn ring core alone, code 0 over code 63 | at least 1.6 | 1.4308 |  | ss_hot | 1.4308 | 1.7252 | missed |
