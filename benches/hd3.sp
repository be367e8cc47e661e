MEGAF hd3 bench: slave distortion with the master at quadrature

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
.option method=gear reltol=1e-4 rshunt=1e12

* supply and enable
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1

* bias
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* tuning voltage fixture, set to quadrature below
vtune VTUNE 0 dc 0.55

* master with its detector and integrator load
vdrive_p drive_p VCM dc 0 ac 0.5
vdrive_n drive_n VCM dc 0 ac 0.5 180
rdrive_p drive_p DRP 3k
rdrive_n drive_n DRN 3k
vphase PH 0 {vdd}
vphase_bar PHB 0 0
xmaster VDD VSS DRP DRN MOP MON VTUNE VCM VBN VBCN VBCP VBP master
xpd VDD VSS MOP MON PH PHB FILTP FILTN pd
vhold HOLD 0 0
vpreset PRESET 0 0
xintegrator VDD VSS FILTP FILTN VTUNE_HELD VPRESET HOLD PRESET VBN VBCN VBCP VBP EN integrator

* slave input
* 150 mV peak-to-peak differential at 200 kHz through 1 kOhm per side at VCM,
* or shifted by input_shift within the 30 mV common-mode window
.param input_shift = 0
vin_p source_p VCM dc {input_shift} sin({input_shift} 37.5m 200k)
vin_n source_n VCM dc {input_shift} sin({input_shift} -37.5m 200k)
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

* transient over five input periods after 10 us of settling
* The stop is one step short of 35 us, so that the uniform grid holds
* exactly five periods and no repeated end sample.
save v(outp) v(outn) v(vcm) v(xslave.n1p) v(xslave.n1n)
+ v(xslave.xgin1.sp) v(xslave.xgin1.sn) v(xslave.xrs.sp) v(xslave.xrs.sn)
+ v(xslave.xg12.sp) v(xslave.xg12.sn) v(xslave.xg21.sp) v(xslave.xg21.sn)
+ v(xslave.xg23.sp) v(xslave.xg23.sn) v(xslave.xg32.sp) v(xslave.xg32.sn)
+ v(xslave.xrl.sp) v(xslave.xrl.sn)
tran 10n 34.99u 10u 10n

* third harmonic by correlation
* The window holds exactly five periods on a uniform grid, so the two
* correlations give each harmonic's amplitude with no leakage.
linearize
let output = v(outp) - v(outn)
let phase = 2 * pi * 200e3 * time
let first = 2 * sqrt(mean(output * cos(phase)) ^ 2 + mean(output * sin(phase)) ^ 2)
let third = 2 * sqrt(mean(output * cos(3 * phase)) ^ 2 + mean(output * sin(3 * phase)) ^ 2)
let hd3_dbc = db(third / first)
let output_peak_mv = first * 1e3
echo "output_peak_mv = $&output_peak_mv"
echo "hd3_dbc = $&hd3_dbc"

* headroom at the signal peaks
let tail_vds_min = vecmin(v(xslave.xgin1.sp))
foreach node xgin1.sn xrs.sp xrs.sn xg12.sp xg12.sn xg21.sp xg21.sn xg23.sp xg23.sn xg32.sp xg32.sn xrl.sp xrl.sn
  let node_min = vecmin(v(xslave.$node))
  if node_min < tail_vds_min
    let tail_vds_min = node_min
  end
end
let vcm_v = mean(v(vcm))
echo "vcm_v = $&vcm_v"
echo "tail_vds_min_v = $&tail_vds_min"
.endc

.end
