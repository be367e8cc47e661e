.subckt ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VTUNE VCM VBN VBCN VBCP VBP

* input pair
* W/L of 1.5 keeps Vgs above 0.3 V at ff_hot, the room that the cascode needs above the tail
xm1 dp INP sp VSS sg13_lv_nmos w=3u l=2u ng=1
xm2 dn INN sn VSS sg13_lv_nmos w=3u l=2u ng=1

* pair cascodes
* a degenerated pair has Gm Rout close to its own gm ro (about 25 here), so the drains are cascoded
xm1c OUTN VBCN dp VSS sg13_lv_nmos w=20u l=2u ng=2
xm2c OUTP VBCN dn VSS sg13_lv_nmos w=20u l=2u ng=2

* fixed tails
* Five fingers of the bias reference's 2 um width, since 5 um fingers ran
* 15% high. Tails of 2 uA linearise the cell, but then the pair's gm at
* ss_hot cannot reach the slave's Gm.
xmt1 sp VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=5
xmt2 sn VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=5

* triode degeneration
* W/L of 2 keeps the ss_hot lock near 0.66 V, low enough for the
* integrator's output stage. At W/L of 1 ss_hot locked at 0.89 V, where the
* integrator's A0 is 30.
xmr sp VTUNE sn VSS sg13_lv_nmos w=4u l=2u ng=1

* cascoded loads
* The fixed part carries 4 uA in fingers of the reference's 2 um and the
* common-mode controlled part 1 uA, a 1:1 copy of the control diode. A 1:2
* copy gave 44 degrees of margin on a lightly loaded node.
xmpf1 cp VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=4
xmpf2 cn VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=4
xmpc1 cp ctrl VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1
xmpc2 cn ctrl VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1
xmk1 OUTN VBCP cp VDD sg13_lv_pmos w=10u l=1u ng=2
xmk2 OUTP VBCP cn VDD sg13_lv_pmos w=10u l=1u ng=2

* common-mode feedback
* Two pairs each compare one output with VCM, and their reference sides feed
* the control diode. Their summed current has no term in the square of the
* differential swing, so the output common mode stays still under signal.
* A single pair sensing both outputs moved it at twice the signal frequency,
* and the next unit's triode turned that into third harmonic.
xmc1 sense_load SENSEP cs1 VSS sg13_lv_nmos w=2u l=2u ng=1
xmc3 ctrl VCM cs1 VSS sg13_lv_nmos w=2u l=2u ng=1
xmct1 cs1 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xmc2 sense_load SENSEN cs2 VSS sg13_lv_nmos w=2u l=2u ng=1
xmc4 ctrl VCM cs2 VSS sg13_lv_nmos w=2u l=2u ng=1
xmct2 cs2 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* short devices keep the control node pole far above the loop's crossover
xmpd ctrl ctrl VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1
* The sense side has a diode equal to the control diode. With its drains on
* VDD the pair's Vds differed by 0.5 V and the common mode sat 14 mV low.
xmps sense_load sense_load VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1

.ends ota
