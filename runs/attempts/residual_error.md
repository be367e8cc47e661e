# residual_error

The project row holds the locked edge within 0.5% of the edge with a copy of the master bisected to its detector null, at every corner. Figures are from the schematic, lock bench and its copy run.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 0 | first circuit | a rerun of the first circuit's lock bench at tt with the copy run of this row | -1.37% at tt | the triode near threshold, read fast by the large-signal master |
| 1 | triode in moderate inversion, integrator behind a follower | lock runs of this circuit at every corner with the 10 ns step, before CI | +2.17% at ss_cold, -1.64% at ff_cold, -1.03% at tt, -0.19% at ss_hot, -0.03% at ff_hot | the loop's lock and the AC null still differ by about 2 to 9 mV of Vtune at the cold and typical corners; the integrator's offset (under 0.1 mV) does not explain it, so the large-signal master and the detector's switches are the next suspects |
| 2 | tail law subtracting 0.96 of the Vgs current, tails 2.49 uA at ss_cold, unit OTA and arrays extracted | lock bench at every corner, `signoff sim signoff/megaf.toml lock` | +2.19% at ss_cold, -1.49% at ff_cold, -0.86% at tt, +0.03% at ss_hot, +0.12% at ff_hot | the larger ss_cold tail compresses less under the master's square drive; the rest at ss_cold and the negative residual at the cold and typical corners remain |
