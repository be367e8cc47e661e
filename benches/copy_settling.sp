MEGAF slave copy: tuning slope and settling to 1% of lock, run by benches/slave_copy.py after copy_response.sp

.control
set num_threads=1

* tuning slope
* A 10 mV step of the copy's Vtune gives K_t, which turns 1% of edge into a
* Vtune band for the settling time.
let vtune_step = $vtune_text + 0.01
alter vtune dc = $&vtune_step
ac dec 400 1e3 2e7
let gain_step_db = db((v(copy_outp) - v(copy_outn)) / (v(copy_inp) - v(copy_inn)))
meas ac dc_step_db find gain_step_db at=1e3
let threshold_step = dc_step_db - 0.5
meas ac edge_step_hz when gain_step_db=threshold_step fall=last
let slope_per_v = (edge_step_hz / $edge_text - 1) / 0.01
echo "kt_per_v = $&slope_per_v"
set band_text = "$&slope_per_v"

* settling to 1% of lock
load vtune.raw
let band = 0.01 / $band_text
let vtune_error = abs(v(xmegaf.vtune) - $vtune_text)
meas tran settle_time when vtune_error=band cross=last
let settle_us = (settle_time - $en_text) * 1e6
let ready_us = ($ready_text - $en_text) * 1e6
let cold_start_us = (settle_time gt $ready_text) ? settle_us : ready_us
echo "settle_us = $&settle_us"
echo "cold_start_us = $&cold_start_us"
.endc

.end
