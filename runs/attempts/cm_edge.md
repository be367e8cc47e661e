# cm_edge

The project row holds the slave edge, with the master at quadrature, within 0.94 to 1.06 MHz with the input common mode 30 mV below and above VCM, at every corner. Every figure is from the quadrature bench.

| Attempt | Circuit | Run | Worst figure | Cause |
|---|---|---|---|---|
| 1 | ladder capacitors as two cap_cmim halves with 30 fF wire estimates a node, schematic | whole sign-off run before the CI run of that circuit | 0.948 MHz at ff_hot, input 30 mV low (met) | |
| 2 | ladder capacitors as drawn arrays, simulated extracted, wire estimates of 20 fF a node | CI run on a clean clone (runs/ci.md) | 0.939 MHz at ff_hot, input 30 mV low | the arrays' extraction gives 17 to 23 fF of ground capacitance a node, more than the 10 fF share that the estimates dropped |
| 3 | the unit OTA simulated extracted too, its fingers joined into the schematic's devices | quadrature bench at ff_hot (runs/ota_in_macro.md) | 0.924 MHz at ff_hot, input 30 mV low (0.939 with the OTA's schematic in the same kind of run) | the OTA's extracted wiring adds about 240 fF a side to the slave's first node and 135 fF to its others, against 120 to 135 fF on the master's |

The next attempt takes the extracted node capacitance of the arrays and of the OTAs out of the ladder and master capacitors.
