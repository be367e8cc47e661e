.subckt integrator VDD VSS INP INN VTUNE VPRESET HOLD PRESET VBN VBCN VBCP VBP

* The cascode gates come from local references, so that the output reaches
* 0.85 V at 1.08 V. VBCN, VBCP and VBP are not used.

* input pair
* 700 um2 a device for a pair offset of 0.21 mV at one sigma. In weak
* inversion at 1.25 uA each it gives 23 to 41 uS over the corners.
xm1 foldl INP tail VSS sg13_lv_nmos w=70u l=10u ng=7
xm2 foldr INN tail VSS sg13_lv_nmos w=70u l=10u ng=7

* tail
* 2.5 uA, at the density of the bias reference
xmt tail VBN VSS VSS sg13_lv_nmos w=5u l=4u ng=1

* folding sources
* 1.75 uA each, 3.5 times xpa at its density, so each branch keeps 0.5 uA.
* Long devices lower their offset against the pair.
xms1 foldl gp VDD VDD sg13_lv_pmos w=35u l=10u ng=4
xms2 foldr gp VDD VDD sg13_lv_pmos w=35u l=10u ng=4

* folding cascodes
* copies of xpb at 0.5 uA, deep in weak inversion for the least drop
xmc1 left gp foldl VDD sg13_lv_pmos w=25u l=2u ng=3
xmc2 out gp foldr VDD sg13_lv_pmos w=25u l=2u ng=3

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
* Each holds its mirror's drain one Vgs above the degenerated source, 0.13 V
* at ff_hot and 0.31 V at ss_cold, and runs on 0.25 uA from half of xpa.
xnbl bl mirl degl VSS sg13_lv_nmos w=2u l=4u ng=1
xnbr br mirr degr VSS sg13_lv_nmos w=2u l=4u ng=1
xpbl bl gp VDD VDD sg13_lv_pmos w=5u l=10u ng=1
xpbr br gp VDD VDD sg13_lv_pmos w=5u l=10u ng=1

* pmos self-cascode reference
* xpa and xpb share one gate. xpa has 1/12.5 of xpb's W/L, which leaves it
* 0.12 V of source-drain voltage at tt, and the folding sources copy that drop.
xpsink1 gp VBN sink VSS sg13_lv_nmos w=2u l=4u ng=1
xpsink2 sink VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xpa pdrop gp VDD VDD sg13_lv_pmos w=10u l=10u ng=1
xpb gp gp pdrop VDD sg13_lv_pmos w=25u l=2u ng=3

* controls
xholdinv hold_n HOLD VDD VSS sg13g2_inv_1
xpresetinv preset_n PRESET VDD VSS sg13g2_inv_1

* hold switch
* An NMOS and a PMOS in series rather than in parallel. Whatever the
* integrator output does while the hold is open, one of them has its gate
* driven beyond its source, so neither subthreshold path leaks from Vtune.
xhn out HOLD hmid VSS sg13_lv_nmos w=1u l=0.5u ng=1
xhp hmid hold_n VTUNE VDD sg13_lv_pmos w=2u l=0.5u ng=1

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
