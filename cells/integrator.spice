.subckt integrator VDD VSS INP INN VTUNE VPRESET HOLD PRESET VBN VBCN VBCP VBP

* The cascode gates come from local references, so that the output reaches
* 0.72 V at 1.08 V. VBCN, VBCP and VBP are not used.

* input pair
* 700 um2 a device for a pair offset of 0.21 mV at one sigma. In weak
* inversion at 1 uA each it gives 21 to 36 uS over the corners.
xm1 foldl INP tail VSS sg13_lv_nmos w=70u l=10u ng=7
xm2 foldr INN tail VSS sg13_lv_nmos w=70u l=10u ng=7

* tail
* 2 uA, two fingers of the bias reference's 2 um width, since a wider
* finger runs about 15 percent above the reference's density
xmt tail VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* folding sources
* 1.8 uA each, 3.5 times xpa at its density, so each branch keeps 0.75 uA.
* Long devices lower their offset against the pair.
xms1 foldl gp VDD VDD sg13_lv_pmos w=35u l=10u ng=4
xms2 foldr gp VDD VDD sg13_lv_pmos w=35u l=10u ng=4

* folding cascodes
* deep in weak inversion for the least drop
xmc1 left gc foldl VDD sg13_lv_pmos w=25u l=2u ng=3
xmc2 out gc foldr VDD sg13_lv_pmos w=25u l=2u ng=3

* output mirror
* The kit's NMOS has a low output resistance even at 10 um, so the mirror
* cascodes are regulated by xnbl and xnbr.
xnc1 left bl mirl VSS sg13_lv_nmos w=10u l=2u ng=1
xnc2 out br mirr VSS sg13_lv_nmos w=10u l=2u ng=1
* The 100 kOhm degeneration halves the mirror's offset against the pair.
xnm1 mirl left degl VSS sg13_lv_nmos w=2u l=10u ng=1
xnm2 mirr left degr VSS sg13_lv_nmos w=2u l=10u ng=1
xrdegl degl VSS VSS rppd w=0.5u l=96u b=1
xrdegr degr VSS VSS rppd w=0.5u l=96u b=1

* mirror cascode boosters
* Each holds its mirror's drain one Vgs above VSS, which leaves the mirror
* 0.10 V at ff_hot and 0.24 V at ss_cold, and runs on 0.27 uA from half of
* xpa. The booster current must not share the degeneration. When it did, a
* low output cut the booster off, the degeneration drop fell, and the mirror
* sank more. The output then latched low until the input passed 2.7 mV, and
* a DC sweep of the input read that as an offset.
xnbl bl mirl VSS VSS sg13_lv_nmos w=2u l=8u ng=1
xnbr br mirr VSS VSS sg13_lv_nmos w=2u l=8u ng=1
xpbl bl gp VDD VDD sg13_lv_pmos w=5u l=10u ng=1
xpbr br gp VDD VDD sg13_lv_pmos w=5u l=10u ng=1

* pmos cascode reference
* xpa sets the folding sources' gate, and the cascode gate sits one resistor
* drop of 0.07 to 0.09 V below it. The folding sources keep 0.13 to 0.18 V. A
* self-cascode left them 0.1 V, in triode, and A0 fell to 1500 at ss_hot.
xpsink1 gc VBN sink VSS sg13_lv_nmos w=2u l=4u ng=1
xpsink2 sink VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xpa gp gp VDD VDD sg13_lv_pmos w=10u l=10u ng=1
xrcas gp gc VSS rppd w=0.5u l=95u b=2

* controls
xholdinv hold_n HOLD VDD VSS sg13g2_inv_1
xpresetinv preset_n PRESET VDD VSS sg13g2_inv_1

* hold switch
* A transmission gate. A series NMOS and PMOS left the PMOS near its
* threshold at the lock voltage, and its rectified ripple put Vtune 30 mV
* above the integrator output. Off, both gates are driven well beyond their
* sources, since the parked output sits near Vtune.
xhn out HOLD VTUNE VSS sg13_lv_nmos w=1u l=0.5u ng=1
xhp out hold_n VTUNE VDD sg13_lv_pmos w=2u l=0.5u ng=1

* park switch
* While the hold is open the output is parked on Vpreset, near Vtune, so that
* closing the hold kicks Vtune by less than 0.1 mV. Vpreset takes the
* integrator's output current meanwhile, at most one folding source's current.
xkn out hold_n VPRESET VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xkp out HOLD VPRESET VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* preset switch
* series for the same reason as the hold switch, since Vpreset may fall in sleep
* At ss_cold both devices pass 0.56 V with little overdrive. These widths bring
* 40 pF from 0 V to within 1% of Vpreset in 2.3 us, and only the NMOS, with
* 2 um of drain, sits on Vtune.
xpn VTUNE PRESET pmid VSS sg13_lv_nmos w=4u l=0.5u ng=2
xpp pmid preset_n VPRESET VDD sg13_lv_pmos w=40u l=0.5u ng=4

* tuning capacitor
* five units of 8.0 pF, 40.0 pF in all, bottom plates on VSS
xct1 VTUNE VSS cap_cmim w=73u l=73u
xct2 VTUNE VSS cap_cmim w=73u l=73u
xct3 VTUNE VSS cap_cmim w=73u l=73u
xct4 VTUNE VSS cap_cmim w=73u l=73u
xct5 VTUNE VSS cap_cmim w=73u l=73u

* wire estimates
cwout out VSS 20f
cwtune VTUNE VSS 50f

.ends integrator
