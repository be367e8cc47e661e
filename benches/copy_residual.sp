MEGAF master copy: residual tuning error, run by benches/slave_copy.py after copy_response.sp

.control
set num_threads=1

* start from the constants
* The bisection keeps its bounds in the const plot, as in the quadrature bench.
setplot const

* quadrature by bisection
* The detector's DC output is the sum over odd k of Re H(jk wref)/k^2. It
* rises with Vtune, so a positive sum means the master is fast.
let low = 0.3
let high = 1.25
repeat 18
  setplot const
  let middle = (low + high) / 2
  alter vtune dc = $&middle
  ac lin 5 1e6 9e6
  let master = (v(mop) - v(mon)) / (v(drp) - v(drn))
  let null_sum = real(master[0]) + real(master[1]) / 9 + real(master[2]) / 25 + real(master[3]) / 49 + real(master[4]) / 81
  set null_text = "$&null_sum"
  setplot const
  let detector = $null_text
  if detector > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
end
setplot const
let vtune_quadrature = (low + high) / 2
alter vtune dc = $&vtune_quadrature
set quadrature_text = "$&vtune_quadrature"

* null check
* A bisection that found no null, with a dead or inverted master, ends at one
* end of its interval. The detector must change sign 5 mV either side.
let check_below = vtune_quadrature - 5m
let check_above = vtune_quadrature + 5m
alter vtune dc = $&check_below
ac lin 5 1e6 9e6
let master = (v(mop) - v(mon)) / (v(drp) - v(drn))
let null_below = real(master[0]) + real(master[1]) / 9 + real(master[2]) / 25 + real(master[3]) / 49 + real(master[4]) / 81
set below_text = "$&null_below"
alter vtune dc = $&check_above
ac lin 5 1e6 9e6
let master = (v(mop) - v(mon)) / (v(drp) - v(drn))
let null_above = real(master[0]) + real(master[1]) / 9 + real(master[2]) / 25 + real(master[3]) / 49 + real(master[4]) / 81
set above_text = "$&null_above"
alter vtune dc = $quadrature_text

* residual tuning error
* The slave copy's edge at the master's detector null, against its edge at
* the macro's lock. A positive error means that the loop locks fast.
ac dec 400 1e3 2e7
let gain_db = db((v(copy_outp) - v(copy_outn)) / (v(copy_inp) - v(copy_inn)))
meas ac dc_gain_db find gain_db at=1e3
let threshold = dc_gain_db - 0.5
meas ac quadrature_edge_hz when gain_db=threshold fall=last
let quadrature_edge_mhz = quadrature_edge_hz / 1e6
let residual_error_pct = 100 * ($edge_text / quadrature_edge_hz - 1)
let null_below = $below_text
let null_above = $above_text
if null_below < 0 & null_above > 0
  echo "quadrature_vtune_v = $quadrature_text"
  echo "quadrature_edge_mhz = $&quadrature_edge_mhz"
  echo "residual_error_pct = $&residual_error_pct"
end
.endc

.end
