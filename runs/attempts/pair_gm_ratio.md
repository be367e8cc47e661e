# pair_gm_ratio

The bound of the revised plan holds the pair's gm at ss_hot at 1.4 times that at ff_cold or more, from a tail whose current rises about 3.1 times between those corners with the tail at tt unchanged and at least 3.2 uA at ss_cold. The circuit as built has 3.5 PTAT copies less one Vgs/R copy, 5.36 uA at ff_cold and 8.29 uA at ss_hot (bias bench). Each attempt below is on the schematic, with the bias bench (tails) and the cmfb bench (pair gm) at each corner.

| Attempt | Tail law | ss_cold | ff_cold | tt | ss_hot | ff_hot | Pair gm ratio | Cause |
|---|---|---|---|---|---|---|---|---|
| 1 | translinear loop of weakly inverted NMOS, PTAT squared over the Vgs/R current, no subtraction, beta multiplier as built | | | | | | | the beta multiplier's M2 read the kit's drain-induced barrier lowering as current, which made the PTAT current spread 1.44 times from ss_cold to ff_cold, so the squared law could not meet the corner targets |
| 2 | the same loop with cascodes holding the beta multiplier's and the loop's drains level (PTAT spread 1.28, rppd alone 1.22) | 2.47 uA | 4.61 uA | 6.58 uA | 11.66 uA | 20.44 uA | 1.22 with the boosted unit of gm_rout.md, attempt 4 (170.4 against 140.2 uS) | the Vgs/R current carries the Vth corner as well as rppd, so ff runs 1.8 times above ss at each temperature; the loops built from these currents gave either about 2.5 uA at ss_cold with a rise of 2.7 times or 3.3 uA with 2.3 times |
| 3 | the loop of attempt 2 with half the PTAT current added to the Vgs current in its denominator, and the output mirror raised by 1.5 | 2.93 uA | 5.17 uA | 6.87 uA | 10.5 uA | 17.0 uA | 1.03 (158.3 against 153.9 uS) | the sum lowers the hot fast tail that costs Gm Rout (gm_rout.md, attempt 5) and raises the cold slow one, but flattens the law to a rise of 2.03 times |

The law needs a temperature term that follows rppd alone, which the kit's devices allowed here (sg13_lv MOS, rppd, cap_cmim) do not give without the Vth corner.
