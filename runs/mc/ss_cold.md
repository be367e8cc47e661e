Row mismatch_edge at ss_cold, from the schematic, 200 samples with a value.

| Figure | Value |
|---|---|
| mean | 1.0250 MHz |
| sigma | 0.0112 MHz (1.09%) |
| least | 0.9994 MHz |
| greatest | 1.0510 MHz |
| worst | 1.0510 MHz (sample 75) |
| samples without a value | none |
| samples outside the limits | none |
