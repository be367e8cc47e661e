| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit OTA common-mode loop phase margin | at least 45 | 60.458 | deg | ff_low_cold | 60.458 | 72.35 | met on the schematic |
