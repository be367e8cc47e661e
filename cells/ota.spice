.subckt ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VTUNE VCM VBN VBCN VBCP VBP

* input pair
* W/L of 4 keeps the pair in moderate inversion at ss_hot, so that its gm there
* is about that at ff_cold and the triode device need not span the whole range.
* Its Vgs, near 0.32 V at ff_hot, is all the room that the pair and its cascode
* have, since the output sits at the input's common mode.
xm1 dp INP sp VSS sg13_lv_nmos w=8u l=2u ng=2
xm2 dn INN sn VSS sg13_lv_nmos w=8u l=2u ng=2

* pair cascodes
* A degenerated pair has Gm Rout close to its own gm ro (about 25 here), so the
* drains are cascoded. W/L of 30 keeps their Vds near 0.15 V at the hot corners.
xm1c OUTN VBCN dp VSS sg13_lv_nmos w=60u l=2u ng=6
xm2c OUTP VBCN dn VSS sg13_lv_nmos w=60u l=2u ng=6

* fixed tails
* Six fingers of the bias reference's 2 um width, about 6.6 uA at 27 C, 2.5 uA
* at ss_cold and 14 uA at ff_hot. The ss_cold tail sets HD3 there.
xmt1 sp VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6
xmt2 sn VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=6

* triode degeneration
* W/L of 0.25 and 16 um2, for a Vth sigma near 1 mV. A wider device lowers the
* ss_hot lock below 0.86 V but raises K_t at ff_cold, where it sits 0.12 V
* above threshold.
xmr sp VTUNE sn VSS sg13_lv_nmos w=2u l=8u ng=1

* cascoded loads
* The fixed part is five fingers of the bias replica's 2 um, 5/6 of the tail, and the
* common-mode controlled part one more finger, a 1:1 copy of the control diode. A 1:2 copy
* gave 44 degrees of margin on a lightly loaded node.
xmpf1 cp VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=5
xmpf2 cn VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=5
xmpc1 cp ctrl VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmpc2 cn ctrl VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmk1 OUTN VBCP cp VDD sg13_lv_pmos w=10u l=1u ng=2
xmk2 OUTP VBCP cn VDD sg13_lv_pmos w=10u l=1u ng=2

* common-mode feedback
* Two pairs each compare one output with VCM, and their reference sides feed
* the control diode. Their summed current has no term in the square of the
* differential swing, so the output common mode stays still under signal.
* A single pair sensing both outputs moved it at twice the signal frequency,
* and the next unit's triode turned that into third harmonic. The sense
* devices are wide for loop gain, and their tails stand at another Vds than
* the main tails, which the bias's balanced replica takes into VBP.
xmc1 sense_load SENSEP cs1 VSS sg13_lv_nmos w=8u l=2u ng=1
xmc3 ctrl VCM cs1 VSS sg13_lv_nmos w=8u l=2u ng=1
xmct1 cs1 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xmc2 sense_load SENSEN cs2 VSS sg13_lv_nmos w=8u l=2u ng=1
xmc4 ctrl VCM cs2 VSS sg13_lv_nmos w=8u l=2u ng=1
xmct2 cs2 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* The control diode has the loads' finger and its own cascode, so that its drain sits at
* the loads' Vsd and the 1:1 copy holds within a few per cent at 125 C.
xmpd ctrl_source ctrl VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmpdk ctrl VBCP ctrl_source VDD sg13_lv_pmos w=2u l=1u ng=1
* The sense side has a diode and cascode equal to the control side, so both sides of each
* pair see one Vds.
xmps sense_source sense_load VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmpsk sense_load VBCP sense_source VDD sg13_lv_pmos w=2u l=1u ng=1

.ends ota
