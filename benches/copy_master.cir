* master copy for the residual tuning error
* A copy of the master shares the slave copy's Vtune. The copy run bisects
* Vtune to its detector null, with the master loaded by its detector and the
* integrator's input gates as in the quadrature bench, and compares the slave
* copy's edge there with the edge at the macro's lock. It needs the slave
* copy's fixtures beside it.
vdrive_p drive_p VCM_COPY dc 0 ac 0.5
vdrive_n drive_n VCM_COPY dc 0 ac 0.5 180
rdrive_p drive_p DRP 3k
rdrive_n drive_n DRN 3k
vphase_copy PH_COPY 0 {vdd}
vphase_bar_copy PHB_COPY 0 0
xmaster_copy VDD_COPY VSS DRP DRN MOP MON VTUNE_COPY VCM_COPY VBN_COPY VBCN_COPY VBCP_COPY VBP_COPY master
xpd_copy VDD_COPY VSS MOP MON PH_COPY PHB_COPY FILTP_COPY FILTN_COPY pd
vhold_copy HOLD_COPY 0 0
vpreset_copy PRESET_COPY 0 0
xintegrator_copy VDD_COPY VSS FILTP_COPY FILTN_COPY VTUNE_HELD_COPY VPRESET_COPY HOLD_COPY PRESET_COPY VBN_COPY VBCN_COPY VBCP_COPY VBP_COPY EN_COPY integrator
