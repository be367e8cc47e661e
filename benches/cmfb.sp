MEGAF cmfb bench: common-mode loop of the unit OTA, its Gm Rout and excess delay at the window ends

.include ../cells/ota.spice
.include ../cells/bias.spice

* supply and enable
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1

* bias
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* bias of the differential tests
* The units under differential drive swing their outputs by Gm Rout in the
* AC run. Through the small P and N differences of an extracted unit's
* coupling into its bias lines, a shared bias would carry part of that swing
* into the common-mode loops and spoil their gain and phase.
xbias_diff VDD VSS EN VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF VCM_DIFF VDRP_DIFF VDRN_DIFF VPRESET_DIFF bias

* window ends
* The quadrature locks of the five corners span 0.59 V (ff_cold) to 0.88 V
* (ss_hot), and the window is taken about 40 mV wider at each end.
vtune_low VTUNE_LOW 0 dc 0.55
vtune_high VTUNE_HIGH 0 dc 0.94

* loop breaks
* A series source between each output and its sense gate injects the
* common-mode test signal. The sense input is a gate, so the break loads nothing.
* Four units cover both window ends, each loaded lightly (one unit's input and
* the wire estimate, as on a master node) and heavily (the rated 1 pF output load).
xlow_light VDD VSS VCM VCM low_light_p low_light_n low_light_sp low_light_sn VTUNE_LOW VCM VBN VBCN VBCP VBP ota
vlow_light_p low_light_sp low_light_p dc 0 ac 1
vlow_light_n low_light_sn low_light_n dc 0 ac 1
xlow_light_next VDD VSS low_light_p low_light_n next_a_p next_a_n next_a_p next_a_n VTUNE_LOW VCM VBN VBCN VBCP VBP ota
cw_low_light_p low_light_p VSS 30f
cw_low_light_n low_light_n VSS 30f

xhigh_light VDD VSS VCM VCM high_light_p high_light_n high_light_sp high_light_sn VTUNE_HIGH VCM VBN VBCN VBCP VBP ota
vhigh_light_p high_light_sp high_light_p dc 0 ac 1
vhigh_light_n high_light_sn high_light_n dc 0 ac 1
xhigh_light_next VDD VSS high_light_p high_light_n next_b_p next_b_n next_b_p next_b_n VTUNE_HIGH VCM VBN VBCN VBCP VBP ota
cw_high_light_p high_light_p VSS 30f
cw_high_light_n high_light_n VSS 30f

xlow_heavy VDD VSS VCM VCM low_heavy_p low_heavy_n low_heavy_sp low_heavy_sn VTUNE_LOW VCM VBN VBCN VBCP VBP ota
vlow_heavy_p low_heavy_sp low_heavy_p dc 0 ac 1
vlow_heavy_n low_heavy_sn low_heavy_n dc 0 ac 1
xlow_heavy_load_p low_heavy_p VSS cap_cmim w=25.77u l=25.77u
xlow_heavy_load_n low_heavy_n VSS cap_cmim w=25.77u l=25.77u

xhigh_heavy VDD VSS VCM VCM high_heavy_p high_heavy_n high_heavy_sp high_heavy_sn VTUNE_HIGH VCM VBN VBCN VBCP VBP ota
vhigh_heavy_p high_heavy_sp high_heavy_p dc 0 ac 1
vhigh_heavy_n high_heavy_sn high_heavy_n dc 0 ac 1
xhigh_heavy_load_p high_heavy_p VSS cap_cmim w=25.77u l=25.77u
xhigh_heavy_load_n high_heavy_n VSS cap_cmim w=25.77u l=25.77u

* output admittance at the window ends
* Inputs at VCM and the outputs driven differentially, so each drive source
* carries the unit's output current.
xyout_low VDD VSS VCM_DIFF VCM_DIFF yout_low_p yout_low_n yout_low_p yout_low_n VTUNE_LOW VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vyout_low_p yout_low_p VCM_DIFF dc 0 ac 0.5
vyout_low_n yout_low_n VCM_DIFF dc 0 ac 0.5 180
xyout_high VDD VSS VCM_DIFF VCM_DIFF yout_high_p yout_high_n yout_high_p yout_high_n VTUNE_HIGH VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vyout_high_p yout_high_p VCM_DIFF dc 0 ac 0.5
vyout_high_n yout_high_n VCM_DIFF dc 0 ac 0.5 180

