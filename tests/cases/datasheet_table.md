| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock at 2.352 and 2.548 GHz with the 2.45 GHz code | at most 10 | 850.0 | deg | tt amp=0.4 fcal=2450000000.0 fin=2548000000.0 | 1.5 | 850.0 | missed on the schematic (stretch) |
