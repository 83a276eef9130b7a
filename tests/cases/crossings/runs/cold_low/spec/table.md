| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling time of the bias | at most 10 | 2.5 | us | cold_low | 2.5 | 2.5 | met on the schematic |
| saturation margin of the pair | at least 50 | -12.5 | mV | cold_low | -12.5 | -12.5 | missed on the schematic |
