* slave copy for the response
* The copy, its bias and the source on its Vtune are measurement fixtures of
* the copy run that benches/slave_copy.py makes after a whole-macro transient.
* That run drops the macro, adds these lines, sets the source by alter to a
* Vtune that the macro's loop reached, and takes the copy's response in AC.
* The fixtures stay out of the transient itself, where their devices would be
* evaluated at every step for nothing. The bias is off until the copy run's
* control turns it on.
vvdd_copy VDD_COPY 0 {vdd}
ven_copy_drive en_copy_drive 0 {vdd}
xen_copy_driver EN_COPY en_copy_drive VDD_COPY VSS sg13g2_inv_1
xbias_copy VDD_COPY VSS EN_COPY VBN_COPY VBCN_COPY VBCP_COPY VBP_COPY VCM_COPY VDRP_COPY VDRN_COPY VPRESET_COPY bias
vtune VTUNE_COPY 0 dc 0
vcopy_p copy_source_p VCM_COPY dc 0 ac 0.5
vcopy_n copy_source_n VCM_COPY dc 0 ac 0.5 180
rcopy_p copy_source_p COPY_INP 1k
rcopy_n copy_source_n COPY_INN 1k
xslave_copy VDD_COPY VSS COPY_INP COPY_INN COPY_OUTP COPY_OUTN VTUNE_COPY VCM_COPY VBN_COPY VBCN_COPY VBCP_COPY VBP_COPY slave
vclamp_copy CLAMP_COPY 0 0
xclamp_copy VDD_COPY VSS COPY_OUTP COPY_OUTN CLAMP_COPY clamp
xload_copy_p COPY_OUTP VSS cap_cmim w=25.77u l=25.77u
xload_copy_n COPY_OUTN VSS cap_cmim w=25.77u l=25.77u
