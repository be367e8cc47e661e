MEGAF quadrature bench: master at the detector null, slave response and noise

.include ../cells/ota.spice
.include ../cells/master.spice
.include ../cells/slave.spice
.include ../cells/cap_c1.spice
.include ../cells/cap_c2.spice
.include ../cells/cap_c3.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice
.include ../cells/clamp.spice
.include ../cells/bias.spice

* supply and enable
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1

* bias
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* tuning voltage fixture
* The integrator's hold switch is open, so this source alone sets Vtune.
vtune VTUNE 0 dc 0.55

* master drive
* An AC source between the drive levels, through the on-resistance of a drive switch.
vdrive_p drive_p VCM dc 0 ac 0.5
vdrive_n drive_n VCM dc 0 ac 0.5 180
rdrive_p drive_p DRP 3k
rdrive_n drive_n DRN 3k

* master with its detector and integrator load
* The commutating switches are held in one state, so the ripple filter and
* the integrator's input gates load the master as they do in the loop.
vphase PH 0 {vdd}
vphase_bar PHB 0 0
xmaster VDD VSS DRP DRN MOP MON VTUNE VCM VBN VBCN VBCP VBP master
xpd VDD VSS MOP MON PH PHB FILTP FILTN pd
vhold HOLD 0 0
vpreset PRESET 0 0
xintegrator VDD VSS FILTP FILTN VTUNE_HELD VPRESET HOLD PRESET VBN VBCN VBCP VBP EN integrator

* slave input through 1 kOhm per side at VCM
* or shifted by input_shift within the 30 mV common-mode window
.param input_shift = 0
vin_p source_p VCM dc {input_shift} ac 0.5
vin_n source_n VCM dc {input_shift} ac 0.5 180
rin_p source_p INP 1k
rin_n source_n INN 1k

* slave with its clamp open and the rated load
xslave VDD VSS INP INN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP slave
vclamp CLAMP 0 0
xclamp VDD VSS OUTP OUTN CLAMP clamp
xload_p OUTP VSS cap_cmim w=25.77u l=25.77u
xload_n OUTN VSS cap_cmim w=25.77u l=25.77u

.control
set num_threads=1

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
echo "vtune_v = $&vtune_quadrature"

* master sections at the reference
ac lin 1 1e6 1e6
let first = (v(xmaster.m1p) - v(xmaster.m1n)) / (v(drp) - v(drn))
let second = (v(mop) - v(mon)) / (v(xmaster.m1p) - v(xmaster.m1n))
let first_gain_db = db(first)
let first_phase_deg = 180 / pi * cph(first)
let second_gain_db = db(second)
let second_phase_deg = 180 / pi * cph(second)
let master_phase_deg = first_phase_deg + second_phase_deg
echo "section1_gain_db = $&first_gain_db"
echo "section1_phase_deg = $&first_phase_deg"
echo "section2_gain_db = $&second_gain_db"
echo "section2_phase_deg = $&second_phase_deg"
echo "master_phase_deg = $&master_phase_deg"

* slave response
ac dec 400 1e3 2e7
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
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

* tuning slope
* The slave's edge at quadrature and 10 mV above it give K_t, as the lock
* bench takes it from its copy. A missing edge withholds the figure.
foreach step 0 1
  setplot const
  let vtune_slope = vtune_quadrature + 0.01 * $step
  alter vtune dc = $&vtune_slope
  ac dec 400 1e3 2e7
  let gain_slope_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac dc_slope_db find gain_slope_db at=1e3
  let threshold_slope = dc_slope_db - 0.5
  let edge_slope_hz = 0
  meas ac edge_slope_hz when gain_slope_db=threshold_slope fall=last
  set edge_slope_text_$step = "$&edge_slope_hz"
end
setplot const
let edge_slope_low = $edge_slope_text_0
let edge_slope_high = $edge_slope_text_1
if edge_slope_low > 0 and edge_slope_high > 0
  let kt_per_v = (edge_slope_high / edge_slope_low - 1) / 0.01
  echo "kt_per_v = $&kt_per_v"
end
alter vtune dc = $&vtune_quadrature

* operating point at quadrature
op

* preset against quadrature
* The preset replica's triode gate is where the preset puts the triode gates.
let preset_gate_v = v(xbias.replica_gate)
let preset_error_mv = 1000 * (preset_gate_v - vtune_quadrature)
echo "preset_gate_v = $&preset_gate_v"
echo "preset_error_mv = $&preset_error_mv"

* triode overdrive of one slave unit
* Vgs less the threshold that the model reports at the operating point, with
* the lower of the two sources taken as the source.
let triode_threshold = @n.xslave.xg21.xmr.nsg13_lv_nmos[vth]
let triode_source = v(xslave.xg21.sp)
if v(xslave.xg21.sn) < triode_source
  let triode_source = v(xslave.xg21.sn)
end
let triode_overdrive_v = v(vtune) - triode_source - triode_threshold
echo "triode_overdrive_v = $&triode_overdrive_v"

* output common mode against VCM
* A node that cannot be read leaves its sentinel, and the figure is withheld.
let cm_offset_mv = 0
let nodes_read = 0
foreach node xslave.n1 xslave.n2 out
  let node_offset_mv = -1
  let node_offset_mv = 1000 * abs((v({$node}p) + v({$node}n)) / 2 - v(vcm))
  if node_offset_mv >= 0
    let nodes_read = nodes_read + 1
  end
  if node_offset_mv > cm_offset_mv
    let cm_offset_mv = node_offset_mv
  end
end
if nodes_read = 3
  echo "cm_offset_mv = $&cm_offset_mv"
end

* output noise from 10 Hz to 1 MHz
* The integrated figures are the current plot after the analysis.
noise v(outp,outn) vin_p dec 20 10 1e6
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc

.end
