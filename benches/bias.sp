MEGAF bias start-up from enable and from a supply ramp, loaded by 12 unit OTAs

.include ../cells/bias.spice
.include ../cells/ota.spice
.option method=gear reltol=1e-4 rshunt=1e12

* supplies of the enable copy
* The bias, its loads and the drivers each have their own source, so the bias current is read alone.
vbias_e VDDB_E 0 {vdd}
vota_e VDDO 0 {vdd}
vdrive VDDD 0 {vdd}

* enable
* EN low until 5 us, then high, from a kit inverter with 2 ns edges
ven_drive en_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
xen_driver EN_E en_drive VDDD VSS sg13g2_inv_1
vvss VSS 0 0

* bias from enable
xbias_e VDDB_E VSS EN_E VBN_E VBCN_E VBCP_E VBP_E VCM_E VDRP_E VDRN_E VPRESET_E bias

* twelve unit OTAs as followers
* Each output pair is fed back to the inputs, so inputs and outputs sit at the common mode that the CMFB sets.
xoe1 VDDO VSS pe1 ne1 ne1 pe1 ne1 pe1 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe2 VDDO VSS pe2 ne2 ne2 pe2 ne2 pe2 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe3 VDDO VSS pe3 ne3 ne3 pe3 ne3 pe3 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe4 VDDO VSS pe4 ne4 ne4 pe4 ne4 pe4 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe5 VDDO VSS pe5 ne5 ne5 pe5 ne5 pe5 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe6 VDDO VSS pe6 ne6 ne6 pe6 ne6 pe6 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe7 VDDO VSS pe7 ne7 ne7 pe7 ne7 pe7 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe8 VDDO VSS pe8 ne8 ne8 pe8 ne8 pe8 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe9 VDDO VSS pe9 ne9 ne9 pe9 ne9 pe9 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe10 VDDO VSS pe10 ne10 ne10 pe10 ne10 pe10 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe11 VDDO VSS pe11 ne11 ne11 pe11 ne11 pe11 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota
xoe12 VDDO VSS pe12 ne12 ne12 pe12 ne12 pe12 vtune_e VCM_E VBN_E VBCN_E VBCP_E VBP_E ota

vtune_e_src vtune_e_in 0 0.55
rtune_e vtune_e_in vtune_e 1k

* integrator load
* a 6 uA tail on VBN and a cascoded PMOS output on VBP and VBCP, heavier than the integrator's own
xint_tail_e VDDO VBN_E VSS VSS sg13_lv_nmos w=12u l=4u ng=2
xint_load_e int_cp_e VBP_E VDDO VDDO sg13_lv_pmos w=6u l=2u ng=1
xint_casc_e int_out_e VBCP_E int_cp_e VDDO sg13_lv_pmos w=6u l=1u ng=1
vint_out_e int_out_e 0 0.55

