MEGAF lock bench: cold start of the whole macro, then the locked slave response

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
* 1 MHz from a kit inverter, so its edges are the 2 ns that a driver gives
vref_drive ref_drive 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
xref_driver REF ref_drive VDD_DRIVE VSS sg13g2_inv_1

* reset pulse and enable
vrst_n_drive rst_n_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xrst_n_driver RST_N rst_n_drive VDD_DRIVE VSS sg13g2_inv_1
ven_drive en_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
xen_driver EN en_drive VDD_DRIVE VSS sg13g2_inv_1

* input at VCM through 1 kOhm per side
* A tone of 150 mV peak-to-peak differential at 200 kHz starts at 165 us,
* after the lock's own figures are read, so that HD3 is taken at the Vtune
* where the loop holds the macro.
vin_p source_p VCM dc 0 sin(0 37.5m 200k 165u)
vin_n source_n VCM dc 0 sin(0 -37.5m 200k 165u)
rin_p source_p INP 1k
rin_n source_n INN 1k

* macro with the rated load
xmegaf VDD VSS INP INN OUTP OUTN VCM REF EN RST_N READY megaf
xload_p OUTP VSS cap_cmim w=25.77u l=25.77u
xload_n OUTN VSS cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(VDD) v(EN) v(READY) v(xmegaf.preset) v(xmegaf.vtune) i(vvdd) v(OUTP) v(OUTN)
* With a largest step of 20 ns the ff_cold run stopped at 67.5 us with a
* time step too small, on a REF edge. A 10 ns step runs through.
tran 10n 190u 0 10n uic

* cold start and supply
meas tran supply_level find v(VDD) at=10u
let half = supply_level / 2
meas tran en_time when v(EN)=$&half rise=1
meas tran ready_time when v(READY)=$&half rise=1
meas tran vtune_final avg v(xmegaf.vtune) from=150u to=165u
meas tran vtune_ripple pp v(xmegaf.vtune) from=150u to=165u
meas tran supply_current avg i(vvdd) from=150u to=165u
let supply_ua = -supply_current * 1e6
let ready_us = (ready_time - en_time) * 1e6
let vtune_ripple_mv = vtune_ripple * 1e3
echo "vtune_v = $&vtune_final"
echo "vtune_ripple_mv = $&vtune_ripple_mv"
echo "supply_ua = $&supply_ua"
echo "ready_us = $&ready_us"
echo "en_time_s = $&en_time"
echo "ready_time_s = $&ready_time"

* preset against lock
* Vtune at the end of the preset, when the hold closes, against the lock
meas tran preset_end when v(xmegaf.preset)=$&half fall=1
meas tran vtune_preset find v(xmegaf.vtune) at=preset_end
let preset_error_mv = (vtune_preset - vtune_final) * 1e3
echo "preset_error_mv = $&preset_error_mv"

* vtune record for the copy run
write vtune.raw v(xmegaf.vtune)

* third harmonic after lock
* Four whole periods of the tone from 5 us after its start, on a uniform grid,
* so that the two correlations give each harmonic with no leakage. The window
* bounds sit half a step inside the grid points to count each sample once.
linearize v(OUTP) v(OUTN)
let output = v(outp) - v(outn)
let inside = time gt 169.995e-6 and time lt 189.995e-6
let share = mean(inside)
let phase = 2 * pi * 200e3 * time
let first = 2 * sqrt(mean(output * inside * cos(phase)) ^ 2 + mean(output * inside * sin(phase)) ^ 2) / share
let third = 2 * sqrt(mean(output * inside * cos(3 * phase)) ^ 2 + mean(output * inside * sin(3 * phase)) ^ 2) / share
let hd3_dbc = db(third / first)
let output_peak_mv = first * 1e3
echo "output_peak_mv = $&output_peak_mv"
echo "hd3_dbc = $&hd3_dbc"
.endc

.end
