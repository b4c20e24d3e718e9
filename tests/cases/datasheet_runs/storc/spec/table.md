| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain \| lowest | at least 66 | 72.5 | dB | ss_cold | 72.5 | 75 | met on the schematic |
| comparator offset | at most 5 | 2.5 | mV | tt, sigma of 30 samples | 2.5 | 2.5 | met on the schematic |
| failed checks | at most 0 |  |  |  |  |  | not measured |
| residue after a wrong D1 | at most 0.6 | 0.5975 | V | ff_hot | 0.5968 | 0.5975 | met on the schematic |