* master drive through transmission gates
* Twenty cycles of a 1 MHz phase from 15 us swap two 50 fF inputs between the drive levels, as the
* reference buffer does.
vph_drive ph_drive 0 pwl(0 {vdd} 15u {vdd} 15.002u 0 15.5u 0 15.502u {vdd} 16u {vdd} 16.002u 0 16.5u 0
+ 16.502u {vdd} 17u {vdd} 17.002u 0 17.5u 0 17.502u {vdd} 18u {vdd} 18.002u 0 18.5u 0
+ 18.502u {vdd} 19u {vdd} 19.002u 0 19.5u 0 19.502u {vdd} 20u {vdd} 20.002u 0 20.5u 0
+ 20.502u {vdd} 21u {vdd} 21.002u 0 21.5u 0 21.502u {vdd} 22u {vdd} 22.002u 0 22.5u 0
+ 22.502u {vdd} 23u {vdd} 23.002u 0 23.5u 0 23.502u {vdd} 24u {vdd} 24.002u 0 24.5u 0
+ 24.502u {vdd} 25u {vdd} 25.002u 0 25.5u 0 25.502u {vdd} 26u {vdd} 26.002u 0 26.5u 0
+ 26.502u {vdd} 27u {vdd} 27.002u 0 27.5u 0 27.502u {vdd} 28u {vdd} 28.002u 0 28.5u 0
+ 28.502u {vdd} 29u {vdd} 29.002u 0 29.5u 0 29.502u {vdd} 30u {vdd} 30.002u 0 30.5u 0
+ 30.502u {vdd} 31u {vdd} 31.002u 0 31.5u 0 31.502u {vdd} 32u {vdd} 32.002u 0 32.5u 0
+ 32.502u {vdd} 33u {vdd} 33.002u 0 33.5u 0 33.502u {vdd} 34u {vdd} 34.002u 0 34.5u 0
+ 34.502u {vdd} 35u {vdd})
xph_inv1 phb ph_drive VDDD VSS sg13g2_inv_1
xph_inv2 ph phb VDDD VSS sg13g2_inv_1
xtg1n drive_p ph VDRP_E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg1p drive_p phb VDRP_E VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xtg2n drive_p phb VDRN_E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg2p drive_p ph VDRN_E VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xtg3n drive_n ph VDRN_E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg3p drive_n phb VDRN_E VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xtg4n drive_n phb VDRP_E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtg4p drive_n ph VDRP_E VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xcin_p drive_p VSS cap_cmim w=5.7u l=5.7u
xcin_n drive_n VSS cap_cmim w=5.7u l=5.7u

* supply ramp copy
* 0 to vdd in 100 us through 10 Ohm, EN tied high by a kit inverter on the same supply
vramp ramp 0 pwl(0 0 100u {vdd})
rramp ramp VDDR 10
xen_tie EN_R VSS VDDR VSS sg13g2_inv_1
xbias_r VDDR VSS EN_R VBN_R VBCN_R VBCP_R VBP_R VCM_R VDRP_R VDRN_R VPRESET_R bias
xor1 VDDR VSS pr1 nr1 nr1 pr1 nr1 pr1 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor2 VDDR VSS pr2 nr2 nr2 pr2 nr2 pr2 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor3 VDDR VSS pr3 nr3 nr3 pr3 nr3 pr3 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor4 VDDR VSS pr4 nr4 nr4 pr4 nr4 pr4 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor5 VDDR VSS pr5 nr5 nr5 pr5 nr5 pr5 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor6 VDDR VSS pr6 nr6 nr6 pr6 nr6 pr6 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor7 VDDR VSS pr7 nr7 nr7 pr7 nr7 pr7 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor8 VDDR VSS pr8 nr8 nr8 pr8 nr8 pr8 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor9 VDDR VSS pr9 nr9 nr9 pr9 nr9 pr9 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor10 VDDR VSS pr10 nr10 nr10 pr10 nr10 pr10 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor11 VDDR VSS pr11 nr11 nr11 pr11 nr11 pr11 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota
xor12 VDDR VSS pr12 nr12 nr12 pr12 nr12 pr12 vtune_r VCM_R VBN_R VBCN_R VBCP_R VBP_R ota

vtune_r_src vtune_r_in 0 0.55
rtune_r vtune_r_in vtune_r 1k
xint_tail_r VDDR VBN_R VSS VSS sg13_lv_nmos w=12u l=4u ng=2
xint_load_r int_cp_r VBP_R VDDR VDDR sg13_lv_pmos w=6u l=2u ng=1
xint_casc_r int_out_r VBCP_R int_cp_r VDDR sg13_lv_pmos w=6u l=1u ng=1
vint_out_r int_out_r 0 0.55

