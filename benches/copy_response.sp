MEGAF slave copy: response at the Vtune that the run reached, run by benches/slave_copy.py

.control
set num_threads=1

* locked response of the copy
alter ven_copy_drive dc = 0
alter vtune dc = $vtune_text
ac dec 400 1e3 2e7
let gain_db = db((v(copy_outp) - v(copy_outn)) / (v(copy_inp) - v(copy_inn)))
meas ac dc_gain_db find gain_db at=1e3
let threshold = dc_gain_db - 0.5
meas ac edge_hz when gain_db=threshold fall=last
meas ac peak_db max gain_db from=1e3 to=edge_hz
meas ac dip_db min gain_db from=1e3 to=edge_hz
meas ac gain_5mhz_db find gain_db at=5e6
let edge_mhz = edge_hz / 1e6
let ripple_db = peak_db - dip_db
let atten_5mhz_db = dc_gain_db - gain_5mhz_db
echo "edge_mhz = $&edge_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "ripple_db = $&ripple_db"
echo "atten_5mhz_db = $&atten_5mhz_db"
set edge_text = "$&edge_hz"

* response for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata response.txt gain_db
.endc

.end
