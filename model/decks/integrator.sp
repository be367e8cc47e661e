MEGAF model block run: loop integrator offset and gain at the model's Vtune

* supply and bias
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* controls
* hold closed, preset open
vhold_drive hold_drive 0 0
xhold_driver HOLD hold_drive VDD VSS sg13g2_inv_1
vpreset_drive preset_drive 0 {vdd}
xpreset_driver PRESET preset_drive VDD VSS sg13g2_inv_1

* integrator held at the model's Vtune
* Bench fixture: a servo holds the gate line at its target through the
* integrator's input. Its pole near 1e-10 Hz leaves the loop open at the
* 10 mHz of the AC run, so that run gives the integrator's own gain.
vtarget target 0 @vtune@
eservo_drive servo_in 0 target gate 1
rservo servo_in servo 1e9
cservo servo 0 1
eservo_input input_bias VCM servo 0 1
vinput inp input_bias dc 0 ac 1
xintegrator VDD VSS inp VCM gate VPRESET HOLD PRESET VBN VBCN VBCP VBP EN integrator
* triode gates and wire of the macro
cgates gate VSS 2.1p