.control
set num_threads=1
save v(VDDD) v(EN_E) v(VDDR) i(vbias_e) v(xbias_e.sr) v(xbias_r.sr)
+ v(VBN_E) v(VBCN_E) v(xbias_e.vbcn_reference) v(VBCP_E) v(VBP_E) v(VCM_E) v(VDRP_E) v(VDRN_E) v(VPRESET_E)
+ v(VBN_R) v(VCM_R) v(VPRESET_R) @n.xor1.xmt1.nsg13_lv_nmos[ids]
+ @n.xoe1.xmt1.nsg13_lv_nmos[ids] @n.xoe1.xmt2.nsg13_lv_nmos[ids] v(pe1) v(ne1) @n.xoe2.xmt1.nsg13_lv_nmos[ids] @n.xoe2.xmt2.nsg13_lv_nmos[ids] v(pe2) v(ne2) @n.xoe3.xmt1.nsg13_lv_nmos[ids] @n.xoe3.xmt2.nsg13_lv_nmos[ids] v(pe3) v(ne3) @n.xoe4.xmt1.nsg13_lv_nmos[ids] @n.xoe4.xmt2.nsg13_lv_nmos[ids] v(pe4) v(ne4) @n.xoe5.xmt1.nsg13_lv_nmos[ids] @n.xoe5.xmt2.nsg13_lv_nmos[ids] v(pe5) v(ne5) @n.xoe6.xmt1.nsg13_lv_nmos[ids] @n.xoe6.xmt2.nsg13_lv_nmos[ids] v(pe6) v(ne6) @n.xoe7.xmt1.nsg13_lv_nmos[ids] @n.xoe7.xmt2.nsg13_lv_nmos[ids] v(pe7) v(ne7) @n.xoe8.xmt1.nsg13_lv_nmos[ids] @n.xoe8.xmt2.nsg13_lv_nmos[ids] v(pe8) v(ne8) @n.xoe9.xmt1.nsg13_lv_nmos[ids] @n.xoe9.xmt2.nsg13_lv_nmos[ids] v(pe9) v(ne9) @n.xoe10.xmt1.nsg13_lv_nmos[ids] @n.xoe10.xmt2.nsg13_lv_nmos[ids] v(pe10) v(ne10) @n.xoe11.xmt1.nsg13_lv_nmos[ids] @n.xoe11.xmt2.nsg13_lv_nmos[ids] v(pe11) v(ne11) @n.xoe12.xmt1.nsg13_lv_nmos[ids] @n.xoe12.xmt2.nsg13_lv_nmos[ids] v(pe12) v(ne12)
tran 10n 115u 0 100n

* figures are read with sentinels first, since a failed meas keeps its old value
let vsup = v(VDDD)[0]
let half = vsup/2
let vdd90 = 0.9*vsup

* start from enable
* The reference is the beta multiplier's own current, read as the voltage on its R1.
let t_en = 0
meas tran t_en when v(EN_E)=$&half rise=1
let ref_final_e = 0
meas tran ref_final_e avg v(xbias_e.sr) from=30u to=35u
let ref90_e = 0.9*ref_final_e
let t90_e = 1
meas tran t90_e when v(xbias_e.sr)=$&ref90_e rise=1 from=5u
let start_enable_us = (t90_e - t_en)*1e6

* tail settling after enable, on one OTA before the drive starts
let tail_end = 0
meas tran tail_end find @n.xoe1.xmt1.nsg13_lv_nmos[ids] at=14u
let tail90 = 0.9*tail_end
let t_tail90 = 1
meas tran t_tail90 when @n.xoe1.xmt1.nsg13_lv_nmos[ids]=$&tail90 rise=1 from=5u
let tail_settle_us = (t_tail90 - t_en)*1e6

* start from the supply ramp
* timed from the supply passing 90% of its final value, and zero when the current is there first,
* with the supply at which the current reached 90% printed beside it
let t_vdd90 = 0
meas tran t_vdd90 when v(VDDR)=$&vdd90 rise=1
let ref_final_r = 0
meas tran ref_final_r avg v(xbias_r.sr) from=110u to=115u
let ref90_r = 0.9*ref_final_r
let t90_r = 1
meas tran t90_r when v(xbias_r.sr)=$&ref90_r rise=1
let start_ramp_us = (t90_r - t_vdd90)*1e6
if start_ramp_us lt 0
  let start_ramp_us = 0
end
let vdd_at_t90 = 0
meas tran vdd_at_t90 find v(VDDR) at=$&t90_r
let ramp_vdd_at_start_v = vdd_at_t90
let start_us = start_enable_us
if start_ramp_us gt start_us
  let start_us = start_ramp_us
