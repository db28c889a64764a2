| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked at exactly fin/4 at 2.45 GHz, typical corner | at most 10 | 4.2 | deg | tt amp=0.4 fin=2450000000.0 | 4.2 | 4.2 | met on the schematic |
| Locked at exactly fin/4 after a search on the model, 2.35, 2.45 and 2.55 GHz | at most 10 | 5940.8 | deg | ff_cold amp=0.4 fin=2350000000.0 | 1.426 | 5940.8 | missed on the schematic |
| Holds lock at 2.42 and 2.48 GHz with the 2.45 GHz code | at most 10 | 6122.2 | deg | ff_cold amp=0.4 fcal=2450000000.0 fin=2480000000.0 | 1.592 | 6122.2 | missed on the schematic |
| Locks with 200 mV peak per phase at 2.45 GHz | at most 10 | 3690.3 | deg | ss_cold amp=0.2 fin=2450000000.0 | 4.639 | 3690.3 | missed on the schematic |
| Output duty cycle into 20 fF | at least 45, at most 55 | 50.961 | % | ff_cold amp=0.4 fin=2450000000.0 | 49.694 | 50.961 | met on the schematic |
| Supply current after calibration, locked at 2.45 GHz | at most 5 | 2.1354 | mA | tt amp=0.4 fin=2450000000.0 | 2.1354 | 2.1354 | met on the schematic |
| Locked at 2.45 GHz over mismatch samples | at most 10 | 39.697 | deg | tt amp=0.4 fin=2450000000.0 sample 9 | 3.257 | 39.697 | missed on the schematic |
| Output duty cycle over mismatch samples | at least 45, at most 55 | 48.284 | % | tt amp=0.4 fin=2450000000.0 sample 6 | 48.284 | 50.953 | met on the schematic |
| Largest step of the free-running frequency between adjacent codes | at most 1.3 |  | % |  |  |  | not measured |
| Free-running frequency span, code 0 over code 63 | at least 1.6 |  |  |  |  |  | not measured |
| Phase margin of every feedback loop | at least 60 |  | deg |  |  |  | not measured |
| Self-biased blocks settled and ring running after power-up | at most 2 | 0.93476 | us | ss_cold | 0.64069 | 0.93476 | met on the schematic |
| Residual after calibration, model driven by the logic | at least -1, at most 1 | 12.163 | % | ss_cold | -11.798 | 12.163 | missed on the schematic |
| Search done after reset release, model driven by the logic | at most 5 | 4.2802 | us | tt | 4.2802 | 4.2802 | met on the schematic |
| Model against transistors, locked phase shift at 2.42 GHz | at most 10 |  | deg |  |  |  | not measured |
| Self-checking logic bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the logic's stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Calibration yield over 1000 model draws of process and mismatch | at least 99 |  | % |  |  |  | not measured (stretch) |
| Lock at 2.352 and 2.548 GHz with the 2.45 GHz code (±4%) | at most 10 | 7305.9 | deg | ff_cold amp=0.4 fcal=2450000000.0 fin=2548000000.0 | 1.543 | 7305.9 | missed on the schematic (stretch) |
| Locked at 2.45 GHz with the code found at the other temperature extreme | at most 10 | 39.708 | deg | ss_cold amp=0.4 fin=2450000000.0 tcal=-40 | 2.839 | 39.708 | missed on the schematic |
| Swing held by the replica bias, 400 mV within 15% | at least 340, at most 460 | 534.53 | mV | ss_cold | 320.04 | 534.53 | missed on the schematic |
