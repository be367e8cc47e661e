MEGAF model block run: unit OTA admittances, common mode, distortion and mismatch sensitivity

* supply and bias
* The macro's own bias, enabled by a kit inverter.
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias
vtune VTUNE 0 dc 0.6

* common-mode level for the fixtures
* Bench fixture: an ideal copy of VCM, so that the held ports' currents do
* not load the bias's VCM output.
evcm VCM_COPY 0 VCM 0 1

* self-terminated unit
* Its outputs drive its own inputs crossed, as the slave's terminations do,
* so its output common mode is that of a ladder node.
xself VDD VSS selfp selfn selfn selfp selfn selfp VTUNE VCM VBN VBCN VBCP VBP ota

* unit driven at its inputs
* Bench fixture: its ports sit on sources at the node level that xself finds,
* with the outputs held, so the output currents give the transadmittance.
vin_inp in_inp VCM_COPY dc 0 ac 0.5
vin_inn in_inn VCM_COPY dc 0 ac 0.5 180
vin_outp in_outp VCM_COPY dc 0
vin_outn in_outn VCM_COPY dc 0
xin VDD VSS in_inp in_inn in_outp in_outn in_outp in_outn VTUNE VCM VBN VBCN VBCP VBP ota

* unit driven at its outputs
vout_inp out_inp VCM_COPY dc 0
vout_inn out_inn VCM_COPY dc 0
vout_outp out_outp VCM_COPY dc 0 ac 0.5
vout_outn out_outn VCM_COPY dc 0 ac 0.5 180
xout VDD VSS out_inp out_inn out_outp out_outn out_outp out_outn VTUNE VCM VBN VBCN VBCP VBP ota

* unit swept at its inputs
* Bench fixture: one source sets the differential input and a mirror gives
* its negative, about the node level on vlevel.
vlevel level VCM_COPY dc 0
vsweep sweep_inp level dc 0
esweep sweep_inn level sweep_inp level -1
vsweep_outp sweep_outp level dc 0
vsweep_outn sweep_outn level dc 0
xsweep VDD VSS sweep_inp sweep_inn sweep_outp sweep_outn sweep_outp sweep_outn VTUNE VCM VBN VBCN VBCP VBP ota

* unit for noise
* Noiseless 100 kOhm loads to the node level, so only the unit's own
* devices and its bias make noise.
vnoise_level noise_level VCM_COPY dc 0
vnoise noise_inp noise_level dc 0 ac 1
vnoise_inn noise_inn noise_level dc 0
rnoise_p noise_outp noise_level 100k noisy=0
rnoise_n noise_outn noise_level 100k noisy=0
xnoise VDD VSS noise_inp noise_inn noise_outp noise_outn noise_outp noise_outn VTUNE VCM VBN VBCN VBCP VBP ota
