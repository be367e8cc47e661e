# cm_edge

The project row holds the slave edge, with the master at quadrature, within 0.94 to 1.06 MHz with the input common mode 30 mV below and above VCM, at every corner. Every figure is from the quadrature bench.

| Attempt | Circuit | Run | Worst figure | Cause |
|---|---|---|---|---|
| 1 | ladder capacitors as two cap_cmim halves with 30 fF wire estimates a node, schematic | whole sign-off run before the CI run of that circuit | 0.948 MHz at ff_hot, input 30 mV low (met) | |
| 2 | ladder capacitors as drawn arrays, simulated extracted, wire estimates of 20 fF a node | CI run on a clean clone (runs/ci.md) | 0.939 MHz at ff_hot, input 30 mV low | the arrays' extraction gives 17 to 23 fF of ground capacitance a node, more than the 10 fF share that the estimates dropped |
| 3 | arrays 1.2% under the ladder's values, extracted | quadrature bench at ff_hot, input 30 mV low | 0.945 MHz at ff_hot, input 30 mV low (met) | the edge rose by half the arrays' step, leaving 0.5% of margin |
| 4 | arrays 2.4% under the ladder's values, extracted | quadrature bench at ff_hot, input 30 mV low, and at ss_cold | 0.957 MHz at ff_hot (met), 1.034 MHz at ss_cold, input 30 mV low | the locked edge at ss_cold, 2.2% above this one in the CI run, would come within 0.3% of 1.06 MHz |
| 5 | arrays 1.5% under the ladder's values, extracted | quadrature bench at ff_hot, input 30 mV low, and at ss_cold | 0.948 MHz at ff_hot, input 30 mV low, and 1.026 MHz at ss_cold, input 30 mV high (met) | |
| 6 | arrays of attempt 5, with the unit OTA simulated extracted too, its fingers joined into the schematic's devices | quadrature bench at ff_hot and ss_cold | 0.930 MHz at ff_hot, input 30 mV low, and 1.031 MHz at ss_cold, input 30 mV high | the OTA's extracted wiring adds about 240 fF a side to the slave's first node and 135 fF to its others, against 120 to 135 fF on the master's (runs/ota_in_macro.md); the edge falls 1.9% at ff_hot and rises 0.5% at ss_cold, so a common trim of the arrays no longer brings both corners inside the limits |

The arrays keep attempt 5. The next attempt sizes the ladder and master capacitors each less the extracted node capacitance of its own nodes.
