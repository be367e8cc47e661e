.subckt bias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET

* enable inverse
xinv enb EN VDD VSS sg13g2_inv_1

* beta multiplier
* M1 and M2 run in weak inversion near 0.9 uA, so R1 carries n Ut ln 4 and the current is close
* to PTAT. Every PMOS below is made of 2 um fingers at 4 um.
xp1 nref pref VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xp2 pref pref VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xm1 nref nref VSS VSS sg13_lv_nmos w=10u l=2u ng=1
xm2 m2d nref sr VSS sg13_lv_nmos w=40u l=2u ng=4
xr1 sr VSS VSS rppd w=0.5u l=107u b=0

* vgs reference
* M5 at about 0.5 uA of PTAT current sits deep in weak inversion, and M6 copies its falling Vgs
* onto R2
xp5 dct pref VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xm5 dct cct VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xm6 m6d dct cct VSS sg13_lv_nmos w=4u l=1u ng=1
xr2 cct VSS VSS rppd w=0.5u l=355u b=0
xp6 pc pc VDD VDD sg13_lv_pmos w=4u l=4u ng=2

* tail bias
* Three and a half copies of the PTAT current less about one copy of the Vgs current, so the tails
* rise about 3 times from -40 C to 125 C and hand part of the tuning span to the pair. The
* diode takes about 2.2 uA at 27 C in 2 um fingers at 4 um, as the OTA tails.
xpn1 VBN pref VDD VDD sg13_lv_pmos w=14u l=4u ng=7
xmn VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* vgs part taken off the tails
* The copy is 4% narrower than its diode. The subtraction starves the ss_cold tails, and taking
* 4% less of it raises them 9% there, where HD3 at the locked Vtune had no margin, against 2.5%
* at 27 C.
xpct nct pc VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xmct nct nct VSS VSS sg13_lv_nmos w=10u l=4u ng=5
xmsub VBN nct VSS VSS sg13_lv_nmos w=9.6u l=4u ng=5

* start-up
* The weak pull-up sets SU high while the tail bias is off, and the kick pulls the mirror gate down.
* Once VBN is up, the pull-up's second gate weakens it and the 2 uA sink holds SU near VSS.
xsu1 su1 enb VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
xsu2 su VBN su1 VDD sg13_lv_pmos w=0.5u l=20u ng=1
xsd su VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2
xsk m2d su VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* enable switches
* Small gates, since gate tunnelling from ENB into larger switches took 20 nA at ff_hot. Each
* still pulls its loaded line in a few hundred ns.
xen1 nref enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xen2 pref EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xen3 pc EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xen4 dct enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xen5 VBN enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xen6 VBCN enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xen7 VBCP EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xen8 VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xen9 su enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xen10 nct enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xen11 buffer_b EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* leakage stacks
* At ff_hot M2 alone leaked 0.7 uA with its drain pulled to VDD. These switches stack with M2
* and M6 in the off state and sit in the drains, where they cost a few percent of current that
* R1 and R2 make up. Wider or shorter switches leaked up to 150 nA, and in the sources they
* leaked 190 nA.
xsw2 pref EN m2d VSS sg13_lv_nmos w=0.5u l=4u ng=1
xsw6 pc EN m6d VSS sg13_lv_nmos w=0.5u l=4u ng=1

* nmos cascode bias
* Vgs of the cascode at its own density plus about 0.39 V, which at 125 C leaves the pair near
* 0.2 V and the cascode near 0.15 V of the pair's Vgs, all the room between tail and output
xpc1 vbcn_reference pref VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xpc2 vbcn_reference pc VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xmc vbcn_reference vbcn_reference bcn VSS sg13_lv_nmos w=4u l=2u ng=1
xrc bcn VSS VSS rppd w=0.5u l=715u b=0

