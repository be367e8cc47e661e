MEGAF refstop bench: REF stopped for 20 us with EN high, then the cold path and relock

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
* The stimulus holds REF low from the falling edge at 150 us to the rising
* edge at 170.5 us, in phase with the clock before the stop.
vref_pulse ref_pulse 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
bref_drive ref_drive 0 v = (time > 150.2u && time < 170.2u) ? {vdd} : v(ref_pulse)
xref_driver REF ref_drive VDD_DRIVE VSS sg13g2_inv_1

* reset pulse and enable
vrst_n_drive rst_n_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xrst_n_driver RST_N rst_n_drive VDD_DRIVE VSS sg13g2_inv_1
ven_drive en_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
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
save v(VDD) v(EN) v(REF) v(READY) v(xmegaf.vtune) v(xmegaf.ref_ok) v(xmegaf.bias_en)
tran 10n 320u 0 20n uic

* loss and return of REF
* The last REF edge before the stop falls at 150 us and the first after it
* rises at 170.5 us.
meas tran supply_level find v(VDD) at=10u
let half = supply_level / 2
meas tran ready_low_time when v(READY)=$&half fall=1
meas tran ready_return_time when v(READY)=$&half rise=2
meas tran bias_en_stop find v(xmegaf.bias_en) at=165u
meas tran vtune_stop find v(xmegaf.vtune) at=170u
meas tran vtune_final avg v(xmegaf.vtune) from=305u to=320u
let ready_low_us = (ready_low_time - 150u) * 1e6
let ready_return_us = (ready_return_time - 170.5u) * 1e6
echo "ready_low_us = $&ready_low_us"
echo "ready_return_us = $&ready_return_us"
echo "bias_en_stopped_v = $&bias_en_stop"
echo "vtune_stopped_v = $&vtune_stop"
echo "vtune_v = $&vtune_final"
.endc

.end
