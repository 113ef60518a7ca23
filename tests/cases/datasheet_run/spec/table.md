| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop DC gain, fast range | at least 3.98, at most 4.02 | 3.989 | V/V | fast_hot, 3sigma of 30 samples | 3.989 | 4.0022 | met on the schematic |
| loop phase margin, fast range | at least 55 | 63 | deg | fast_hot | 63 | 74.25 | met on the schematic |
| quiescent power, slow range | at most 10 | 6.2815 | uW | tt | 6.2815 | 6.2815 | met on the schematic |
| model settling error, fast range | at most 15 |  | % |  |  |  | not measured |
| model settling error, slow range | at most 15 |  | % |  |  |  | not measured |
| input offset \| before trim | at least -4.5, at most 4.5 | 6.5802 | mV | tt, 3sigma of 30 samples | -4.4312 | 6.5802 | missed on the schematic (stretch) |
