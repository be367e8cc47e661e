Row mismatch_edge at ss_hot, from the schematic, 200 samples with a value.

| Figure | Value |
|---|---|
| mean | 1.0003 MHz |
| sigma | 0.0078 MHz (0.78%) |
| least | 0.9723 MHz |
| greatest | 1.0218 MHz |
| worst | 0.9723 MHz (sample 63) |
| samples without a value | none |
| samples outside the limits | none |
