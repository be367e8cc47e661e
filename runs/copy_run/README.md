# Copies out of the whole-macro transients

The lock bench at tt was run with `signoff sim signoff/megaf.toml lock --corner tt` on one core, once on the commit before the copies moved, whose transient deck still held the slave and master copies, and once on the commit that moved them into benches/copy_slave.cir and benches/copy_master.cir. Both runs simulate the schematic with the unit OTA and the three capacitor arrays extracted. Their printed outputs are lock_tt_with_copies.txt and lock_tt_without_copies.txt.

| Run | Wall time | CPU time |
|---|---|---|
| copies in the transient | 16 min 33 s | 990 s |
| copies in the copy run | 8 min 10 s | 486 s |

The table below was made by `benches/compare_runs.py` from the two outputs, with the DC gain judged against 1 neper and the residual error against 100%.

| figure | copies in the transient | copies in the copy run | change |
|---|---|---|---|
| supply_level | 1.2 | 1.2 | +0.000% |
| en_time | 3.0011e-06 | 3.0011e-06 | +0.000% |
| ready_time | 0.0001315 | 0.0001315 | +0.000% |
| vtune_final | 0.68444 | 0.68444 | +0.000% |
| vtune_ripple | 0.00036509 | 0.00036505 | -0.011% |
| supply_current | -0.00025067 | -0.00025067 | +0.000% |
| vtune_v | 0.68444 | 0.68444 | +0.000% |
| vtune_ripple_mv | 0.36509 | 0.36505 | -0.011% |
| supply_ua | 250.67 | 250.67 | +0.000% |
| ready_us | 128.5 | 128.5 | +0.000% |
| en_time_s | 3.0011e-06 | 3.0011e-06 | +0.000% |
| ready_time_s | 0.0001315 | 0.0001315 | +0.000% |
| preset_end | 1.9502e-05 | 1.9502e-05 | +0.000% |
| vtune_preset | 0.62142 | 0.62142 | +0.000% |
| preset_error_mv | -63.026 | -63.026 | +0.000% |
| edge_mhz | 0.98425 | 0.98425 | +0.000% |
| dc_gain_db | -0.057914 | -0.057914 | +0.000% of the scale |
| ripple_db | 0.57369 | 0.57369 | +0.000% |
| atten_5mhz_db | 45.328 | 45.328 | +0.000% |
| kt_per_v | 3.8142 | 3.8143 | +0.003% |
| settle_us | 29.502 | 29.502 | +0.000% |
| cold_start_us | 128.5 | 128.5 | +0.000% |
| quadrature_vtune_v | 0.68669 | 0.68669 | +0.000% |
| quadrature_edge_mhz | 0.99273 | 0.99273 | +0.000% |
| residual_error_pct | -0.85358 | -0.85398 | -0.000% of the scale |

Largest change -0.011% on vtune_ripple_mv, within 0.2%.

The wake bench at tt and 125 C was run on the moved copies, with the output in wake_tt_125c_without_copies.txt. It took 12 min 31 s on one core and met its four rows. The same case on the former deck had run for more than 22 minutes when the machine stopped, and it was not run again, so no figure of the wake bench is compared here.
