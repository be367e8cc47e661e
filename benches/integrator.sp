Loop integrator block bench: open-loop gain, transconductance, offset, hold leakage and hold kick

.include ../cells/integrator.spice

* supplies
* Each integrator has its own supply source, so its current is read alone.
vvdd VDD 0 {vdd}
vvdd_gain VDD_GAIN VDD 0
vvdd_gm VDD_GM VDD 0
vvdd_hold VDD_HOLD VDD 0

* bias lines
* Bench fixture until the bias block is in, with ideal currents into diodes
* of the densities that the bias block uses.
ibn VDD VBN 1u
xbn VBN VBN 0 0 sg13_lv_nmos w=2u l=4u ng=1
ibp VBP 0 1u
xbp VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
ibcn VDD bcn_diode 5u
xbcn bcn_diode bcn_diode 0 0 sg13_lv_nmos w=20u l=2u ng=2
vbcn VBCN bcn_diode 0.35
vbcp VDD VBCP 0.8

* common mode
* Bench fixture, the replica of the unit OTA's input device that sets VCM.
icm VDD VCM 5u
xcm VCM VCM cm_source 0 sg13_lv_nmos w=3u l=2u ng=1
vcm_source cm_source 0 0.2

* preset level
* Bench fixture, near the middle of the Vtune window.
vpreset VPRESET 0 0.65

* gain circuit
* A bench servo holds the output at its target. Its pole near 1e-10 Hz leaves
* the loop open at the 10 mHz of the AC run, far below the integrator's pole.
vtarget target 0 0.65
eservo_drive servo_in 0 target gain_out 1
rservo servo_in servo 1e9
cservo servo 0 1
eservo_input gain_bias VCM servo 0 1
vgain_ac gain_inp gain_bias dc 0 ac 1
xgain VDD_GAIN 0 gain_inp VCM gain_out VPRESET VDD_GAIN 0 VBN VBCN VBCP VBP integrator

* transconductance circuit
* Vtune held by a source, which takes the output current.
vgm_tune gm_tune 0 0.56
vgm_ac gm_inp VCM dc 0 ac 1
xgm VDD_GM 0 gm_inp VCM gm_tune VPRESET VDD_GM 0 VBN VBCN VBCP VBP integrator

* hold circuit controls
* preset from 0 to 10 us, hold open until 120 us, closed until 130 us
vpreset_drive preset_drive 0 pwl(0 0 10u 0 10.002u {vdd})
xpreset_driver preset_ctl preset_drive VDD 0 sg13g2_inv_1
vhold_drive hold_drive 0 pwl(0 {vdd} 120u {vdd} 120.002u 0 130u 0 130.002u {vdd})
xhold_driver hold_ctl hold_drive VDD 0 sg13g2_inv_1

* hold circuit
* The output is parked on Vpreset, equal to Vtune, while the hold is open.
xhold VDD_HOLD 0 VCM VCM hold_tune VPRESET hold_ctl preset_ctl VBN VBCN VBCP VBP integrator

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save gain_out gain_inp VCM i(vgm_tune) hold_tune i(vvdd_hold)

* gain and offset at three outputs
* The servo holds the output at each target, across the lock span of Vtune,
* and the input that it needs there is the offset. A DC sweep of the input
* is no substitute, since it can stay on a railed branch past the balance.
* The target moves in steps, so that each operating point starts from the
* last. Each plot keeps its own vectors, so the figures pass on as strings.
foreach step 0.6 0.55 0.5 0.45 0.4
  alter vtarget dc = $step
  op
end
let offset_low_uv = 1e6 * (v(gain_inp) - v(VCM))
set offset_low = "$&offset_low_uv"
ac lin 1 10m 10m
let a0_low = mag(v(gain_out))
print a0_low
foreach step 0.45 0.5 0.56
  alter vtarget dc = $step
  op
end
let offset_mid_uv = 1e6 * (v(gain_inp) - v(VCM))
set offset_mid = "$&offset_mid_uv"
ac lin 1 10m 10m
let a0_mid = mag(v(gain_out))
let gm_us = 1e6 * mag(i(vgm_tune))
print a0_mid gm_us
foreach step 0.62 0.68 0.72
  alter vtarget dc = $step
  op
end
let offset_high_uv = 1e6 * (v(gain_inp) - v(VCM))
set offset_high = "$&offset_high_uv"
ac lin 1 10m 10m
let a0_high = mag(v(gain_out))
print a0_high

* worst offset
let offset_low_uv = $offset_low
let offset_mid_uv = $offset_mid
let offset_high_uv = $offset_high
let offset_uv = offset_mid_uv
if abs(offset_low_uv) > abs(offset_uv)
  let offset_uv = offset_low_uv
end
if abs(offset_high_uv) > abs(offset_uv)
  let offset_uv = offset_high_uv
end
print offset_low_uv offset_mid_uv offset_high_uv offset_uv

* leakage, kick and current
* Leakage is positive when Vtune falls. The kick is taken 0.5 us after the
* hold closes, while the integrator input is balanced.
tran 10n 135u 0 100n
meas tran tune_start find v(hold_tune) at=20u
meas tran tune_end find v(hold_tune) at=120u
meas tran tune_before_close find v(hold_tune) at=119.9u
meas tran tune_after_close find v(hold_tune) at=120.5u
meas tran tune_before_open find v(hold_tune) at=129.9u
meas tran tune_after_open find v(hold_tune) at=130.5u
meas tran supply avg i(vvdd_hold) from=125u to=129.9u
let leak_na = 1e9 * 40p * (tune_start - tune_end) / 100u
let kick_mv = 1e3 * (tune_after_close - tune_before_close)
let open_kick_mv = 1e3 * (tune_after_open - tune_before_open)
let supply_ua = -1e6 * supply

print leak_na kick_mv open_kick_mv supply_ua
.endc

.end
