# edge_low_supply

The project row holds the slave's edge with the master at quadrature within 0.94 to 1.06 MHz at ff_hot with the supply at 1.08 V (quadrature bench).

| Attempt | Circuit | Run | Figure | Cause |
|---|---|---|---|---|
| 1 | schematic circuit before the layouts | make corners (runs/corners/) | 0.922 MHz | the unit's Gm Rout of 38 to 51 at this corner (MEGAF design review, D1) |
| 2 | drawn core, unit OTA and capacitor arrays extracted | `signoff sim signoff/megaf.toml quadrature --corner ff_hot --at vdd=1.08` | 0.906 MHz | as attempt 1, with the OTA's extracted wiring on the slave's first node |
| 3 | boosted unit of gm_rout.md, attempt 4, with the master's Cm raised 4.5%, schematic | quadrature bench at ff_hot with the supply at 1.08 V | 0.864 MHz | the 20 uA tails of this corner put the fixed PMOS loads in triode, and Gm Rout falls to 90 |
