MEGAF loop bench: tuning loop locked, then the reference stepped by 2 percent

.include ../cells/ota.spice
.include ../cells/master.spice
.include ../cells/refgen.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice
.include ../cells/bias.spice
.option method=gear reltol=1e-4 rshunt=1e12

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0
vvdd_drive VDD_DRIVE 0 {vdd}

* reference clock
* The stimulus moves from 1 MHz to 1.02 MHz with no phase slip. Both drives
* are high when the switch is made at 80.25 us, and both fall at 80.5 us,
* which is a rising edge of REF.
vref_slow ref_slow 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
vref_fast ref_fast 0 pulse({vdd} 0 80.5u 2n 2n 0.488u 0.98039u)
bref_drive ref_drive 0 v = time < 80.25u ? v(ref_slow) : v(ref_fast)
xref_driver REF ref_drive VDD_DRIVE VSS sg13g2_inv_1

* sequencer stand-in
* Kit inverters give the bias enable at once, the preset for the first 8 us
* and the hold switch closed after it, as the cold path does.
ven_drive en_drive 0 0
xen_driver BIAS_EN en_drive VDD_DRIVE VSS sg13g2_inv_1
vpreset_drive preset_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 10u 0 10.002u {vdd})
xpreset_driver PRESET preset_drive VDD_DRIVE VSS sg13g2_inv_1
vhold_drive hold_drive 0 pwl(0 {vdd} 10.5u {vdd} 10.502u 0)
xhold_driver HOLD hold_drive VDD_DRIVE VSS sg13g2_inv_1

* bias and loop
xbias VDD VSS BIAS_EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias
xrefgen VDD VSS REF VDRP VDRN DRP DRN PH PHB refgen
xmaster VDD VSS DRP DRN MASTER_P MASTER_N VTUNE VCM VBN VBCN VBCP VBP master
xpd VDD VSS MASTER_P MASTER_N PH PHB FILTER_P FILTER_N pd
xintegrator VDD VSS FILTER_N FILTER_P VTUNE VPRESET HOLD PRESET VBN VBCN VBCP VBP BIAS_EN integrator

* slave gate load on Vtune
* The slave's eight triode gates and the Vtune wire are the rest of the load.
cw_vtune VTUNE VSS 100f

.control
set num_threads=1
save v(VTUNE) v(xintegrator.ctune)
tran 10n 200u 0 20n

* Vtune sampled once a reference period
* Every sample is taken at one phase of the reference, the REF rising edge,
* which removes the detector ripple. The levels before and after the step
* are the means of ten such samples.
let before_sum = 0
let sample_time = 70.5u
let count = 0
while count < 10
  meas tran sample find v(vtune) at=$&sample_time
  let before_sum = before_sum + sample
  let sample_time = sample_time + 1u
  let count = count + 1
end
let vtune_before = before_sum / 10
let after_sum = 0
let sample_time = 80.5u + 108 * 0.98039u
let count = 0
while count < 10
  meas tran sample find v(vtune) at=$&sample_time
  let after_sum = after_sum + sample
  let sample_time = sample_time + 0.98039u
  let count = count + 1
end
let vtune_after = after_sum / 10
let step = vtune_after - vtune_before
let peak = 0
let sample_time = 80.5u
let count = 0
while count < 118
  meas tran sample find v(vtune) at=$&sample_time
  let excursion = (sample - vtune_before) / step
  if excursion > peak
    let peak = excursion
  end
  let sample_time = sample_time + 0.98039u
  let count = count + 1
end
* a response that never passes its final value has no overshoot
* A dead loop gives no step, and then no figure is printed. The smallest
* step expected is about 0.7 mV at ss_cold.
let overshoot_pct = (peak - 1) * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
let step_mv = step * 1e3
echo "vtune_v = $&vtune_before"
echo "vtune_step_mv = $&step_mv"
if abs(step) > 0.2m
  echo "overshoot_pct = $&overshoot_pct"
end

* held level before the step
meas tran ctune_v find v(xintegrator.ctune) at=79.5u
.endc

.end
