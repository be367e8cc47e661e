Sequencer smoke test in d_cosim: reset, cold start, sleep, wake, short gaps, lost REF

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/sequencer.spice

* supply
vvdd VDD 0 {vdd}
vvss VSS 0 0

* reference clock
* REF rises at 0.25 us and then every 1 us. One pulse is missing with REF
* low from 194.75 us to 196.25 us, and one with REF high from 209.25 us to
* 210.75 us. REF is lost from the falling edge at 229.75 us to the rising
* edge at 250.25 us, and again from the falling edge at 384.75 us on.
vref_pulse ref_pulse 0 pulse({vdd} 0 0.25u 2n 2n 0.498u 1u)
bref_drive ref_drive 0 v = (time > 195u && time < 196u) ? {vdd} :
+ (time > 209.5u && time < 210.5u) ? 0 :
+ (time > 230u && time < 250u) ? {vdd} :
+ (time > 385u) ? {vdd} : v(ref_pulse)
xref_driver REF ref_drive VDD VSS sg13g2_inv_1

* reset pulse
vrst_n_drive rst_n_drive 0 pwl(0 {vdd} 2.3u {vdd} 2.302u 0)
xrst_n_driver RST_N rst_n_drive VDD VSS sg13g2_inv_1

* enable
* high at 4.6 us, asleep from 140.6 us to 170.6 us, low again at 385.6 us
ven_drive en_drive 0 pwl(0 {vdd} 4.6u {vdd} 4.602u 0
+ 140.6u 0 140.602u {vdd} 170.6u {vdd} 170.602u 0
+ 385.6u 0 385.602u {vdd})
xen_driver EN en_drive VDD VSS sg13g2_inv_1

* missing-REF flags
* Fixtures that stand for refdet. REF_RUN falls 0.6 us after the last REF
* edge and REF_OK 3 us after it. Both rise 0.1 us after the first edge on
* return.
vref_run_drive ref_run_drive 0 pwl(0 0 195.35u 0 195.352u {vdd}
+ 196.35u {vdd} 196.352u 0 209.85u 0 209.852u {vdd} 210.85u {vdd} 210.852u 0
+ 230.35u 0 230.352u {vdd} 250.35u {vdd} 250.352u 0 385.35u 0 385.352u {vdd})
xref_run_driver REF_RUN ref_run_drive VDD VSS sg13g2_inv_1
vref_ok_drive ref_ok_drive 0 pwl(0 0 232.75u 0 232.752u {vdd}
+ 250.35u {vdd} 250.352u 0 387.75u 0 387.752u {vdd})
xref_ok_driver REF_OK ref_ok_drive VDD VSS sg13g2_inv_1

* sequencer
xsequencer VDD VSS REF EN RST_N REF_OK REF_RUN BIAS_EN PRESET HOLD CLAMP READY sequencer

.control
set num_threads=1
save v(VDD) v(REF) v(EN) v(RST_N) v(REF_OK) v(REF_RUN)
+ v(BIAS_EN) v(PRESET) v(HOLD) v(CLAMP) v(READY)
+ v(xsequencer.bias_en_level) v(xsequencer.preset_level)
+ v(xsequencer.hold_level) v(xsequencer.clamp_level)
+ v(xsequencer.ready_level)
tran 100n 390u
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

* event times
* Each starts at -1 so that a failed meas is seen, and each figure below
* is computed only from a time that was found. Levels are measured under
* names of their own, since a meas of a 19-letter name prints a line that
* reads as a figure.
let ready_cold_s = -1
let clamp_cold_s = -1
let hold_cold_s = -1
let preset_start_s = -1
let preset_end_s = -1
let sleep_hold_s = -1
let sleep_bias_en_s = -1
let bias_en_wake_s = -1
let clamp_wake_s = -1
let ready_wake_s = -1
let hold_wake_s = -1
let gap_low_open_s = -1
let gap_low_close_s = -1
let gap_high_open_s = -1
let gap_high_close_s = -1
let refstop_bias_en_s = -1
let ready_return_s = -1
let preset_return_s = -1

* cold start
meas tran ready_cold_s when v(READY)=$&half rise=1
meas tran clamp_cold_s when v(CLAMP)=$&half fall=1
meas tran hold_cold_s when v(HOLD)=$&half rise=1
meas tran preset_start_s when v(PRESET)=$&half rise=1
meas tran preset_end_s when v(PRESET)=$&half fall=1

* sleep
meas tran sleep_hold_s trig v(EN) val=$&half fall=1 targ v(HOLD) val=$&half fall=1
meas tran sleep_bias_en_s trig v(EN) val=$&half fall=1 targ v(BIAS_EN) val=$&half fall=1

* wake
meas tran bias_en_wake_s when v(BIAS_EN)=$&half rise=1 td=170u
meas tran clamp_wake_s when v(CLAMP)=$&half fall=1 td=170u
meas tran ready_wake_s when v(READY)=$&half rise=1 td=170u
meas tran hold_wake_s when v(HOLD)=$&half rise=1 td=170u
meas tran preset_wake_level max v(PRESET) from=170u to=194u

