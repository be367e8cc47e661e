.lib cornerMOSlv.lib mos_tt

* pair devices at a set gate level
* The bench reads xm1 of the first OTA. The other side is twice as wide and
* the second OTA's gate 50 mV higher, so that a figure read from either
* differs from the one expected.
.subckt pair_devices drain other_drain gate
xm1 drain gate 0 0 sg13_lv_nmos w=16u l=1u ng=4
xm2 other_drain gate 0 0 sg13_lv_nmos w=32u l=1u ng=4
.ends

vdrain_low drain_low 0 0.6
vother_low other_low 0 0.6
vgate_low gate_low 0 {gate}
xoe1 drain_low other_low gate_low pair_devices

vdrain_high drain_high 0 0.6
vother_high other_high 0 0.6
vgate_high gate_high 0 {gate + 0.05}
xoe2 drain_high other_high gate_high pair_devices

* copies 1 mV either side for the gm by difference
vdrain_below drain_below 0 0.6
vother_below other_below 0 0.6
vgate_below gate_below 0 {gate - 1m}
xbelow drain_below other_below gate_below pair_devices

vdrain_above drain_above 0 0.6
vother_above other_above 0 0.6
vgate_above gate_above 0 {gate + 1m}
xabove drain_above other_above gate_above pair_devices
