| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband peaking | at most 0.5 | 0.0419 | dB | fast_hot temp=85 | 0 | 0.0419 | met on the schematic |
| Passband peaking, stretch | at most 0.2 | 0.0419 | dB | fast_hot temp=85 | 0 | 0.0419 | met on the schematic (stretch) |
| Supply power, idle | at most 4 | 2.8327 | mW | tt | 2.8327 | 2.8327 | met on the schematic |
| Model cutoff against the transistors | at least -3, at most 3 |  | % |  |  |  | not measured |
