MEGAF cmfb bench: common-mode loops of the unit OTA in place, its Gm Rout and excess delay at the window ends

.include ../cells/ota.spice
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

* slave with its sense inputs apart
* The units, capacitors and wire estimates of cells/slave.spice, with the
* sense inputs of the units on each side of a node on a net of their own,
* so that one break a side opens the loops of every unit that drives the
* node. tests/test_cmfb_copies.py fails when a copy and its cell part.
.subckt slave_open VDD VSS INP INN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP n1p n1n n2p n2n
+ sense_n1p sense_n1n sense_n2p sense_n2n sense_outp sense_outn

* input transconductor
xgin1 VDD VSS INP INN n1p n1n sense_n1p sense_n1n VTUNE VCM VBN VBCN VBCP VBP ota
xgin2 VDD VSS INP INN n1p n1n sense_n1p sense_n1n VTUNE VCM VBN VBCN VBCP VBP ota

* source termination
xrs VDD VSS n1p n1n n1n n1p sense_n1n sense_n1p VTUNE VCM VBN VBCN VBCP VBP ota

* first gyrator
xg12 VDD VSS n2p n2n n1n n1p sense_n1n sense_n1p VTUNE VCM VBN VBCN VBCP VBP ota
xg21 VDD VSS n1p n1n n2p n2n sense_n2p sense_n2n VTUNE VCM VBN VBCN VBCP VBP ota

* second gyrator
xg23 VDD VSS OUTP OUTN n2n n2p sense_n2n sense_n2p VTUNE VCM VBN VBCN VBCP VBP ota
xg32 VDD VSS n2p n2n OUTP OUTN sense_outp sense_outn VTUNE VCM VBN VBCN VBCP VBP ota

* load termination
xrl VDD VSS OUTP OUTN OUTN OUTP sense_outn sense_outp VTUNE VCM VBN VBCN VBCP VBP ota

* ladder capacitors
xc1 n1p n1n VSS cap_c1
xc2 n2p n2n VSS cap_c2
xc3 OUTP OUTN VSS cap_c3

* wire estimates
cw1p n1p VSS 20f
cw1n n1n VSS 20f
cw2p n2p VSS 20f
cw2n n2n VSS 20f
cw3p OUTP VSS 20f
cw3n OUTN VSS 20f

.ends slave_open

* master with its sense inputs apart
.subckt master_open VDD VSS DRP DRN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP m1p m1n
+ sense_m1p sense_m1n sense_outp sense_outn

* first section
xa VDD VSS DRP DRN m1p m1n sense_m1p sense_m1n VTUNE VCM VBN VBCN VBCP VBP ota
xb VDD VSS m1p m1n m1n m1p sense_m1n sense_m1p VTUNE VCM VBN VBCN VBCP VBP ota

* second section
xc VDD VSS m1p m1n OUTP OUTN sense_outp sense_outn VTUNE VCM VBN VBCN VBCP VBP ota
xd VDD VSS OUTP OUTN OUTN OUTP sense_outn sense_outp VTUNE VCM VBN VBCN VBCP VBP ota

* section capacitors
xcm1a m1p m1n cap_cmim w=24.88u l=24.88u
xcm1b m1n m1p cap_cmim w=24.88u l=24.88u
xcm2a OUTP OUTN cap_cmim w=24.91u l=24.91u
xcm2b OUTN OUTP cap_cmim w=24.91u l=24.91u

* wire estimates
cw1p m1p VSS 30f
cw1n m1n VSS 30f
cw2p OUTP VSS 30f
cw2n OUTN VSS 30f

.ends master_open

* tuning of the loops in place, set to each window end below
vtune_loop VTUNE_LOOP 0 dc 0.55

* slave as used
* Inputs at VCM through 1 kOhm a side, the clamp open and the rated load.
rin_p VCM INP 1k
rin_n VCM INN 1k
xslave VDD VSS INP INN OUTP OUTN VTUNE_LOOP VCM VBN VBCN VBCP VBP n1p n1n n2p n2n
+ sense_n1p sense_n1n sense_n2p sense_n2n sense_outp sense_outn slave_open
vclamp CLAMP 0 0
xclamp VDD VSS OUTP OUTN CLAMP clamp
xload_p OUTP VSS cap_cmim w=25.77u l=25.77u
xload_n OUTN VSS cap_cmim w=25.77u l=25.77u

* master with its detector and integrator load
rdrive_p VCM DRP 3k
rdrive_n VCM DRN 3k
vphase PH 0 {vdd}
vphase_bar PHB 0 0
xmaster VDD VSS DRP DRN moutp moutn VTUNE_LOOP VCM VBN VBCN VBCP VBP m1p m1n
+ sense_m1p sense_m1n sense_moutp sense_moutn master_open
xpd VDD VSS moutp moutn PH PHB FILTP FILTN pd
vhold HOLD 0 0
vpreset PRESET 0 0
xintegrator VDD VSS FILTP FILTN VTUNE_HELD VPRESET HOLD PRESET VBN VBCN VBCP VBP EN integrator

* loop breaks
* Each side of a node feeds its units' sense net through a series source
* and a zero-volt ammeter, and a shunt current source feeds their junction.
* All are at zero but the pair that the control section turns on.
vbreak_n1_p break_n1p n1p dc 0 ac 0
vsense_n1_p break_n1p sense_n1p dc 0
ibreak_n1_p 0 break_n1p dc 0 ac 0
vbreak_n1_n break_n1n n1n dc 0 ac 0
vsense_n1_n break_n1n sense_n1n dc 0
ibreak_n1_n 0 break_n1n dc 0 ac 0

