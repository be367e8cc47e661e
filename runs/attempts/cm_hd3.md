# cm_hd3

The project row holds HD3 at most -40 dBc with the input common mode 30 mV below and above VCM, at every corner. Figures are from the schematic, hd3 bench.

| Attempt | Circuit | Run | Figures | Cause |
|---|---|---|---|---|
| 1 | triode in moderate inversion, tails rising with temperature | whole sign-off run of this circuit before CI | -39.4 dBc at ss_cold, 30 mV low; every other case -42.5 dBc or better | the ss_cold tails carry 2.3 uA, so the pair is weakly degenerated there, and the low common mode takes its sources down to 0.23 V |
| 2 | tail law subtracting 0.96 of the Vgs current, tails 2.49 uA at ss_cold, unit OTA and arrays extracted | hd3 bench at every corner, `signoff sim signoff/megaf.toml hd3` | -40.7 dBc at ss_cold, 30 mV low (met); every other case -46.7 dBc or better | |

The row is met with attempt 2.
