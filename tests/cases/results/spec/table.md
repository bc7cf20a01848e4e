| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz | at least 14 | 16.5 | dB | slow_hot | 16.5 | 19 | met on the schematic |
| Highest collector-emitter voltage | at most 1.6 | 1.65 | V | fast_cold | 1.3 | 1.65 | missed on the schematic |
| Output quiescent current after trim | at least 22.8, at most 25.2 | 25 | mA | slow_cold | 23.6 | 25 | met on the schematic |
| AM-AM model OP1dB against the transistors | at most 1 |  | dB |  |  |  | not measured |
| Output quiescent current at the mid code, before trim | no limit | 23.98 | mA | typical | 23.3 | 24.9 | measured on the schematic (stretch) |
