Loop integrator block bench: gain and offset across the lock range, follower gate, hold leakage with the bias off

.include ../cells/integrator.spice
.include ../cells/bias.spice

* supplies
* Each integrator has its own supply source, so its current is read alone.
vvdd VDD 0 {vdd}
vvdd_gain VDD_GAIN VDD 0
vvdd_hold VDD_HOLD VDD 0
vvss VSS 0 0

* gain circuit bias
* The real bias, enabled throughout by a kit inverter.
ven_gain_drive en_gain_drive 0 0
xen_gain_driver EN_GAIN en_gain_drive VDD VSS sg13g2_inv_1
xbias_gain VDD VSS EN_GAIN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* gain circuit controls
* hold closed, preset open
vgain_hold_drive gain_hold_drive 0 0
xgain_hold_driver GAIN_HOLD gain_hold_drive VDD VSS sg13g2_inv_1
vgain_preset_drive gain_preset_drive 0 {vdd}
xgain_preset_driver GAIN_PRESET gain_preset_drive VDD VSS sg13g2_inv_1

* gain circuit
* Bench fixture: a servo holds the gate line at its target through the
* integrator's input. Its pole near 1e-10 Hz leaves the loop open at the
* 10 mHz of the AC run, far below the integrator's pole.
vtarget target 0 0.75
eservo_drive servo_in 0 target gain_vtune 1
rservo servo_in servo 1e9
cservo servo 0 1
eservo_input gain_bias VCM servo 0 1
vgain_ac gain_inp gain_bias dc 0 ac 1
xgain VDD_GAIN VSS gain_inp VCM gain_vtune VPRESET GAIN_HOLD GAIN_PRESET VBN VBCN VBCP VBP EN_GAIN integrator
* triode gates and wire of the macro
cgain_gates gain_vtune VSS 2.1p

* hold circuit bias
* The real bias, switched off at 41 us by a kit inverter.
ven_hold_drive en_hold_drive 0 pwl(0 0 41u 0 41.002u {vdd})
xen_hold_driver EN_HOLD en_hold_drive VDD VSS sg13g2_inv_1
xbias_hold VDD VSS EN_HOLD HVBN HVBCN HVBCP HVBP HVCM HVDRP HVDRN HVPRESET bias

* hold circuit controls
* Preset until 8 us, so that Ctune is defined in the operating points, hold
* closed from 8.5 us to 40 us, then the bias off one cycle after the hold
* opens, as in the sleep sequence.
vhold_preset_drive hold_preset_drive 0 pwl(0 0 8u 0 8.002u {vdd})
xhold_preset_driver HOLD_PRESET hold_preset_drive VDD VSS sg13g2_inv_1
vhold_hold_drive hold_hold_drive 0 pwl(0 {vdd} 8.5u {vdd} 8.502u 0 40u 0 40.002u {vdd})
xhold_hold_driver HOLD_HOLD hold_hold_drive VDD VSS sg13g2_inv_1

* hold circuit
* Bench fixture: while the hold is closed a gain of 0.2 from the gate line's
* error to the input locks the gate line at the middle of the lock range.
vhold_target hold_target 0 0.75
ehold_input hold_inp HVCM vol = '0.2 * (v(hold_target) - v(hold_vtune))'
xhold VDD_HOLD VSS hold_inp HVCM hold_vtune HVPRESET HOLD_HOLD HOLD_PRESET HVBN HVBCN HVBCP HVBP EN_HOLD integrator
chold_gates hold_vtune VSS 2.1p

.control
set num_threads=1
save gain_vtune gain_inp VCM VDD i(vvdd_gain) i(vvdd_hold) xgain.ctune xgain.out xgain.foldr xgain.mirr hold_vtune xhold.ctune xhold.hmid

* targets from the supply
* The triode gates lock between 0.6 V and VDD - 0.2 V over the corners. The
* levels are kept in the const plot, which every later analysis can read.
op
set top_text = "$&v(VDD)"
setplot const
let vtune_low = 0.6
let vtune_margin = 0.2
let top = $top_text
let middle_target = (top - vtune_margin + vtune_low) / 2
let high_target = top - vtune_margin
alter vhold_target dc = $&middle_target

* gain at the low end
* The servo holds the gate line at each target, and the input that it needs
* there is the offset. The target moves in steps, so that each operating
* point starts from the last. Each plot keeps its own vectors, so the
* figures pass on as strings.
let step = 0.75
while step > vtune_low + 0.01
  let step = step - 0.05
  alter vtarget dc = $&step
  op
