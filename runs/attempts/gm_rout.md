# gm_rout

The bound of the revised plan (MEGAF architecture, Operating point of the unit OTA) holds the unit OTA's Gm Rout at 400 or more at both ends of the tuning window, Vtune 0.55 V and 0.94 V, at every corner and at ff, 1.08 V, 125 C. Gm Rout is read as |G| over the real part of the differential output admittance at 1 MHz, since a booster's gain falls above its own bandwidth. The circuit as built (no boosters) gives 44 to 56 at ff_hot (pending list, review F1).

Every attempt below is a gain-boosted unit OTA on the schematic, simulated with `signoff sim` of the cmfb bench at each locked corner, one run per corner, in a configuration that holds the locked limits file and no drawn cell. None of these circuits is in the product. The circuit of attempt 4 and the drawing of attempt 3's unit are kept as patches against the commit that precedes this record: boosted_unit_circuit.patch (cells, benches, model decks and unit tests) and boosted_unit_layout.patch (layout/megaf_layout.py), both written by `git diff`. The figures are the lower and higher window end.

| Attempt | Circuit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot, 1.08 V | Cause |
|---|---|---|---|---|---|---|---|---|
| 1 | pair 16u/1u, NMOS cascode 10u/0.5u, one PMOS-input booster a side (inputs 2u/2u on the pair drain and on VBCN, NMOS mirror 1u/4u, tail 2u/6u on VBP), VBCN a replica pair source plus a PTAT drop, loads and tails as built | 522 | 1483 | 52.8 | 1769 | 49.2 | 32.4 | at ff_hot the booster's input device on the pair drain runs in triode (Vsd 0.154 V against 0.178 V), so the booster's gain is 10, and the fixed PMOS loads sit near triode on their flat 0.2 V (gds 17.4 uS), so the PMOS half alone has 169 nS of output conductance; the VCM replica still had the old pair's density and left the pair sources at 0.315 V |
| 2 | booster comparing the pair drain with its own pair source through inputs of unequal width (1u/2u and 0.5u/5u), mirror 1u/2u, NMOS cascode 20u/0.5u | 541 | 1017 | 66.4 | 1339 | 56.0 | 39.3 | the PMOS half still limits at the hot corners (99 to 172 nS); at these densities the inputs' offset is not n Ut ln K (pair Vds 57 mV at ss_cold, 148 mV at ff_hot), and the CMFB margin falls to 42.7 degrees at ff_cold |
| 3 | VCM replica at the new pair's density, pair drain reference from PTAT and Vgs currents (pair Vds 0.12 to 0.15 V), load drop PTAT (0.20 V of Vsd at ss_cold, 0.39 V at ff_hot), PMOS cascode 12u/1.5u, NMOS cascode 20u/0.5u, booster inputs 1u/4u, mirror 1u/3u, tail 2u/2u on VBP | 1960, 3586 | 16985, 10216 | 343, 751 | 4570, 7207 | 373, 439 | 213, 296 | the pair and the NMOS cascode share the pair's Vgs of about 0.24 V at ff_hot, so the cascode keeps 0.07 V against a saturation voltage of 0.16 V and the booster's 20 of gain carries the whole of the NMOS half |
| 4 | attempt 3 with the tails from the translinear law (2.47 uA at ss_cold to 20.4 uA at ff_hot, pair_gm_ratio.md) | 1901, 3509 | 3926, 8844 | 76.8, 218 | 7849, 8665 | 163, 280 | 89.7, 135 | the 20 uA tails of ff_hot raise both halves' saturation voltages, and at 1.08 V the fixed loads run in triode (Vsd 0.229 V against 0.302 V) |
| 4b | attempt 4 with the fixed loads, the PMOS cascodes and every other device on VBP at twice the width | 3126, 4227 | | 218, 549 | | 407, 511 | 208, 303 | the CMFB margin falls to 29.7 degrees at ff_hot and 44.5 degrees at tt; with the CMFB's own devices kept at their width the margin is 44.1 degrees at ff_hot and 50.9 degrees at 1.08 V but Gm Rout at 1.08 V falls to 62.8 for a reason not found |
| 5 | attempt 4 with the translinear law's denominator summed with half the PTAT current (tails 2.93 uA at ss_cold, 5.17 at ff_cold, 6.87 at tt, 10.5 at ss_hot, 17.0 at ff_hot) | 1701, 3318 | 1412, 6778 | 115, 325 | 5859, 7700 | 303, 420 | 117, 193 | at ss_hot and 1.08 V the PMOS load and cascode share VDD less VCM, 0.52 V, and each needs about 0.24 V at 10.5 uA, so the cascode's gm/gds is 35 and the PMOS half alone has 122 nS; the booster's tail keeps only 0.08 V there |

With the Cm of the master raised by 4.5%, attempt 4 puts the slave's edge with the master at quadrature at 1.012 MHz at tt, 1.031 at ss_cold, 0.991 at ss_hot, 1.005 at ff_cold and 0.978 at ff_hot (quadrature bench, schematic), a spread of 5.3 points against the drawn core's 12.3. At ff_hot with the supply at 1.08 V it falls to 0.864 MHz, below the drawn core's 0.906, and K_t at ff_cold is 7.66 per V.

The booster loop's margin in these runs is read from two units that take a small test current in one side only, the cascode gate in one and the pair drain in the other. The reading mixes in the common-mode loop: on the drawn unit of attempt 3 it stays within a few dB of 0 dB from 0.1 to 3 MHz and its crossing moves from 0.02 to 2.6 MHz with small changes, while the transconductance into held outputs shows no more than 2% of peaking at ff_cold and tt. A differential injection is needed before that margin can be trusted.

Two gaps were found in that circuit's benches and model and are not mended in the patch. In the cmfb bench's new groups a failed `let` keeps the value of the previous end, so a missing high-end unit prints the low end's Gm Rout and delay again, and a purely capacitive output reads a conductance of 4e-22 S instead of none; each group must reset its vectors and count the ends it read, as "Gm against input common mode" does. The Python model takes the unit's output conductance and the size of Gm at 10 kHz, while the boosted unit's real output admittance at 1 MHz was 36% higher than at 10 kHz at Vtune 0.40 V in a run at tt of attempt 4b, so the model must read both at the reference frequency.

The next attempt keeps the tails of ff_hot near the plan's 15 uA, gives the PMOS half at ff_hot and 1.08 V a lower saturation voltage without loading the CMFB's control node, and reads the booster margin with a differential test current.
