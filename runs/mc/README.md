# Mismatch runs

`make mc` ran 200 fixed-seed samples of the quadrature bench at ss_cold and at ss_hot, with the master bisected to quadrature in each sample. benches/mc_summary.py wrote ss_cold.md and ss_hot.md from the values of each run, and ss_cold.txt and ss_hot.txt hold the runs' printed output.

Both runs simulated the capacitor arrays extracted, at their size 1.5% under the ladder's values, and the unit OTA as its schematic, since the macro took the OTA's extracted netlist only after these runs. The ss_cold run used the bias cell before the cascode buffer's sink was put under its diode, and the ss_hot run the bias cell with it. That change moves VBCN by at most 11 mV.

| Corner | Mean | Sigma | Least | Greatest | Outside 0.94 to 1.06 MHz |
|---|---|---|---|---|---|
| ss_cold | 1.0250 MHz | 1.09% | 0.9994 MHz | 1.0510 MHz | none |
| ss_hot | 1.0003 MHz | 0.78% | 0.9723 MHz | 1.0218 MHz | none |