* transconductance against input common mode
* Units with their outputs held at VCM by fixtures, so each hold source
* carries the short-circuit output current. Their inputs sit 5 mV below, at
* and 5 mV above VCM, at both window ends.
vcm_minus cm_minus VCM_DIFF dc -5m
vcm_plus cm_plus VCM_DIFF dc 5m
xgm_low_minus VDD VSS gm_low_minus_ip gm_low_minus_in gm_low_minus_p gm_low_minus_n gm_low_minus_p gm_low_minus_n VTUNE_LOW VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vdrive_low_minus_p gm_low_minus_ip cm_minus dc 0 ac 0.5
vdrive_low_minus_n gm_low_minus_in cm_minus dc 0 ac 0.5 180
vhold_low_minus_p gm_low_minus_p VCM_DIFF dc 0
vhold_low_minus_n gm_low_minus_n VCM_DIFF dc 0
xgm_low_middle VDD VSS gm_low_middle_ip gm_low_middle_in gm_low_middle_p gm_low_middle_n gm_low_middle_p gm_low_middle_n VTUNE_LOW VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vdrive_low_middle_p gm_low_middle_ip VCM_DIFF dc 0 ac 0.5
vdrive_low_middle_n gm_low_middle_in VCM_DIFF dc 0 ac 0.5 180
vhold_low_middle_p gm_low_middle_p VCM_DIFF dc 0
vhold_low_middle_n gm_low_middle_n VCM_DIFF dc 0
xgm_low_plus VDD VSS gm_low_plus_ip gm_low_plus_in gm_low_plus_p gm_low_plus_n gm_low_plus_p gm_low_plus_n VTUNE_LOW VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vdrive_low_plus_p gm_low_plus_ip cm_plus dc 0 ac 0.5
vdrive_low_plus_n gm_low_plus_in cm_plus dc 0 ac 0.5 180
vhold_low_plus_p gm_low_plus_p VCM_DIFF dc 0
vhold_low_plus_n gm_low_plus_n VCM_DIFF dc 0
xgm_high_minus VDD VSS gm_high_minus_ip gm_high_minus_in gm_high_minus_p gm_high_minus_n gm_high_minus_p gm_high_minus_n VTUNE_HIGH VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vdrive_high_minus_p gm_high_minus_ip cm_minus dc 0 ac 0.5
vdrive_high_minus_n gm_high_minus_in cm_minus dc 0 ac 0.5 180
vhold_high_minus_p gm_high_minus_p VCM_DIFF dc 0
vhold_high_minus_n gm_high_minus_n VCM_DIFF dc 0
xgm_high_middle VDD VSS gm_high_middle_ip gm_high_middle_in gm_high_middle_p gm_high_middle_n gm_high_middle_p gm_high_middle_n VTUNE_HIGH VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vdrive_high_middle_p gm_high_middle_ip VCM_DIFF dc 0 ac 0.5
vdrive_high_middle_n gm_high_middle_in VCM_DIFF dc 0 ac 0.5 180
vhold_high_middle_p gm_high_middle_p VCM_DIFF dc 0
vhold_high_middle_n gm_high_middle_n VCM_DIFF dc 0
xgm_high_plus VDD VSS gm_high_plus_ip gm_high_plus_in gm_high_plus_p gm_high_plus_n gm_high_plus_p gm_high_plus_n VTUNE_HIGH VCM_DIFF VBN_DIFF VBCN_DIFF VBCP_DIFF VBP_DIFF ota
vdrive_high_plus_p gm_high_plus_ip cm_plus dc 0 ac 0.5
vdrive_high_plus_n gm_high_plus_in cm_plus dc 0 ac 0.5 180
vhold_high_plus_p gm_high_plus_p VCM_DIFF dc 0
vhold_high_plus_n gm_high_plus_n VCM_DIFF dc 0

.control
set num_threads=1
ac dec 50 1 1e10

