| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop gain, stand-in | at least 40 | 41.5 | dB | ss_cold | 41.5 | 52 | met on the schematic |
| Loop gain, stretch, stand-in | at least 60 | 41.5 | dB | ss_cold | 41.5 | 52 | missed on the schematic (stretch) |
| Model error, stand-in | at most 3 |  | dB |  |  |  | not measured |
| Quiescent current, stand-in | at most 80 | 66 | uA | tt | 66 | 66 | met on the schematic |
