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
* The PTAT and Vgs parts are summed in about equal shares, which holds the sum within a few
* percent from -40 C to 125 C. The diode takes 2 uA in 2 um fingers at 4 um, as the OTA tails.
xpn1 VBN pref VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xpn2 VBN pc VDD VDD sg13_lv_pmos w=4u l=4u ng=2
xmn VBN VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2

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

* leakage stacks
* At ff_hot M2 alone leaked 0.7 uA with its drain pulled to VDD. These switches stack with M2
* and M6 in the off state and sit in the drains, where they cost a few percent of current that
* R1 and R2 make up. Wider or shorter switches leaked up to 150 nA, and in the sources they
* leaked 190 nA.
xsw2 pref EN m2d VSS sg13_lv_nmos w=0.5u l=4u ng=1
xsw6 pc EN m6d VSS sg13_lv_nmos w=0.5u l=4u ng=1

* nmos cascode bias
* Vgs of the cascode at its own density plus 0.35 V, so the pair keeps 0.15 V of Vds
xpc1 VBCN pref VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xpc2 VBCN pc VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xmc VBCN VBCN bcn VSS sg13_lv_nmos w=4u l=2u ng=1
xrc bcn VSS VSS rppd w=0.5u l=641u b=0

* pmos cascode bias
* VDD less 0.3 V less the cascode Vsg at its own density, so the loads keep 0.3 V of Vsd
xrp VDD bcp VSS rppd w=0.5u l=550u b=0
xkp VBCP VBCP bcp VDD sg13_lv_pmos w=2u l=1u ng=1
xmpc VBCP VBCN bpc VSS sg13_lv_nmos w=1u l=4u ng=1
xmp bpc VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* pmos load bias
* Replica of one load finger and its cascode at 1 uA, so the loads see the same Vsd as in the OTA.
* The sink is cascoded because 0.4 V more Vds on it put the loads 15% high.
* The replica load is 5% wider than a load finger. At equal width the fixed loads ran 5% above
* 80% of the tail, which left the OTA's CMFB 0.25 uA to work with and its output 25 mV high.
xlp bp VBP VDD VDD sg13_lv_pmos w=2.1u l=2u ng=1
xlk VBP VBCP bp VDD sg13_lv_pmos w=2u l=1u ng=1
xmlc VBP VBCN bl VSS sg13_lv_nmos w=1u l=4u ng=1
xml bl VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* common-mode replica and drive levels
* The input device at its 5 uA stands on 40 kOhm, the 0.2 V that each OTA tail keeps. The two
* 10 kOhm arms give the drive levels 50 mV either side of VCM, tapped at 40 mV for the replica below.
xps1 VDRP pref VDD VDD sg13_lv_pmos w=10u l=4u ng=5
xps2 VDRP pc VDD VDD sg13_lv_pmos w=10u l=4u ng=5
xrdp1 VDRP tp VSS rppd w=0.5u l=3.67u b=0
xrdp2 tp VCM VSS rppd w=0.5u l=14.67u b=0
xrdn2 VCM tn VSS rppd w=0.5u l=14.67u b=0
xrdn1 tn VDRN VSS rppd w=0.5u l=3.67u b=0
xmi VDRN VCM scm VSS sg13_lv_nmos w=3u l=2u ng=1
xrs scm VSS VSS rppd w=0.5u l=73.3u b=0

* transconductance replica for the preset
* Three units of the OTA's pair, cascodes, tails and triode device in parallel, driven 40 mV
* either side of VCM. The loop sets VPRESET where the pair's currents differ by the 6 uA that
* GS1 and GS2 source, which is 3 x 12.5 uS. That current and the 80 mV both come from the summed
* reference, so the target scales with 1/R of the rppd corner only. The 6 uA is also what
* VPRESET can source into the 40 pF of Ctune. A single unit gave 2 uA, which left Vtune at
* 0.2 V after the 8 us preset, below the triode threshold.
xgta sa VBN VSS VSS sg13_lv_nmos w=30u l=4u ng=15
xgtb sb VBN VSS VSS sg13_lv_nmos w=30u l=4u ng=15
xgma ga tp sa VSS sg13_lv_nmos w=9u l=2u ng=3
xgmb gb tn sb VSS sg13_lv_nmos w=9u l=2u ng=3
xgr sa VPRESET sb VSS sg13_lv_nmos w=12u l=2u ng=3
xgca VPRESET VBCN ga VSS sg13_lv_nmos w=60u l=2u ng=6
xgcb db VBCN gb VSS sg13_lv_nmos w=60u l=2u ng=6
xgs1 VPRESET pref VDD VDD sg13_lv_pmos w=12u l=4u ng=6
xgs2 VPRESET pc VDD VDD sg13_lv_pmos w=12u l=4u ng=6
xgpb db db gv VDD sg13_lv_pmos w=48u l=4u ng=24
xgpa VPRESET db gv VDD sg13_lv_pmos w=48u l=4u ng=24
* The replica leaked 67 nA at ff_hot through its mirror when off, so the mirror has a header.
xgh gv enb VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3

* decoupling
* 4.9 pF each keeps the 5 fC of a switched 50 fF master input near 1 mV
xcm VCM VSS cap_cmim w=57u l=57u
xcp VDRP VSS cap_cmim w=57u l=57u
xcn VDRN VSS cap_cmim w=57u l=57u
* 4.9 pF sets the dominant pole of the replica loop
xcv VPRESET VSS cap_cmim w=57u l=57u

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
