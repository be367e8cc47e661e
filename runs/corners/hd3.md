| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HD3 for 150 mV peak-to-peak differential at 200 kHz | at most -40 | -40.854 | dBc | ss_low_cold | -63.193 | -40.854 | met on the schematic |
