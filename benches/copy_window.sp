MEGAF slave copy: edge at the ends of a Vtune window, run by benches/slave_copy.py

.control
set num_threads=1

* edge at the lowest vtune
alter ven_copy_drive dc = 0
alter vtune dc = $vtune_low_text
ac dec 400 1e3 2e7
let gain_db = db((v(copy_outp) - v(copy_outn)) / (v(copy_inp) - v(copy_inn)))
meas ac dc_gain_db find gain_db at=1e3
let threshold = dc_gain_db - 0.5
meas ac edge_low_hz when gain_db=threshold fall=last
let window_edge_low_mhz = edge_low_hz / 1e6
echo "window_edge_low_mhz = $&window_edge_low_mhz"
set low_text = "$&window_edge_low_mhz"

* edge at the highest vtune
alter vtune dc = $vtune_high_text
ac dec 400 1e3 2e7
let gain_db = db((v(copy_outp) - v(copy_outn)) / (v(copy_inp) - v(copy_inn)))
meas ac dc_gain_db find gain_db at=1e3
let threshold = dc_gain_db - 0.5
meas ac edge_high_hz when gain_db=threshold fall=last
let window_edge_high_mhz = edge_high_hz / 1e6
echo "window_edge_high_mhz = $&window_edge_high_mhz"

* the worse edge
* the one farther from 1.00 MHz
let window_edge_low_mhz = $low_text
let window_edge_mhz = window_edge_high_mhz
if abs(window_edge_low_mhz - 1) > abs(window_edge_high_mhz - 1)
  let window_edge_mhz = window_edge_low_mhz
end
echo "window_edge_mhz = $&window_edge_mhz"
.endc

.end
