# excess_delay

The bound of the revised plan holds the unit OTA's excess delay at 1 MHz, the phase of its short-circuit transconductance against its phase at low frequency as a time, at 0.5 ns or less at every corner. The circuit as built gives 2 to 3 ns at ss_cold (MEGAF design review, Review of the drawn core, D3). The attempts are those of gm_rout.md, on the schematic, with the cmfb bench at each corner. The figure is the lag at the higher window end and, in brackets, the lead at the lower one.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot, 1.08 V | Cause |
|---|---|---|---|---|---|---|---|
| 1 | 1.01 | 1.53 | 2.11 | 0.92 | 2.02 | 1.80 | the pair runs out of saturation (Vds 0.105 V against 0.172 V at ff_hot), so its gate-drain capacitance is a large part of its channel's, and that capacitance over the unit's G of 12.5 uS is the lag |
| 3 | 0.49 (-0.70) | 0.80 (-1.98) | 0.53 (-0.60) | 0.52 (-0.43) | 0.42 (-0.33) | 0.52 (-0.19) | at the lower window end at ff_hot the pair's drain current lags 0.85 ns with 0.105 V across the pair and leads 0.58 ns with 0.151 V (a copy of the unit with a probe in the pair drain), and the lead at the low window end is the triode's resistance against the capacitance of the pair sources |
| 4 | 0.49 (-0.68) | 0.75 (-2.05) | 0.41 (-0.60) | 0.58 (-0.31) | 0.42 (-0.07) | 0.30 (-0.31) | at ss_cold the tail of 2.47 uA leaves the pair slow and the pair drain node takes another 0.3 ns through the cascode |

Within the pair's Vgs at the hot corners the room given to the pair's Vds shortens the delay and the room given to the cascode raises Gm Rout, so the two bounds trade against each other there.
