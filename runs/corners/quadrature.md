| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slave edge with the master at quadrature | at least 0.94, at most 1.06 | 0.92235 | MHz | ff_low_hot | 0.92235 | 1.0212 | missed on the schematic |
| passband ripple with the master at quadrature | at most 1 | 0.75854 | dB | ss_low_cold | 0.47395 | 0.75854 | met on the schematic |
| attenuation at 5 MHz with the master at quadrature | at least 38 | 44.967 | dB | ss_low_cold | 44.967 | 45.385 | met on the schematic |
