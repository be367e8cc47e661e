| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tuning loop overshoot after a 2 percent reference step | at most 20 | 11.433 | % | ff_low_cold | 0.091839 | 11.433 | met on the schematic |