vbreak_n2_p break_n2p n2p dc 0 ac 0
vsense_n2_p break_n2p sense_n2p dc 0
ibreak_n2_p 0 break_n2p dc 0 ac 0
vbreak_n2_n break_n2n n2n dc 0 ac 0
vsense_n2_n break_n2n sense_n2n dc 0
ibreak_n2_n 0 break_n2n dc 0 ac 0

vbreak_out_p break_outp OUTP dc 0 ac 0
vsense_out_p break_outp sense_outp dc 0
ibreak_out_p 0 break_outp dc 0 ac 0
vbreak_out_n break_outn OUTN dc 0 ac 0
vsense_out_n break_outn sense_outn dc 0
ibreak_out_n 0 break_outn dc 0 ac 0

vbreak_m1_p break_m1p m1p dc 0 ac 0
vsense_m1_p break_m1p sense_m1p dc 0
ibreak_m1_p 0 break_m1p dc 0 ac 0
vbreak_m1_n break_m1n m1n dc 0 ac 0
vsense_m1_n break_m1n sense_m1n dc 0
ibreak_m1_n 0 break_m1n dc 0 ac 0

vbreak_mout_p break_moutp moutp dc 0 ac 0
vsense_mout_p break_moutp sense_moutp dc 0
ibreak_mout_p 0 break_moutp dc 0 ac 0
vbreak_mout_n break_moutn moutn dc 0 ac 0
vsense_mout_n break_moutn sense_moutn dc 0
ibreak_mout_n 0 break_moutn dc 0 ac 0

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

* common-mode loops in place
* For each node and window end, one run drives the series sources of the
* node's two sides and one the shunt current sources, both common mode, and
* each checks that its sources have injected one unit. Middlebrook's double
* injection joins the voltage ratio Tv and the current ratio Ti into the
* loop gain (Tv Ti - 1) / (Tv + Ti + 2), whatever the sense side loads.
* With its own loops open, n2 passes its common mode to n1 and to the output
* through the pairs' common-mode gain, and it returns in phase and outweighs
* the units' output conductance. Its loop gain then starts from -180 deg at
* DC, so the margin is the crossover phase's distance from -180 deg, taken
* within 180 deg either way.
* The running figures live in the constant plot, since every run opens a
* new one. A failed meas keeps its old value, so each figure starts from a
* sentinel, and a loop without a crossover or with a figure not read
* withholds pm_deg.
setplot const
let worst = 1000
let loops_read = 0
foreach end low high
  setplot const
  let vtune_end = -1
  let vtune_end = @vtune_{$end}[dc]
  if vtune_end > 0
    alter vtune_loop dc = $&vtune_end
    foreach node n1 n2 out m1 mout
      setplot const
      destroy all
      alter @vbreak_{$node}_p[acmag] = 1
      alter @vbreak_{$node}_n[acmag] = 1
      ac dec 50 1 1e10
      set voltage_plot = $curplot
      let voltage_ratio = -(v({$node}p) + v({$node}n)) / (v(sense_{$node}p) + v(sense_{$node}n))
      let voltage_error = abs(v(sense_{$node}p)[0] - v({$node}p)[0] - 1) + abs(v(sense_{$node}n)[0] - v({$node}n)[0] - 1)
      alter @vbreak_{$node}_p[acmag] = 0
      alter @vbreak_{$node}_n[acmag] = 0
      alter @ibreak_{$node}_p[acmag] = 1
      alter @ibreak_{$node}_n[acmag] = 1
      ac dec 50 1 1e10
      alter @ibreak_{$node}_p[acmag] = 0
      alter @ibreak_{$node}_n[acmag] = 0
      let current_ratio = (i(vbreak_{$node}_p) + i(vbreak_{$node}_n)) / (i(vsense_{$node}_p) + i(vsense_{$node}_n))
      let current_error = abs(i(vbreak_{$node}_p)[0] + i(vsense_{$node}_p)[0] - 1) + abs(i(vbreak_{$node}_n)[0] + i(vsense_{$node}_n)[0] - 1)
      let injection_error = 1
      let injection_error = {$voltage_plot}.voltage_error + current_error
      let loop_gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
      let loop_db = db(loop_gain)
      let loop_phase = 180 / pi * cph(loop_gain)
      let crossover = 0
      let phase_at_crossover = 1e6
      meas ac crossover when loop_db=0 fall=1
      if crossover > 0
        meas ac phase_at_crossover find loop_phase at=crossover
      end
      if phase_at_crossover < 1e6 and injection_error < 1e-6
        let margin = 180 + phase_at_crossover
        while margin > 180
          let margin = margin - 360
        end
        while margin <= -180
          let margin = margin + 360
        end
        let crossover_mhz = crossover / 1e6
        let dc_loop = loop_db[0]
        echo "cm_loop_db_{$node}_$end = $&dc_loop"
        echo "crossover_mhz_{$node}_$end = $&crossover_mhz"
        echo "pm_deg_{$node}_$end = $&margin"
        set margin_text = "$&margin"
        setplot const
        let loops_read = loops_read + 1
        if $margin_text < worst
          let worst = $margin_text
        end
      end
    end
  end
end
setplot const
if loops_read = 10
  echo "pm_deg = $&worst"
end
.endc

.end
