# preset_error

The project row holds Vtune at the end of the preset within 30 mV of Vtune at lock, at every corner. Figures are from the schematic, lock bench.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 1 | transconductance replica servo driving a copy of the gate follower | lock runs of this circuit at every corner with the 10 ns step, before CI | -208 mV at ss_hot, -68 at ss_cold, -49 at tt, +27 at ff_hot, -5 at ff_cold | the replica's Gm target scales with 1/R of the rppd corner, while the lock follows the cap_cmim corner, so the slow and fast corners land on opposite sides of the lock |
