MEGAF refgap bench: one missing REF pulse with READY high, then REF stopping together with EN

.include ../cells/ota.spice
.include ../cells/slave.spice
.include ../cells/cap_c1.spice
.include ../cells/cap_c2.spice
.include ../cells/cap_c3.spice
.include ../cells/master.spice
.include ../cells/refgen.spice
.include ../cells/pd.spice
.include ../cells/integrator.spice
.include ../cells/bias.spice
.include ../cells/clamp.spice
.include ../cells/refdet.spice
.include ../cells/sequencer.spice
.include ../cells/megaf.spice
.option method=gear reltol=1e-4 rshunt=1e12

* supplies
* The drivers of REF, RST_N and EN have their own supply, so that the
* macro's current is read alone. The macro's supply ramps up in 1 us, and the
* transient starts from that power-up rather than from an operating point,
* which the self-biased blocks leave ambiguous.
vvdd VDD 0 pwl(0 0 1u {vdd})
vvss VSS 0 0
vvdd_drive VDD_DRIVE 0 {vdd}

* reference clock
* 1 MHz from a kit inverter, so its edges are the 2 ns that a driver gives.
* REF falls at every whole microsecond and rises half a microsecond later.
* The drive skips the rising edge at 150.5 us, a gap of 1.5 us, and stops
* REF low from 200 us on, as EN falls.
vref_pulse ref_pulse 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
bref_drive ref_drive 0 v = (time > 150.2u && time < 151.2u) || time > 200.2u ? {vdd} : v(ref_pulse)
xref_driver REF ref_drive VDD_DRIVE VSS sg13g2_inv_1

* reset pulse and enable
* EN falls at 200 us, on the last REF edge
vrst_n_drive rst_n_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xrst_n_driver RST_N rst_n_drive VDD_DRIVE VSS sg13g2_inv_1
ven_drive en_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 200u 0 200.002u {vdd})
xen_driver EN en_drive VDD_DRIVE VSS sg13g2_inv_1

* input at VCM through 1 kOhm per side
rin_p VCM INP 1k
rin_n VCM INN 1k

* macro with the rated load
xmegaf VDD VSS INP INN OUTP OUTN VCM REF EN RST_N READY megaf
xload_p OUTP VSS cap_cmim w=25.77u l=25.77u
xload_n OUTN VSS cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(VDD) v(READY) v(xmegaf.vtune) v(xmegaf.bias_en) i(vvdd)
tran 10n 250u 0 20n uic

* vtune window around the missing pulse
* READY must stay high, and the copy takes the edge at both ends of the
* Vtune that the gap leaves, from the last edge before it to 25 us later.
meas tran ready_gap_min min v(READY) from=150u to=175u
meas tran vtune_gap_low min v(xmegaf.vtune) from=150u to=175u
meas tran vtune_gap_high max v(xmegaf.vtune) from=150u to=175u
let ready_gap_min_v = ready_gap_min
let vtune_gap_mv = (vtune_gap_high - vtune_gap_low) * 1e3
echo "ready_gap_min_v = $&ready_gap_min_v"
echo "vtune_gap_low_v = $&vtune_gap_low"
echo "vtune_gap_high_v = $&vtune_gap_high"
echo "vtune_gap_mv = $&vtune_gap_mv"

* sleep after REF stops with EN
* REF stops as EN falls, so the sequencer sees neither edge. The detector's
* long gap must still put the macro to sleep.
meas tran bias_en_stopped find v(xmegaf.bias_en) at=230u
meas tran sleep_current avg i(vvdd) from=230u to=250u
let sleep_ua = -sleep_current * 1e6
echo "bias_en_stopped_v = $&bias_en_stopped"
echo "sleep_ua = $&sleep_ua"
.endc

.end