* missing pulses
meas tran gap_low_open_s trig v(REF_RUN) val=$&half fall=1 td=194u targ v(HOLD) val=$&half fall=1 td=194u
meas tran gap_low_close_s when v(HOLD)=$&half rise=1 td=196u
meas tran gap_high_open_s trig v(REF_RUN) val=$&half fall=1 td=209u targ v(HOLD) val=$&half fall=1 td=209u
meas tran gap_high_close_s when v(HOLD)=$&half rise=1 td=210.5u
meas tran ready_gap_level min v(READY) from=190u to=225u

* lost REF with EN high
meas tran refstop_bias_en_s trig v(REF_OK) val=$&half fall=1 targ v(BIAS_EN) val=$&half fall=1 td=232u
meas tran bias_en_after_refstop_level find v(BIAS_EN) at=240u
meas tran hold_after_refstop_level find v(HOLD) at=240u
meas tran clamp_after_refstop_level find v(CLAMP) at=240u
meas tran ready_after_refstop_level find v(READY) at=240u
meas tran ready_return_s when v(READY)=$&half rise=1 td=250u
meas tran preset_return_s when v(PRESET)=$&half rise=1 td=250u

* lost REF with EN falling
meas tran bias_en_lost_asleep_level find v(BIAS_EN) at=389u
meas tran ready_lost_asleep_level find v(READY) at=389u
meas tran hold_lost_asleep_level find v(HOLD) at=389u

* figures
* REF rises at 0.25 us past each microsecond, so the n-th edge after the EN
* edge at 4.6 us falls at 4.25 us + n us, and an output that follows it by
* a few ns gives n when the edge time is floored.
let preset_wake = preset_wake_level
let ready_gap_min = ready_gap_level
let bias_en_after_refstop = bias_en_after_refstop_level
let hold_after_refstop = hold_after_refstop_level
let clamp_after_refstop = clamp_after_refstop_level
let ready_after_refstop = ready_after_refstop_level
let bias_en_lost_asleep = bias_en_lost_asleep_level
let ready_lost_asleep = ready_lost_asleep_level
let hold_lost_asleep = hold_lost_asleep_level
let ready_cold_edges = floor((ready_cold_s - 4.25e-6) * 1e6)
let clamp_cold_edges = floor((clamp_cold_s - 4.25e-6) * 1e6)
let hold_cold_edges = floor((hold_cold_s - 4.25e-6) * 1e6)
let preset_start_edges = floor((preset_start_s - 4.25e-6) * 1e6)
let preset_end_edges = floor((preset_end_s - 4.25e-6) * 1e6)
let settle_cold_us = (ready_cold_s - clamp_cold_s) * 1e6
let sleep_hold_us = sleep_hold_s * 1e6
let sleep_bias_en_us = sleep_bias_en_s * 1e6
let bias_en_wake_edges = floor((bias_en_wake_s - 170.25e-6) * 1e6)
let clamp_wake_edges = floor((clamp_wake_s - 170.25e-6) * 1e6)
let ready_wake_edges = floor((ready_wake_s - 170.25e-6) * 1e6)
let hold_wake_edges = floor((hold_wake_s - 170.25e-6) * 1e6)
let settle_wake_us = (ready_wake_s - clamp_wake_s) * 1e6
let gap_low_open_ns = gap_low_open_s * 1e9
let gap_low_close_edges = floor((gap_low_close_s - 196.25e-6) * 1e6)
let gap_high_open_ns = gap_high_open_s * 1e9
let gap_high_close_us = (gap_high_close_s - 210.75e-6) * 1e6
let refstop_bias_en_ns = refstop_bias_en_s * 1e9
let ready_return_edges = floor((ready_return_s - 250.25e-6) * 1e6)
let preset_return_edges = floor((preset_return_s - 250.25e-6) * 1e6)
echo "ready_cold_edges = $&ready_cold_edges"
echo "clamp_cold_edges = $&clamp_cold_edges"
echo "hold_cold_edges = $&hold_cold_edges"
echo "preset_start_edges = $&preset_start_edges"
echo "preset_end_edges = $&preset_end_edges"
echo "settle_cold_us = $&settle_cold_us"
echo "sleep_hold_us = $&sleep_hold_us"
echo "sleep_bias_en_us = $&sleep_bias_en_us"
echo "bias_en_wake_edges = $&bias_en_wake_edges"
echo "clamp_wake_edges = $&clamp_wake_edges"
echo "ready_wake_edges = $&ready_wake_edges"
echo "hold_wake_edges = $&hold_wake_edges"
echo "settle_wake_us = $&settle_wake_us"
echo "preset_wake = $&preset_wake"
echo "gap_low_open_ns = $&gap_low_open_ns"
echo "gap_low_close_edges = $&gap_low_close_edges"
echo "gap_high_open_ns = $&gap_high_open_ns"
echo "gap_high_close_us = $&gap_high_close_us"
echo "ready_gap_min = $&ready_gap_min"
echo "refstop_bias_en_ns = $&refstop_bias_en_ns"
echo "bias_en_after_refstop = $&bias_en_after_refstop"
echo "hold_after_refstop = $&hold_after_refstop"
echo "clamp_after_refstop = $&clamp_after_refstop"
echo "ready_after_refstop = $&ready_after_refstop"
echo "ready_return_edges = $&ready_return_edges"
echo "preset_return_edges = $&preset_return_edges"
echo "bias_en_lost_asleep = $&bias_en_lost_asleep"
echo "ready_lost_asleep = $&ready_lost_asleep"
echo "hold_lost_asleep = $&hold_lost_asleep"
.endc

.end
