| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bandwidth at two common modes | at least 5 | 7 | MHz | ff_hot vcm=0.9 | 7 | 13 | met on the schematic |
| gm ratio | at most 1.6 | 1.5 |  | ss_cold | 1.3 | 1.5 | met on the schematic |
| gm ratio in three samples | at most 1.6 | 1.45 |  | tt sample 3 | 1.33 | 1.45 | met on the schematic |
| Offset, three sigma | at least -10, at most 10 | 17.5 | mV | tt, 3sigma of 3 samples | -17.1 | 17.5 | missed on the schematic (stretch) |
| A row whose bench is not built | at most 15 |  | % |  |  |  | not measured |
| gm at mid-rail, typical | at least 100 | 282.1 | uS | tt | 282.1 | 282.1 | met on the schematic |