end

* bias current, off and on
let off_i = 1
meas tran off_i avg i(vbias_e) from=1u to=4.9u
let bias_off_na = -off_i*1e9
let on_i = 0
meas tran on_i avg i(vbias_e) from=30u to=35u
let bias_ua = -on_i*1e6

* bias lines at the end of the run
let vcm_end = 0
meas tran vcm_end avg v(VCM_E) from=30u to=35u
let vdrp_end = 0
meas tran vdrp_end avg v(VDRP_E) from=30u to=35u
let vdrn_end = 0
meas tran vdrn_end avg v(VDRN_E) from=30u to=35u
let vpreset_v = 0
meas tran vpreset_v avg v(VPRESET_E) from=30u to=35u
let vbn_v = 0
meas tran vbn_v avg v(VBN_E) from=30u to=35u
let vbcn_v = 0
meas tran vbcn_v avg v(VBCN_E) from=30u to=35u
let vbcp_v = 0
meas tran vbcp_v avg v(VBCP_E) from=30u to=35u
let vbp_v = 0
meas tran vbp_v avg v(VBP_E) from=30u to=35u
let vdrp_minus_vdrn_mv = (vdrp_end - vdrn_end)*1e3

* bias line settling after enable
* Each line's settling time is the last time from enable to 30 us at which it lies more than
* 5 mV from its final value, since a wake raises READY 3 us after bias_en. A line that never
* comes within the band reads 25 us.
let window = (time gt t_en) * (time lt 30u)
let vbn_settle_us = (vecmax(time * window * (abs(v(VBN_E) - vbn_v) gt 5e-3)) - t_en)*1e6
let vbcn_settle_us = (vecmax(time * window * (abs(v(VBCN_E) - vbcn_v) gt 5e-3)) - t_en)*1e6
let vbcp_settle_us = (vecmax(time * window * (abs(v(VBCP_E) - vbcp_v) gt 5e-3)) - t_en)*1e6
let vbp_settle_us = (vecmax(time * window * (abs(v(VBP_E) - vbp_v) gt 5e-3)) - t_en)*1e6

* slowest line
let line_settle_us = vbn_settle_us
if vbcn_settle_us gt line_settle_us
  let line_settle_us = vbcn_settle_us
end
if vbcp_settle_us gt line_settle_us
  let line_settle_us = vbcp_settle_us
end
if vbp_settle_us gt line_settle_us
  let line_settle_us = vbp_settle_us
end

* cascode buffer offset
let vbcn_reference_end = 0
meas tran vbcn_reference_end avg v(xbias_e.vbcn_reference) from=30u to=35u
let vbcn_offset_mv = (vbcn_v - vbcn_reference_end)*1e3

* kickback of the switched drive
let drp_pp = 1
meas tran drp_pp pp v(VDRP_E) from=30u to=35u
let drn_pp = 1
meas tran drn_pp pp v(VDRN_E) from=30u to=35u
let cm_pp = 1
meas tran cm_pp pp v(VCM_E) from=30u to=35u
let kick_mv = drp_pp*1e3
if drn_pp*1e3 gt kick_mv
  let kick_mv = drn_pp*1e3
end
let vcm_kick_mv = cm_pp*1e3