* nmos cascode buffer
* The reference above stands on 370 kOhm and would charge the 29 pF of cascode gates in about
* 10 us on a wake. A unity-gain buffer of one tail finger drives the line instead. Its diode
* loads keep the first stage's gain near one, so the line itself is the dominant pole, and
* the pull-up copies its diode four times, so at balance it carries the sink's two fingers.
* A five-fold copy left the line 3 to 25 mV over its reference, against 2 to 11 mV under it.
* From 0 V the pull-up runs at tens of uA and the line slews at about 1 V/us.
* The sink stands under a diode at the pair's density, so its Vds equals the tail's; at the
* line's own Vds it carried more and left the line up to 11 mV under its reference at ss_cold.
xba buffer_a VBCN buffer_source VSS sg13_lv_nmos w=2u l=1u ng=1
xbb buffer_b vbcn_reference buffer_source VSS sg13_lv_nmos w=2u l=1u ng=1
xbt buffer_source VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xbla buffer_a buffer_a VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xblb buffer_b buffer_b VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xbu VBCN buffer_b VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xbsc VBCN VBCN sink_drain VSS sg13_lv_nmos w=8u l=1u ng=4
xbs sink_drain VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* pmos cascode bias
* VDD less a flat 0.2 V less the cascode Vsg at nearly its own density, so the loads keep 0.2 V
* of Vsd. A PTAT drop of 0.26 V at 125 C left the ss_hot cascodes 0.09 V and a Gm Rout of 30,
* and a drop from a tail finger's current grew from 0.11 V at ss_cold to 0.43 V at ff_hot.
xrp VDD bcp VSS rppd w=0.5u l=206u b=0
xkp VBCP VBCP bcp VDD sg13_lv_pmos w=2u l=1u ng=1
xmpc VBCP VBCN bpc VSS sg13_lv_nmos w=1u l=4u ng=1
xmp bpc nref VSS VSS sg13_lv_nmos w=10u l=2u ng=1
xmp2 bpc nct VSS VSS sg13_lv_nmos w=8u l=4u ng=4

* pmos load bias
* Replica of one side of the unit OTA, from its load fingers to its tail, with the pair device's
* gate on VCM. The fixed load fingers are the diode, so they carry the tail less the current that
* a balanced CMFB puts into the controlled load, and every unit's output then sits at VCM with its
* CMFB pairs balanced. A replica of one load finger over one tail finger at other Vds left the
* fixed loads 2 to 5% off and the outputs 5 to 15 mV low.
xlp bp VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=5
xlc bp replica_ctrl VDD VDD sg13_lv_pmos w=4u l=2u ng=2
xlk VBP VBCP bp VDD sg13_lv_pmos w=10u l=1u ng=2
xmlc VBP VBCN bl VSS sg13_lv_nmos w=60u l=2u ng=6
xmlp bl VCM bs VSS sg13_lv_nmos w=8u l=2u ng=2
xml bs VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6

* balanced cmfb replica
* One of the unit's CMFB pairs with both gates on VCM. Its control side takes half a tail finger,
* which the two fingers of the controlled load above copy as the unit's one.
xrc1 replica_sense VCM replica_cs VSS sg13_lv_nmos w=8u l=2u ng=1
xrc2 replica_ctrl VCM replica_cs VSS sg13_lv_nmos w=8u l=2u ng=1
xrct replica_cs VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xrpd replica_ctrl_source replica_ctrl VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xrpdk replica_ctrl VBCP replica_ctrl_source VDD sg13_lv_pmos w=2u l=1u ng=1
xrps replica_sense_source replica_sense VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xrpsk replica_sense VBCP replica_sense_source VDD sg13_lv_pmos w=2u l=1u ng=1

