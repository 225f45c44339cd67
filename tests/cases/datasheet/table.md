| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f-3dB after trim, biquad 1 extracted | at least 225, at most 275 | 265.43 | MHz | ff_cold | 236.31 | 265.43 | met on the schematic |
| Supply current at 1.2 V with the test bus off | at most 46 | 37.358 | mA | tt | 37.358 | 37.358 | met on the schematic |
| Failures of the self-checking logic bench and its reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
