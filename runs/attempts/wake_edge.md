# wake_edge

The row asks for an edge within 0.94 to 1.06 MHz from READY on, after 100 us asleep at 125 C, at tt, ss_hot and ff_hot. Every figure below is from the wake bench, on the schematic up to attempt 3.

| Attempt | Circuit | Run | Worst figure | Cause |
|---|---|---|---|---|
| 1 | first circuit, triode near threshold, Vtune held on the triode gates | first sign-off run (runs/first_circuit/table.md) | 0.823 MHz at ff_hot | with the bias off the hold and preset switches leaked about 12 nA from Vtune at 125 C, a droop of 29 mV at K_t near 5 per V |
| 2 | triode in moderate inversion, Ctune behind a PMOS follower, keeper in sleep | whole sign-off run of this circuit before CI, and a wake run at tt with a 10 us sleep and the bias lines saved | 1.371 MHz at ff_hot (1.263 at tt, 1.142 at ss_hot), at the highest Vtune of the window | Ctune now droops less than 0.15 mV, but the bias lines settle about 6 us after bias_en on a wake: VBCN charges about 29 pF of pair cascode gates from about 1 uA, VBP falls to 0.01 V meanwhile, and the triode gates stand 0.16 V high when READY rises |
| 3 | VBCN from a unity-gain buffer, EN starting the bias at once instead of at the fourth REF edge | wake bench at ff_hot and tt | 0.951 MHz at ff_hot, 0.977 MHz at tt (met); ss_hot not run before CI | the bias lines now settle near the clamp's release, 3 us before READY |
| 4 | the circuit of attempt 3 with the unit OTA and the capacitor arrays simulated extracted | wake bench at tt and ff_hot (runs/ota_in_macro.md) | 0.931 MHz at ff_hot, 0.963 MHz at tt | the OTA's extracted wiring adds more capacitance to the slave's nodes than to the master's |

Attempt 3 is the circuit now built, and attempt 4 is its simulation with the drawn leaves extracted.
