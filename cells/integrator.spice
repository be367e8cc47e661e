.subckt integrator VDD VSS INP INN VTUNE VPRESET HOLD PRESET VBN VBCN VBCP VBP BIAS_EN

* The output works near the low rail, where Ctune sits one follower Vsg
* below the triode gates. VBCN and VBCP are not used.

* input pair
* 700 um2 a device for a pair offset of 0.21 mV at one sigma. At 2 uA each,
* in weak to moderate inversion, the pair sets the loop's transconductance.
xm1 foldl INP tail VSS sg13_lv_nmos w=70u l=10u ng=7
xm2 foldr INN tail VSS sg13_lv_nmos w=70u l=10u ng=7

* tail
* 4 uA in four fingers of the bias reference's 2 um width
xmt tail VBN VSS VSS sg13_lv_nmos w=8u l=4u ng=4

* folding sources
* 2.5 uA each, 1.25 times xpa at its density, so each output branch keeps
* 0.5 uA. The area and the low gm against the pair hold their offset share
* near 0.1 mV.
xms1 foldl gp VDD VDD sg13_lv_pmos w=25u l=20u ng=5
xms2 foldr gp VDD VDD sg13_lv_pmos w=25u l=20u ng=5

* folding cascodes
* weak inversion for the least drop
xmc1 left gc foldl VDD sg13_lv_pmos w=20u l=2u ng=4
xmc2 out gc foldr VDD sg13_lv_pmos w=20u l=2u ng=4

* output mirror
* The mirror gate is on the cascode drain, and the cascodes hold the mirror
* drains a few Ut above VSS, so the output keeps its gain down to about
* 0.25 V.
xnc1 left ncas mirl VSS sg13_lv_nmos w=10u l=2u ng=2
xnc2 out nboost mirr VSS sg13_lv_nmos w=10u l=2u ng=2
xnm1 mirl left VSS VSS sg13_lv_nmos w=8u l=24u ng=2
xnm2 mirr left VSS VSS sg13_lv_nmos w=8u l=24u ng=2

* output cascode booster
* Holds the output mirror's drain at the diode side's, which multiplies the
* output resistance and removes the mirror's Vds error. A PMOS pair senses
* the drains at about 0.1 V.
xbt btail gp VDD VDD sg13_lv_pmos w=5u l=20u ng=1
xb1 bd1 mirl btail VDD sg13_lv_pmos w=4u l=2u ng=1
xb2 nboost mirr btail VDD sg13_lv_pmos w=4u l=2u ng=1
xb3 bd1 bd1 VSS VSS sg13_lv_nmos w=1u l=12u ng=1
xb4 nboost bd1 VSS VSS sg13_lv_nmos w=1u l=12u ng=1

* nmos cascode reference
* A diode of one twentieth of the cascode's W/L at the same current lifts
* the cascode gate by n Ut ln 20, which leaves the mirror about 4 Ut.
xcbs ncas gp VDD VDD sg13_lv_pmos w=5u l=20u ng=1
xcbd ncas ncas VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* pmos cascode reference
* xpa sets the folding sources' gate, and the cascode gate sits one resistor
* drop below it, so the folding sources keep about 0.2 V.
xpsink gc VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2
xpa gp gp VDD VDD sg13_lv_pmos w=20u l=20u ng=4
xrcas gp gc VSS rppd w=0.5u l=13u b=0

* sleep state
* With the bias off the output stage's sources and cascodes are held off at
* the rails. The switches are long and narrow, since a kit NMOS of one square
* conducts about 10 nA at zero Vgs at ff_hot. The mirror gate has none, as even
* a narrow switch there offset the input by 0.27 mV at ff_hot.
xgpoff gp BIAS_EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
xncoff ncas bias_en_n VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
xnboff nboost bias_en_n VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1

* controls
xenableinv bias_en_n BIAS_EN VDD VSS sg13g2_inv_1
xholdinv hold_n HOLD VDD VSS sg13g2_inv_1
xparkgate park HOLD bias_en_n VDD VSS sg13g2_nor2_1
xparkinv park_n park VDD VSS sg13g2_inv_1
xpresetinv preset_n PRESET VDD VSS sg13g2_inv_1

* hold switch
* Two NMOS devices in series, since Ctune sits low. While the hold is open
* the keeper holds their middle node at Ctune, so xh1 stands with only the
* keeper's offset across it and its gate far below both sides. xh2 then takes
* whatever the parked or sleeping output does, and its off current, a few nA
* at ff_hot, comes from the keeper.
xh1 ctune HOLD hmid VSS sg13_lv_nmos w=1u l=0.5u ng=1
xh2 hmid HOLD out VSS sg13_lv_nmos w=0.5u l=2u ng=1

* park switch
* While the hold is open and the bias runs, the output is parked on Vpreset,
* near Ctune, so that closing the hold kicks Ctune by little. Vpreset takes
* the output current meanwhile. Off in sleep.
xkn out park VPRESET VSS sg13_lv_nmos w=0.5u l=1u ng=1
xkp out park_n VPRESET VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* preset switch
* Two NMOS devices in series, since Ctune and Vpreset sit low. Only xpn, with
* 0.38 um2 of drain, sits on Ctune, beside the 0.34 um2 of xh1.
xpn ctune PRESET pmid VSS sg13_lv_nmos w=2u l=0.5u ng=2
xpp pmid PRESET VPRESET VSS sg13_lv_nmos w=1u l=1u ng=1

* keeper reference
* A PMOS and an NMOS diode in series across the supply, long and narrow,
* give from about 15 nA at ss_cold to 65 nA at ff_hot. It runs always.
xkrp kref kref VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
xkrn kref kref VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1

* keeper
* A follower of Ctune that holds the middle nodes of the hold and preset
* switches at Ctune, so the off devices on Ctune stand with only its offset
* across them.
xkt ktail kref VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
xk1 kd1 ctune ktail VDD sg13_lv_pmos w=1u l=1u ng=1
xk2 keep keep ktail VDD sg13_lv_pmos w=1u l=1u ng=1
xk3 kd1 kd1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xk4 keep kd1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* keeper switches
* The keeper holds each middle node while its switch is open.
xshm hmid hold_n keep VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xspm pmid preset_n keep VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* gate follower
* Drives the triode gates one Vsg above Ctune. Its gate of 1 um2 is the only
* gate on Ctune apart from the keeper's, and W/L of 16 keeps Vsg low.
xfollow VTUNE ctune VSS VTUNE sg13_lv_pmos w=4u l=0.25u ng=1
xfsource VTUNE VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* tuning capacitor
* four units of 8.0 pF, 32.0 pF in all, bottom plates on VSS. With the pair's
* 2 uA this puts the integrator's unity gain between 150 and 370 kHz over the
* corners, which gives a time constant near 15 us at K_t of 2 per V and about
* 14% of overshoot at 5 per V.
xct1 ctune VSS cap_cmim w=73u l=73u
xct2 ctune VSS cap_cmim w=73u l=73u
xct3 ctune VSS cap_cmim w=73u l=73u
xct4 ctune VSS cap_cmim w=73u l=73u

* wire estimates
cwout out VSS 20f
cwtune ctune VSS 50f
cwkeep keep VSS 10f
cwhmid hmid VSS 5f
cwpmid pmid VSS 5f

.ends integrator
