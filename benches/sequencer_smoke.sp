Sequencer smoke test in d_cosim: reset, cold start, sleep, wake, lost REF

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/sequencer.spice

* supply
vvdd VDD 0 {vdd}
vvss VSS 0 0

* reference clock
* REF rises at 0.25 us and then every 1 us. The drive holds REF low from the
* falling edge at 199.75 us to the rising edge at 220.25 us.
vref_pulse ref_pulse 0 pulse({vdd} 0 0.25u 2n 2n 0.498u 1u)
bref_drive ref_drive 0 v = (time > 200u && time < 220u) ? {vdd} : v(ref_pulse)
xref_driver REF ref_drive VDD VSS sg13g2_inv_1

* reset pulse
vrst_n_drive rst_n_drive 0 pwl(0 {vdd} 2.3u {vdd} 2.302u 0)
xrst_n_driver RST_N rst_n_drive VDD VSS sg13g2_inv_1

* enable
* high at 4.6 us, asleep from 140.6 us to 170.6 us
ven_drive en_drive 0 pwl(0 {vdd} 4.6u {vdd} 4.602u 0
+ 140.6u 0 140.602u {vdd} 170.6u {vdd} 170.602u 0)
xen_driver EN en_drive VDD VSS sg13g2_inv_1

* missing-REF flag
* low 3 us after the last REF edge, high again after the first edge on return
vref_ok_drive ref_ok_drive 0 pwl(0 0 202.75u 0 202.752u {vdd}
+ 220.75u {vdd} 220.752u 0)
xref_ok_driver REF_OK ref_ok_drive VDD VSS sg13g2_inv_1

* sequencer
xsequencer VDD VSS REF EN RST_N REF_OK BIAS_EN PRESET HOLD CLAMP READY sequencer

.control
set num_threads=1
save v(VDD) v(REF) v(EN) v(RST_N) v(REF_OK)
+ v(BIAS_EN) v(PRESET) v(HOLD) v(CLAMP) v(READY)
+ v(xsequencer.bias_en_level) v(xsequencer.preset_level)
+ v(xsequencer.hold_level) v(xsequencer.clamp_level)
+ v(xsequencer.ready_level)
tran 100n 360u
let half = v(VDD)[0] / 2

* rail check of the bridge outputs
* An unknown output sits at half the supply. Samples are taken before the
* first REF edge, in reset after two edges, and after reset before EN.
* An output that is unknown from time zero still reads 0 here, because
* d_cosim starts its outputs at 0 and Icarus reports changes only, so the
* Icarus bench holds the full X checks. A failed meas keeps its old value,
* so each starts from half the supply and a failure counts as unknown.
foreach sample 0.2u 2u 4u
  let unknown = 0
  foreach output bias_en_level preset_level hold_level clamp_level ready_level
    let level = half
    meas tran level find v(xsequencer.$output) at=$sample
    if (level gt 0.2 * half) and (level lt 1.8 * half)
      let unknown = unknown + 1
    end
  end
  echo "unknown_at_$sample = $&unknown"
end

* cold start from the EN edge
meas tran ready_cold_s trig v(EN) val=$&half rise=1 targ v(READY) val=$&half rise=1
meas tran preset_start_s trig v(EN) val=$&half rise=1 targ v(PRESET) val=$&half rise=1
meas tran preset_end_s trig v(EN) val=$&half rise=1 targ v(PRESET) val=$&half fall=1
meas tran hold_cold_s trig v(EN) val=$&half rise=1 targ v(HOLD) val=$&half rise=1

* sleep
meas tran sleep_hold_s trig v(EN) val=$&half fall=1 targ v(HOLD) val=$&half fall=1
meas tran sleep_bias_en_s trig v(EN) val=$&half fall=1 targ v(BIAS_EN) val=$&half fall=1

* wake
meas tran ready_wake_s trig v(EN) val=$&half rise=2 targ v(READY) val=$&half rise=2
meas tran preset_wake max v(PRESET) from=170u to=200u

* lost REF with EN high
meas tran refstop_bias_en_s trig v(REF_OK) val=$&half fall=1 targ v(BIAS_EN) val=$&half fall=2
meas tran bias_en_after_refstop find v(BIAS_EN) at=210u
meas tran hold_after_refstop find v(HOLD) at=210u
meas tran clamp_after_refstop find v(CLAMP) at=210u
meas tran ready_after_refstop find v(READY) at=210u
meas tran ready_return_s trig v(REF_OK) val=$&half rise=1 targ v(READY) val=$&half rise=3
meas tran preset_return_s trig v(REF_OK) val=$&half rise=1 targ v(PRESET) val=$&half rise=2

* figures
let ready_cold_us = ready_cold_s * 1e6
let preset_start_us = preset_start_s * 1e6
let preset_end_us = preset_end_s * 1e6
let hold_cold_us = hold_cold_s * 1e6
let sleep_hold_us = sleep_hold_s * 1e6
let sleep_bias_en_us = sleep_bias_en_s * 1e6
let ready_wake_us = ready_wake_s * 1e6
let refstop_bias_en_ns = refstop_bias_en_s * 1e9
let ready_return_us = ready_return_s * 1e6
let preset_return_us = preset_return_s * 1e6
echo "ready_cold_us = $&ready_cold_us"
echo "preset_start_us = $&preset_start_us"
echo "preset_end_us = $&preset_end_us"
echo "hold_cold_us = $&hold_cold_us"
echo "sleep_hold_us = $&sleep_hold_us"
echo "sleep_bias_en_us = $&sleep_bias_en_us"
echo "ready_wake_us = $&ready_wake_us"
echo "preset_wake = $&preset_wake"
echo "refstop_bias_en_ns = $&refstop_bias_en_ns"
echo "bias_en_after_refstop = $&bias_en_after_refstop"
echo "hold_after_refstop = $&hold_after_refstop"
echo "clamp_after_refstop = $&clamp_after_refstop"
echo "ready_after_refstop = $&ready_after_refstop"
echo "ready_return_us = $&ready_return_us"
echo "preset_return_us = $&preset_return_us"
.endc

.end
