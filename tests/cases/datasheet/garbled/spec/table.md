| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband peaking | at most 0.5 | 0.0419 | dB | fast_hot temp=85 | met on the schematic |
