| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core phase margin | at least 50 | 72.4 | deg | ff_hot vcm=0.9 | 72.4 | 74.2 | met on the extracted netlist |
