| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| beta multiplier start-up | at most 3 | 0.22567 | us | ff_low_hot | 0.15466 | 0.22567 | met on the schematic |