* loop gain and phase margin
* The returned common mode over the injected one, negated, is the loop gain.
* A failed meas keeps its old value, so each crossover starts at zero, and a
* unit without a crossover withholds pm_deg.
let worst = 1000
let voided = 0
foreach unit low_light high_light low_heavy high_heavy
  let loop_gain = -(v({$unit}_p) + v({$unit}_n)) / (v({$unit}_sp) + v({$unit}_sn))
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let crossover = 0
  meas ac crossover when loop_db=0 fall=1
  if crossover = 0
    let voided = 1
  else
    meas ac phase_at_crossover find loop_phase at=crossover
    let margin = 180 + phase_at_crossover
    let crossover_mhz = crossover / 1e6
    let dc_loop = loop_db[0]
    echo "cm_loop_db_$unit = $&dc_loop"
    echo "crossover_mhz_$unit = $&crossover_mhz"
    echo "pm_deg_$unit = $&margin"
    if margin < worst
      let worst = margin
    end
  end
end
if voided = 0
  echo "pm_deg = $&worst"
end

* Gm Rout at the window ends
* G is the short-circuit transconductance of the unit with its input at VCM,
* and the output conductance the real part of the differential admittance at
* 1 MHz. A gain-boosted cascode's gain falls above its own bandwidth, and that
* part can then turn negative, which moves the edge the other way by as much,
* so Gm Rout is read against its magnitude. Each end starts from zero, and an
* end whose currents are missing or whose conductance is under 1 fS
* withholds its figures.
let gm_rout = 1e12
let ends_read = 0
foreach end low high
  let transconductance = 0
  let admittance = 0
  let transconductance = i(vhold_{$end}_middle_p) - i(vhold_{$end}_middle_n)
  let admittance = i(vyout_{$end}_n) - i(vyout_{$end}_p)
  let g_real = real(transconductance)
  let g_imag = imag(transconductance)
  let y_real = real(admittance)
  let g_real_1m = 0
  let g_imag_1m = 0
  let y_real_1m = 0
  meas ac g_real_1m find g_real at=1e6
  meas ac g_imag_1m find g_imag at=1e6
  meas ac y_real_1m find y_real at=1e6
  if abs(y_real_1m) > 1e-15
    let ends_read = ends_read + 1
    let ratio = sqrt(g_real_1m^2 + g_imag_1m^2) / abs(y_real_1m)
    let gout_ns = y_real_1m * 1e9
    echo "gout_ns_$end = $&gout_ns"
    echo "gm_rout_$end = $&ratio"
    if ratio < gm_rout
      let gm_rout = ratio
    end
  end
end
if ends_read = 2
  echo "gm_rout = $&gm_rout"
end

* excess delay at 1 MHz
* The phase of the unit's transconductance at 1 MHz against its phase at the
* first point, as a time, and the later of the two ends. Each end starts from
* zero, so a missing or zero transconductance withholds the figure.
let delay_ns = -1e6
let ends_read = 0
foreach end low high
  let transconductance = 0
  let turned = 0
  let transconductance = i(vhold_{$end}_middle_p) - i(vhold_{$end}_middle_n)
  let turned = transconductance / transconductance[0]
  let turn_rad = cph(turned)
  let turn_1m = 1000
  meas ac turn_1m find turn_rad at=1e6
  if turn_1m < 1000
    let ends_read = ends_read + 1
    let delay_end = -turn_1m / (2 * pi * 1e6) * 1e9
    echo "delay_ns_$end = $&delay_end"
    if delay_end > delay_ns
      let delay_ns = delay_end
    end
  end
end
if ends_read = 2
  echo "delay_ns = $&delay_ns"
end

* Gm against input common mode
* The slope is the Gm change over the 10 mV step against the Gm at VCM, and
* the larger of the two window ends is printed with its sign.
* An end whose currents cannot be read withholds the figure.
let gm_cm_pct_per_mv = 0
let ends_read = 0
foreach end low high
  let gm_minus = 0
  let gm_middle = 0
  let gm_plus = 0
  let gm_minus = mag(i(vhold_{$end}_minus_p))
  let gm_middle = mag(i(vhold_{$end}_middle_p))
  let gm_plus = mag(i(vhold_{$end}_plus_p))
  if gm_minus[0] > 0 and gm_middle[0] > 0 and gm_plus[0] > 0
    let ends_read = ends_read + 1
    let slope = 100 * (gm_plus[0] - gm_minus[0]) / gm_middle[0] / 10
    echo "gm_cm_pct_per_mv_$end = $&slope"
    if abs(slope) > abs(gm_cm_pct_per_mv)
      let gm_cm_pct_per_mv = slope
    end
  end
end
if ends_read = 2
  echo "gm_cm_pct_per_mv = $&gm_cm_pct_per_mv"
end
.endc

.end