* tails and output common mode of the twelve OTAs
let tails = vector(24)*0
let ocm = vector(12)*0
let tail_a = 0
let tail_b = 0
let out_p = 0
let out_n = 0
  meas tran tail_a find @n.xoe1.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe1.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe1) at=33u
  meas tran out_n find v(ne1) at=33u
  let tails[0] = tail_a
  let tails[1] = tail_b
  let ocm[0] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe2.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe2.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe2) at=33u
  meas tran out_n find v(ne2) at=33u
  let tails[2] = tail_a
  let tails[3] = tail_b
  let ocm[1] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe3.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe3.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe3) at=33u
  meas tran out_n find v(ne3) at=33u
  let tails[4] = tail_a
  let tails[5] = tail_b
  let ocm[2] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe4.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe4.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe4) at=33u
  meas tran out_n find v(ne4) at=33u
  let tails[6] = tail_a
  let tails[7] = tail_b
  let ocm[3] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe5.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe5.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe5) at=33u
  meas tran out_n find v(ne5) at=33u
  let tails[8] = tail_a
  let tails[9] = tail_b
  let ocm[4] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe6.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe6.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe6) at=33u
  meas tran out_n find v(ne6) at=33u
  let tails[10] = tail_a
  let tails[11] = tail_b
  let ocm[5] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe7.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe7.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe7) at=33u
  meas tran out_n find v(ne7) at=33u
  let tails[12] = tail_a
  let tails[13] = tail_b
  let ocm[6] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe8.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe8.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe8) at=33u
  meas tran out_n find v(ne8) at=33u
  let tails[14] = tail_a
  let tails[15] = tail_b
  let ocm[7] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe9.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe9.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe9) at=33u
  meas tran out_n find v(ne9) at=33u
  let tails[16] = tail_a
  let tails[17] = tail_b
  let ocm[8] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe10.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe10.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe10) at=33u
  meas tran out_n find v(ne10) at=33u
  let tails[18] = tail_a
  let tails[19] = tail_b
  let ocm[9] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe11.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe11.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe11) at=33u
  meas tran out_n find v(ne11) at=33u
  let tails[20] = tail_a
  let tails[21] = tail_b
  let ocm[10] = (out_p + out_n)/2 - vcm_end
  meas tran tail_a find @n.xoe12.xmt1.nsg13_lv_nmos[ids] at=33u
  meas tran tail_b find @n.xoe12.xmt2.nsg13_lv_nmos[ids] at=33u
  meas tran out_p find v(pe12) at=33u
  meas tran out_n find v(ne12) at=33u
  let tails[22] = tail_a
  let tails[23] = tail_b
  let ocm[11] = (out_p + out_n)/2 - vcm_end
let tail_ua = mean(tails)*1e6
let tail_min_ua = vecmin(tails)*1e6
let tail_max_ua = vecmax(tails)*1e6
let ocm_err_mv = vecmax(abs(ocm))*1e3
let tail_ramp_ua = 0
meas tran tail_ramp_ua find @n.xor1.xmt1.nsg13_lv_nmos[ids] at=113u
let tail_ramp_ua = tail_ramp_ua*1e6

echo "start_us = $&start_us"
echo "start_enable_us = $&start_enable_us"
echo "start_ramp_us = $&start_ramp_us"
echo "tail_settle_us = $&tail_settle_us"
echo "vbn_settle_us = $&vbn_settle_us"
echo "vbcn_settle_us = $&vbcn_settle_us"
echo "vbcp_settle_us = $&vbcp_settle_us"
echo "vbp_settle_us = $&vbp_settle_us"
echo "line_settle_us = $&line_settle_us"
echo "vbcn_offset_mv = $&vbcn_offset_mv"
echo "ramp_vdd_at_start_v = $&ramp_vdd_at_start_v"
echo "tail_ua = $&tail_ua"
echo "tail_min_ua = $&tail_min_ua"
echo "tail_max_ua = $&tail_max_ua"
echo "tail_ramp_ua = $&tail_ramp_ua"
echo "ocm_err_mv = $&ocm_err_mv"
echo "vcm_v = $&vcm_end"
echo "vdrp_minus_vdrn_mv = $&vdrp_minus_vdrn_mv"
echo "kick_mv = $&kick_mv"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vpreset_v = $&vpreset_v"
echo "vbn_v = $&vbn_v"
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"
echo "vbp_v = $&vbp_v"
echo "bias_ua = $&bias_ua"
echo "bias_off_na = $&bias_off_na"

* pair transconductance
* The gm of one pair device of the first OTA, whose inputs sit at the common
* mode that its CMFB sets, at the end of the run. It gives the ratio of the
* slow hot corner to the fast cold one.
let pair_gm_us = 0
let pair_gm_us = @n.xoe1.xm1.nsg13_lv_nmos[gm] * 1e6
if pair_gm_us > 0
  echo "pair_gm_us = $&pair_gm_us"
end
.endc

.end
