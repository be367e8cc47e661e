.subckt refgen VDD VSS REF VDRP VDRN DRP DRN PH PHB

* input inverter
xinput ref_n REF VDD VSS sg13g2_inv_1

* phase split
* The always-on pass gate in the PH path matches the second inverter in the
* PHB path, so both phases leave the input edge after two stages.
xsplit ref_buffered ref_n VDD VSS sg13g2_inv_1
xmatch_n ref_n VDD ph_in VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xmatch_p ref_n VSS ph_in VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* phase drivers
* each phase drives eight switch gates here and eight in the phase detector
xdriver_ph PH ph_in VDD VSS sg13g2_inv_2
xdriver_phb PHB ref_buffered VDD VSS sg13g2_inv_2

* drive switches
* Both devices sit near their threshold at 1.08 V with the levels at mid
* supply. The length of 0.3 um follows the clamp switches, where it lowers
* the on-resistance against 0.13 um.
xpos_n DRP PH VDRP VSS sg13_lv_nmos w=1u l=0.3u ng=1
xpos_p DRP PHB VDRP VDD sg13_lv_pmos w=2u l=0.3u ng=1
xneg_n DRN PH VDRN VSS sg13_lv_nmos w=1u l=0.3u ng=1
xneg_p DRN PHB VDRN VDD sg13_lv_pmos w=2u l=0.3u ng=1

* swapped drive switches
xpos_swap_n DRP PHB VDRN VSS sg13_lv_nmos w=1u l=0.3u ng=1
xpos_swap_p DRP PH VDRN VDD sg13_lv_pmos w=2u l=0.3u ng=1
xneg_swap_n DRN PHB VDRP VSS sg13_lv_nmos w=1u l=0.3u ng=1
xneg_swap_p DRN PH VDRP VDD sg13_lv_pmos w=2u l=0.3u ng=1

.ends refgen
