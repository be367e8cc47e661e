# preset_error

The project row holds Vtune at the end of the preset within 30 mV of Vtune at lock, at every corner. Figures are from the schematic, lock bench.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 1 | transconductance replica servo driving a copy of the gate follower | whole sign-off run of this circuit before CI | -209 mV at ss_hot, -69 at ss_cold, -49 at tt, +26 at ff_hot | the replica's Gm target scales with 1/R of the rppd corner, while the lock follows the cap_cmim corner, so the slow and fast corners land on opposite sides of the lock |
