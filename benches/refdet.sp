Missing-REF detector: long and short gaps with REF stopped low and high, return, supply current

.include ../cells/refdet.spice

* supply
* The detector has its own supply source, so that its current is measured
* alone. It ramps up in 1 us, as at power-up, which also runs the start-up.
vvdd VDD 0 {vdd}
vvss VSS 0 0
vdetector_supply detector_supply 0 pwl(0 0 1u {vdd})

* reference clock
* REF rises at 0.25 us and then every 1 us. The drive holds REF low from the
* falling edge at 9.75 us to the rising edge at 18.25 us, and high from the
* rising edge at 27.25 us to the falling edge at 35.75 us. One pulse is then
* missing with REF low from 39.75 us to 41.25 us, and one with REF high from
* 44.25 us to 45.75 us.
vref_pulse ref_pulse 0 pulse({vdd} 0 0.25u 2n 2n 0.498u 1u)
bref_drive ref_drive 0 v = (time > 10u && time < 18u) ? {vdd} :
+ (time > 27.5u && time < 35.5u) ? 0 :
+ (time > 40u && time < 41u) ? {vdd} :
+ (time > 44.5u && time < 45.5u) ? 0 : v(ref_pulse)
xref_driver REF ref_drive VDD VSS sg13g2_inv_1

* detector and its loads
xdetector detector_supply VSS REF REF_OK REF_RUN refdet
xload ref_ok_load REF_OK VDD VSS sg13g2_buf_1
xload_run ref_run_load REF_RUN VDD VSS sg13g2_buf_1
cwire_ok REF_OK VSS 10f
cwire_run REF_RUN VSS 10f

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 2n 50u
let half = v(VDD)[0] / 2

* gap and return times
* A failed meas keeps its old value, so every figure starts at -1.
let gap_low_s = -1
let gap_high_s = -1
let return_low_s = -1
let return_high_s = -1
let short_gap_low_s = -1
let short_gap_high_s = -1
let short_returned_low_s = -1
let short_returned_high_s = -1
meas tran gap_low_s trig v(REF) val=$&half fall=1 td=9.5u targ v(REF_OK) val=$&half fall=1 td=9.5u
meas tran return_low_s trig v(REF) val=$&half rise=1 td=18u targ v(REF_OK) val=$&half rise=1 td=18u
meas tran gap_high_s trig v(REF) val=$&half rise=1 td=27u targ v(REF_OK) val=$&half fall=1 td=27u
meas tran return_high_s trig v(REF) val=$&half fall=1 td=35.5u targ v(REF_OK) val=$&half rise=1 td=35.5u

* short-gap flag on single missing pulses
meas tran short_gap_low_s trig v(REF) val=$&half fall=1 td=39.5u targ v(REF_RUN) val=$&half fall=1 td=39.5u
meas tran short_returned_low_s trig v(REF) val=$&half rise=1 td=41u targ v(REF_RUN) val=$&half rise=1 td=41u
meas tran short_gap_high_s trig v(REF) val=$&half rise=1 td=44u targ v(REF_RUN) val=$&half fall=1 td=44u
meas tran short_returned_high_s trig v(REF) val=$&half fall=1 td=45.5u targ v(REF_RUN) val=$&half rise=1 td=45.5u

* glitch check while REF runs
* The windows start 2 us after each return and end at the last edge before
* each gap. The flags' first 2 us after each return, from 0.4 us after the
* returning edge, are checked apart.
meas tran ok_min_first min v(REF_OK) from=2u to=9.75u
meas tran ok_min_second min v(REF_OK) from=21u to=27.25u
meas tran ok_min_third min v(REF_OK) from=38u to=50u
let ok_min = min(ok_min_first, min(ok_min_second, ok_min_third))
meas tran ok_max_low max v(REF_OK) from=15u to=18u
meas tran ok_max_high max v(REF_OK) from=33u to=35.5u
meas tran run_min_first min v(REF_RUN) from=2u to=9.75u
meas tran run_min_second min v(REF_RUN) from=20.25u to=27.25u
meas tran run_min_third min v(REF_RUN) from=37.75u to=39.75u
meas tran run_min_fourth min v(REF_RUN) from=43.25u to=44.25u
meas tran run_min_fifth min v(REF_RUN) from=47.75u to=50u
let run_min = min(min(run_min_first, run_min_second), min(run_min_third, min(run_min_fourth, run_min_fifth)))
meas tran return_min_first min v(REF_RUN) from=18.65u to=20.25u
meas tran return_min_second min v(REF_RUN) from=36.15u to=37.75u
meas tran return_min_third min v(REF_RUN) from=41.65u to=43.25u
meas tran return_min_fourth min v(REF_RUN) from=46.15u to=47.75u
let return_min = min(min(return_min_first, return_min_second), min(return_min_third, return_min_fourth))
meas tran run_max_low max v(REF_RUN) from=12u to=18u
meas tran run_max_high max v(REF_RUN) from=30u to=35.5u

* supply current
* Running windows hold five REF cycles each. Stopped windows run from the last
* REF edge to the return, so they include the trip of both flags.
meas tran run_first avg i(vdetector_supply) from=4u to=9u
meas tran run_second avg i(vdetector_supply) from=22u to=27u
meas tran stop_low avg i(vdetector_supply) from=9.75u to=18u
meas tran stop_high avg i(vdetector_supply) from=27.25u to=35.5u
meas tran return_low avg i(vdetector_supply) from=18u to=24u

* figures
let gap_low_us = gap_low_s * 1e6
let gap_high_us = gap_high_s * 1e6
let return_low_us = return_low_s * 1e6
let return_high_us = return_high_s * 1e6
let short_gap_low_us = short_gap_low_s * 1e6
let short_gap_high_us = short_gap_high_s * 1e6
let short_return_low_us = short_returned_low_s * 1e6
let short_return_high_us = short_returned_high_s * 1e6
let supply_na = -1e9 * min(run_first, run_second)
let stopped_na = -1e9 * min(stop_low, stop_high)
let return_na = -1e9 * return_low
let ref_ok_running_min = ok_min
let ref_ok_single_min = ok_min_third
let ref_ok_stopped_max = max(ok_max_low, ok_max_high)
let ref_run_running_min = run_min
let ref_run_stopped_max = max(run_max_low, run_max_high)
let ref_run_return_min = return_min
echo "gap_low_us = $&gap_low_us"
echo "gap_high_us = $&gap_high_us"
echo "return_low_us = $&return_low_us"
echo "return_high_us = $&return_high_us"
echo "short_gap_low_us = $&short_gap_low_us"
echo "short_gap_high_us = $&short_gap_high_us"
echo "short_return_low_us = $&short_return_low_us"
echo "short_return_high_us = $&short_return_high_us"
echo "supply_na = $&supply_na"
echo "stopped_na = $&stopped_na"
echo "return_na = $&return_na"
echo "ref_ok_running_min = $&ref_ok_running_min"
echo "ref_ok_single_min = $&ref_ok_single_min"
echo "ref_ok_stopped_max = $&ref_ok_stopped_max"
echo "ref_run_running_min = $&ref_run_running_min"
echo "ref_run_return_min = $&ref_run_return_min"
echo "ref_run_stopped_max = $&ref_run_stopped_max"
.endc

.end