end
alter vtarget dc = $&vtune_low
op
let ctune_low_v = v(xgain.ctune)
let offset_low_uv = 1e6 * (v(gain_inp) - v(VCM))
let vds_low_p = v(xgain.foldr) - v(xgain.out)
let vds_low_n = v(xgain.out) - v(xgain.mirr)
let out_vds_low_v = min(vds_low_p, vds_low_n)
set ctune_low = "$&ctune_low_v"
set offset_low = "$&offset_low_uv"
set out_vds_low = "$&out_vds_low_v"
ac lin 1 10k 10k
let unity_low_khz = 10 * mag(v(xgain.out))
set unity_low = "$&unity_low_khz"
ac lin 1 10m 10m
let a0_low = mag(v(xgain.out))
set a0_low_text = "$&a0_low"

* gain at the high end
let step = vtune_low
while step < high_target - 0.01
  let step = step + 0.05
  alter vtarget dc = $&step
  op
end
alter vtarget dc = $&high_target
op
let ctune_high_v = v(xgain.ctune)
let offset_high_uv = 1e6 * (v(gain_inp) - v(VCM))
let vds_high_p = v(xgain.foldr) - v(xgain.out)
let vds_high_n = v(xgain.out) - v(xgain.mirr)
let out_vds_high_v = min(vds_high_p, vds_high_n)
let supply_ua = -1e6 * i(vvdd_gain)
set supply = "$&supply_ua"
set ctune_high = "$&ctune_high_v"
set offset_high = "$&offset_high_uv"
set out_vds_high = "$&out_vds_high_v"
ac lin 1 10k 10k
let unity_high_khz = 10 * mag(v(xgain.out))
set unity_high = "$&unity_high_khz"
ac lin 1 10m 10m
let a0_high = mag(v(xgain.out))
let unity_high_khz = $unity_high

* worst offset
let ctune_low_v = $ctune_low
let offset_low_uv = $offset_low
let out_vds_low_v = $out_vds_low
let a0_low = $a0_low_text
let unity_low_khz = $unity_low
let ctune_high_v = $ctune_high
let offset_high_uv = $offset_high
let out_vds_high_v = $out_vds_high
let supply_ua = $supply
let offset_uv = offset_low_uv
if abs(offset_high_uv) > abs(offset_uv)
  let offset_uv = offset_high_uv
end
echo "ctune_low_v = $&ctune_low_v"
echo "ctune_high_v = $&ctune_high_v"
echo "a0_low = $&a0_low"
echo "a0_high = $&a0_high"
echo "offset_low_uv = $&offset_low_uv"
echo "offset_high_uv = $&offset_high_uv"
echo "offset_uv = $&offset_uv"
echo "out_vds_low_v = $&out_vds_low_v"
echo "out_vds_high_v = $&out_vds_high_v"
echo "unity_low_khz = $&unity_low_khz"
echo "unity_high_khz = $&unity_high_khz"
echo "supply_ua = $&supply_ua"

* follower gate
let follower_w = @n.xgain.xfollow.nsg13_lv_pmos[w]
let follower_l = @n.xgain.xfollow.nsg13_lv_pmos[l]
let follower_gate_um2 = 1e12 * follower_w * follower_l
echo "follower_gate_um2 = $&follower_gate_um2"

* leakage with the bias off
* Leakage is positive when Ctune falls, over 40 us from 9 us after the bias
* goes off, on the nominal 32 pF.
tran 20n 90u 0 100n
meas tran ctune_held find v(xhold.ctune) at=39u
meas tran vtune_held find v(hold_vtune) at=39u
meas tran ctune_start find v(xhold.ctune) at=50u
meas tran ctune_end find v(xhold.ctune) at=90u
meas tran middle_end find v(xhold.hmid) at=90u
meas tran sleep_supply avg i(vvdd_hold) from=50u to=90u
let leak_na = 1e9 * 32p * (ctune_start - ctune_end) / 40u
let keeper_offset_mv = 1e3 * (middle_end - ctune_end)
let ctune_hold_v = ctune_held
let vtune_hold_v = vtune_held
let sleep_na = -1e9 * sleep_supply
echo "ctune_hold_v = $&ctune_hold_v"
echo "vtune_hold_v = $&vtune_hold_v"
echo "keeper_offset_mv = $&keeper_offset_mv"
echo "sleep_na = $&sleep_na"
echo "leak_na = $&leak_na"
.endc

.end
