MEGAF wake bench: cold start, 100 us asleep, wake, and the slave response from READY on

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
* high at 3 us, asleep from 150 us to 250 us
ven_drive en_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 150u 0 150.002u {vdd} 250u {vdd} 250.002u 0)
xen_driver EN en_drive VDD_DRIVE VSS sg13g2_inv_1

* input of 50 mV differential at VCM through 1 kOhm per side
* The DC input shows the output still settling from the clamp at READY.
vin_p source_p VCM dc 25m
vin_n source_n VCM dc -25m
rin_p source_p INP 1k
rin_n source_n INN 1k

* macro with the rated load
xmegaf VDD VSS INP INN OUTP OUTN VCM REF EN RST_N READY megaf
xload_p OUTP VSS cap_cmim w=25.77u l=25.77u
xload_n OUTN VSS cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(VDD) v(EN) v(READY) v(OUTP) v(OUTN) v(xmegaf.vtune) v(xmegaf.xintegrator.ctune) i(vvdd)
tran 10n 280u 0 20n uic

* wake time and sleep current
meas tran supply_level find v(VDD) at=10u
let half = supply_level / 2
meas tran wake_time when v(EN)=$&half rise=2
meas tran ready_time when v(READY)=$&half rise=2
meas tran sleep_current avg i(vvdd) from=200u to=248u
let ready_us = (ready_time - wake_time) * 1e6
let sleep_ua = -sleep_current * 1e6
echo "ready_us = $&ready_us"
echo "sleep_ua = $&sleep_ua"

* droop of the held node
* Ctune holds the lock while the triode gates discharge in sleep, so the
* droop is read on Ctune at the wake, before the bias returns.
meas tran ctune_locked avg v(xmegaf.xintegrator.ctune) from=140u to=150u
meas tran ctune_wake find v(xmegaf.xintegrator.ctune) at=wake_time
let droop_mv = (ctune_wake - ctune_locked) * 1e3
echo "droop_mv = $&droop_mv"

* vtune window after READY
let window_end = ready_time + 20u
meas tran vtune_wake_low min v(xmegaf.vtune) from=$&ready_time to=$&window_end
meas tran vtune_wake_high max v(xmegaf.vtune) from=$&ready_time to=$&window_end
echo "vtune_wake_low_v = $&vtune_wake_low"
echo "vtune_wake_high_v = $&vtune_wake_high"

* output error at READY
* The output at READY against its mean over the last 10 us before sleep
let output = v(outp) - v(outn)
meas tran output_locked avg output from=140u to=150u
meas tran output_ready find output at=ready_time
let output_error_mv = abs(output_ready - output_locked) * 1e3
let output_locked_mv = output_locked * 1e3
echo "output_locked_mv = $&output_locked_mv"
echo "output_error_mv = $&output_error_mv"

* waveforms for the datasheet's curves
set wr_singlescale
set wr_vecnames
let ready_v = v(ready)
let en_v = v(en)
let vtune_v = v(xmegaf.vtune)
wrdata wake.txt output en_v ready_v vtune_v
.endc

.end
