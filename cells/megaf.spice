.subckt megaf VDD VSS INP INN OUTP OUTN VCM REF EN RST_N READY

* bias
xbias VDD VSS bias_en VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* sequencer and missing-REF detector
xsequencer VDD VSS REF EN RST_N ref_ok ref_run bias_en preset hold_sequence clamp_sequence ready_sequence sequencer
xrefdet VDD VSS REF ref_ok ref_run refdet

* ref_ok and ref_run gating
* The sequencer also resets on a low ref_ok and clears its hold on a low
* ref_run, but only through its bridges. These gates act on the switches
* directly, whether or not REF runs. A short gap opens the hold alone.
xhold_gate hold hold_sequence ref_ok ref_run VDD VSS sg13g2_and3_1
xready_gate READY ready_sequence ref_ok VDD VSS sg13g2_and2_1
xref_lost ref_lost ref_ok VDD VSS sg13g2_inv_1
xclamp_gate clamp clamp_sequence ref_lost VDD VSS sg13g2_or2_1

* tuning loop
* The detector's OUTP rises when the master is fast, so it feeds the
* integrator's inverting input.
xrefgen VDD VSS REF VDRP VDRN DRP DRN PH PHB refgen
xmaster VDD VSS DRP DRN master_p master_n VTUNE VCM VBN VBCN VBCP VBP master
xpd VDD VSS master_p master_n PH PHB filter_p filter_n pd
xintegrator VDD VSS filter_n filter_p VTUNE VPRESET hold preset VBN VBCN VBCP VBP bias_en integrator

* filter
xslave VDD VSS INP INN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP slave
xclamp VDD VSS OUTP OUTN clamp clamp

* wire estimates
* Vtune runs to all twelve OTAs across the macro.
cw_vtune VTUNE VSS 100f

* control lines
* about 10 fF of routing on each line between the sequencer, the detector,
* the gates and the blocks that they switch
cw_ref_ok ref_ok VSS 10f
cw_ref_run ref_run VSS 10f
cw_bias_en bias_en VSS 10f
cw_preset preset VSS 10f
cw_hold hold VSS 10f
cw_clamp clamp VSS 10f

.ends megaf
