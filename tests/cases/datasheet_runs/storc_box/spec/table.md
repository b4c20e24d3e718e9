| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residue at the crossings | at most 0.6 | 0.5979 | V | x_q | 0.5974 | 0.5979 | met on the schematic |
