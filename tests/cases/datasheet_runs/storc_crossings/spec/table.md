| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at the crossings | at least 66 | 69.5 | dB | x_a | 69.5 | 71 | met on the schematic |
