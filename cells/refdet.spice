.subckt refdet VDD VSS REF REF_OK REF_RUN

* current reference
* A PMOS beta multiplier with a width ratio of 8 and a triode PMOS as its
* resistor. The triode channel is kept to 100 um because its gate oxide,
* which sees the full supply, leaks a share of the reference current.
xreference_diode bias_p bias_p VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
xreference_wide bias_n bias_p degeneration VDD sg13_lv_pmos w=2.4u l=2u ng=1
xresistor_1 degeneration VSS resistor_1 VDD sg13_lv_pmos w=0.15u l=25u ng=1
xresistor_2 resistor_1 VSS resistor_2 VDD sg13_lv_pmos w=0.15u l=25u ng=1
xresistor_3 resistor_2 VSS resistor_3 VDD sg13_lv_pmos w=0.15u l=25u ng=1
xresistor_4 resistor_3 VSS VDD VDD sg13_lv_pmos w=0.15u l=25u ng=1
* A long narrow NMOS keeps the mirror above its own off current at 125 C,
* where a wide one near 1 um length conducts nA at zero gate voltage.
xmirror_diode bias_n bias_n VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1
xmirror bias_p bias_n VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1

* start-up
* The capacitor lifts bias_n as the supply comes up. The off PMOS pair leaks
* a little current into bias_n, so the zero-current state is no DC solution.
xstart_capacitor VDD bias_n cap_cmim w=3u l=3u
xstart_leak_1 bias_n VDD start_leak VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xstart_leak_2 start_leak VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* reference complement
* minimum short devices, stacked to cut the off current at 125 C
xref_n_n1 ref_n REF ref_n_source VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xref_n_n2 ref_n_source REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xref_n_p1 ref_n REF ref_n_drain VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xref_n_p2 ref_n_drain REF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* ramp while REF is low
* The source copies half the reference current. The capacitor sets the gap
* near 2 us at typical with the threshold at half the supply.
xsource_low ramp_low bias_p VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1
xreset_low ramp_low REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcapacitor_low ramp_low VSS cap_cmim w=2.4u l=2.4u
* wire estimate
cwire_low ramp_low VSS 2f

* ramp while REF is high
xsource_high ramp_high bias_p VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1
xreset_high ramp_high ref_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcapacitor_high ramp_high VSS cap_cmim w=2.4u l=2.4u
* wire estimate
cwire_high ramp_high VSS 2f

* half-supply threshold
* Four equal PMOS diodes, each in its own well, split the supply evenly. The
* 60 um length holds their current to a few nA at 125 C. The capacitors hold
* the node against the comparator's kickback.
xdivider_1 threshold_3 threshold_3 VDD threshold_3 sg13_lv_pmos w=0.15u l=60u ng=1
xdivider_2 threshold threshold threshold_3 threshold sg13_lv_pmos w=0.15u l=60u ng=1
xdivider_3 threshold_1 threshold_1 threshold threshold_1 sg13_lv_pmos w=0.15u l=60u ng=1
xdivider_4 VSS VSS threshold_1 VSS sg13_lv_pmos w=0.15u l=60u ng=1
xhold_top VDD threshold cap_cmim w=3u l=3u
xhold_bottom threshold VSS cap_cmim w=3u l=3u

* comparator
* Either ramp above the threshold steers the tail into the mirror diode.
* The tail has half the width of the reference mirror.
xinput_low mirror ramp_low tail VSS sg13_lv_nmos w=0.5u l=1u ng=1
xinput_high mirror ramp_high tail VSS sg13_lv_nmos w=0.5u l=1u ng=1
xinput_threshold compare threshold tail VSS sg13_lv_nmos w=0.5u l=1u ng=1
xtail tail bias_n VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1
xload compare mirror VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1

* gain stage
* The sink limits the stage current while detect is high. At 0.15 um width
* it carries nearly the reference current, so its length is doubled to 40 um,
* which the long gap can afford. The gain device is short so that it lifts
* detect quickly on return.
xgain detect compare VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xsink detect bias_n VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1

* snap latch
* The sink lowers detect at a few V/us, too slowly for a kit gate, whose
* crowbar current would then cost a few pC. A small reader flips first and
* the feedback device pulls detect to ground. The feedback conducts only
* through the ramp that has run past the threshold, so the reset at the first
* returning REF edge releases it before the gain device pulls detect up.
xreader_p fail detect VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
xreader_n1 fail detect reader_source VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xreader_n2 reader_source detect VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfeedback detect fail feedback VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xrelease_low feedback ramp_low VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xrelease_high feedback ramp_high VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output
* Minimum devices with a stacked NMOS for the off current at 125 C. A kit
* buffer here leaked 18 nA at ff_hot, so the inverter drives the gates
* outside directly.
xrestore_p REF_OK fail VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
xrestore_n1 REF_OK fail restore_source VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xrestore_n2 restore_source fail VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* short-gap ramps
* Each source copies about two thirds of the reference current, and a
* switch in series turns it off while its ramp is reset, so each ramp draws
* current only while it runs. The ramps cross the threshold near 0.45 us and
* the comparator's delay sets the rest of the trip time. A steep ramp keeps
* that delay and the offset short in time. A smaller capacitor let the flag
* trip while REF ran, in the first microseconds after a long gap at ff_hot.
xshort_switch_low short_supply_low REF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xshort_source_low short_low bias_p short_supply_low VDD sg13_lv_pmos w=0.3u l=3u ng=1
xshort_reset_low short_low REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_capacitor_low short_low VSS cap_cmim w=1.4u l=1.4u
* wire estimate
cwire_short_low short_low VSS 1f
xshort_switch_high short_supply_high ref_n VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xshort_source_high short_high bias_p short_supply_high VDD sg13_lv_pmos w=0.3u l=3u ng=1
xshort_reset_high short_high ref_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_capacitor_high short_high VSS cap_cmim w=1.4u l=1.4u
* wire estimate
cwire_short_high short_high VSS 1f

* short-gap comparator
* Small input devices keep the comparator's nodes light at nA currents.
xshort_input_low short_mirror short_low short_tail VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xshort_input_high short_mirror short_high short_tail VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xshort_input_threshold short_compare threshold short_tail VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
xshort_tail short_tail bias_n VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
xshort_load_diode short_mirror short_mirror VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xshort_load short_compare short_mirror VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1

* short-gap gain stage and snap latch
* As in the long-gap path, with the sink at 20 um for speed. The feedback
* and release devices stay at minimum length, because an off NMOS of 0.5 um
* length leaked ten times more at ff_hot.
xshort_gain short_detect short_compare VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xshort_sink short_detect bias_n VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
xshort_reader_p short_fail short_detect VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
xshort_reader_n1 short_fail short_detect short_reader_source VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_reader_n2 short_reader_source short_detect VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_feedback short_detect short_fail short_feedback VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_release_low short_feedback short_low VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_release_high short_feedback short_high VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* short-gap output
xshort_restore_p REF_RUN short_fail VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
xshort_restore_n1 REF_RUN short_fail short_restore_source VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xshort_restore_n2 short_restore_source short_fail VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends refdet
