MEGAF slave copy after a lost REF: response after the relock, run by benches/slave_copy.py

.control
set num_threads=1

* slave response after the relock
alter ven_copy_drive dc = 0
alter vtune_copy dc = $vtune_text
ac dec 400 1e3 2e7
let gain_db = db((v(copy_outp) - v(copy_outn)) / (v(copy_inp) - v(copy_inn)))
meas ac dc_gain_db find gain_db at=1e3
let threshold = dc_gain_db - 0.5
meas ac edge_hz when gain_db=threshold fall=last
let edge_mhz = edge_hz / 1e6
echo "edge_mhz = $&edge_mhz"
.endc

.end