* common-mode replica and drive levels
* The pair's replica device at the arms' flat 5 uA stands on 41 kOhm. The two 10 kOhm arms give
* the drive levels 50 mV either side of VCM, tapped at 40 mV for the preset replica below.
xps1 VDRP pref VDD VDD sg13_lv_pmos w=10u l=4u ng=5
xps2 VDRP pc VDD VDD sg13_lv_pmos w=10u l=4u ng=5
xrdp1 VDRP tp VSS rppd w=0.5u l=3.67u b=0
xrdp2 tp VCM VSS rppd w=0.5u l=14.67u b=0
xrdn2 VCM tn VSS rppd w=0.5u l=14.67u b=0
xrdn1 tn VDRN VSS rppd w=0.5u l=3.67u b=0
xmi VDRN VCM scm VSS sg13_lv_nmos w=8u l=2u ng=2
xrs scm VSS VSS rppd w=0.5u l=79u b=0
* One load finger adds the tails' temperature law to the drop under the replica, so the pair
* sources stay near 0.24 V at 125 C, where a flat level let them fall to 0.16 V at ff_hot.
xmv scm VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* transconductance replica for the preset
* Two units of the OTA's pair, cascodes, tails and triode device in parallel, driven 40 mV
* either side of VCM. The loop sets the servo node where the pair's currents differ by the
* current of GS1 and GS2, about 3.2 uA at 27 C, which puts the preset nearest the quadrature
* lock at 27 C. That current and the 80 mV both come from the summed reference, so the target
* scales with 1/R of the rppd corner, while the lock scales with the cap_cmim corner.
xgta sa VBN VSS VSS sg13_lv_nmos w=24u l=4u ng=12
xgtb sb VBN VSS VSS sg13_lv_nmos w=24u l=4u ng=12
xgma ga tp sa VSS sg13_lv_nmos w=16u l=2u ng=4
xgmb gb tn sb VSS sg13_lv_nmos w=16u l=2u ng=4
xgr1 sa replica_gate sb VSS sg13_lv_nmos w=2u l=8u ng=1
xgr2 sa replica_gate sb VSS sg13_lv_nmos w=2u l=8u ng=1
xgca servo VBCN ga VSS sg13_lv_nmos w=120u l=2u ng=12
xgcb db VBCN gb VSS sg13_lv_nmos w=120u l=2u ng=12
xgs1 servo pref VDD VDD sg13_lv_pmos w=8u l=4u ng=4
xgs2 servo pc VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xgpb db db gv VDD sg13_lv_pmos w=32u l=4u ng=16
xgpa servo db gv VDD sg13_lv_pmos w=32u l=4u ng=16
* The replica leaked 67 nA at ff_hot through its mirror when off, so the mirror has a header.
xgh gv enb VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2

* output follower
* An NMOS follower moves the servo node, which sits near the triode gates, down into the Ctune
* domain and sources the preset current into Ctune. With the cascode's drain on VPRESET itself
* the replica pair ran out of Vds and the preset landed 140 mV above lock at 27 C.
xgn VDD servo VPRESET VSS sg13_lv_nmos w=4u l=1u ng=1
xgnt VPRESET VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* follower copy
* The same PMOS follower and source as the one between Ctune and the triode gates, so VPRESET
* sits in the Ctune domain and the replica's triode gates one Vsg above it.
xgf VSS VPRESET replica_gate replica_gate sg13_lv_pmos w=4u l=0.25u ng=1
xgfs replica_gate VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* decoupling
* 4.9 pF each keeps the 5 fC of a switched 50 fF master input near 1 mV
xcm VCM VSS cap_cmim w=57u l=57u
xcp VDRP VSS cap_cmim w=57u l=57u
xcn VDRN VSS cap_cmim w=57u l=57u
* 4.9 pF sets the dominant pole of the replica loop
xcv servo VSS cap_cmim w=57u l=57u

* wire estimates
* about 50 fF of routing on each bias line to the OTAs
cwbn VBN VSS 50f
cwbcn VBCN VSS 50f
cwbcp VBCP VSS 50f
cwbp VBP VSS 50f
cwcm VCM VSS 50f
cwdp VDRP VSS 50f
cwdn VDRN VSS 50f
cwpr VPRESET VSS 50f

.ends bias
