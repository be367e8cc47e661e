MEGAF cmfb bench: common-mode loop of the unit OTA and its Gm Rout at the window ends

.include ../cells/ota.spice
.include ../cells/bias.spice

* supply and enable
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1

* bias
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* window ends
* The bottom is the triode threshold, the top is 0.1 V under the supply.
vtune_low VTUNE_LOW 0 dc 0.40
vtune_high VTUNE_HIGH 0 dc {vdd - 0.1}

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

* differential gain at the window ends
* With the outputs open, loaded by the next unit's input, the DC gain is Gm Rout.
vgain_p gain_source_p VCM dc 0 ac 0.5
vgain_n gain_source_n VCM dc 0 ac 0.5 180
rgain_p gain_source_p gain_in_p 1k
rgain_n gain_source_n gain_in_n 1k
xgain_low VDD VSS gain_in_p gain_in_n gain_low_p gain_low_n gain_low_p gain_low_n VTUNE_LOW VCM VBN VBCN VBCP VBP ota
xgain_low_next VDD VSS gain_low_p gain_low_n next_c_p next_c_n next_c_p next_c_n VTUNE_LOW VCM VBN VBCN VBCP VBP ota
xgain_high VDD VSS gain_in_p gain_in_n gain_high_p gain_high_n gain_high_p gain_high_n VTUNE_HIGH VCM VBN VBCN VBCP VBP ota
xgain_high_next VDD VSS gain_high_p gain_high_n next_d_p next_d_n next_d_p next_d_n VTUNE_HIGH VCM VBN VBCN VBCP VBP ota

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
let gain_low = mag((v(gain_low_p) - v(gain_low_n)) / (v(gain_in_p) - v(gain_in_n)))
let gain_high = mag((v(gain_high_p) - v(gain_high_n)) / (v(gain_in_p) - v(gain_in_n)))
let gm_rout_low = gain_low[0]
let gm_rout_high = gain_high[0]
echo "gm_rout_low = $&gm_rout_low"
echo "gm_rout_high = $&gm_rout_high"
.endc

.end
