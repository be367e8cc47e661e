.subckt slave VDD VSS INP INN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP

* input transconductor
* two units in parallel give Gin = 2G, so the passband gain is 0 dB
xgin1 VDD VSS INP INN n1p n1n n1p n1n VTUNE VCM VBN VBCN VBCP VBP ota
xgin2 VDD VSS INP INN n1p n1n n1p n1n VTUNE VCM VBN VBCN VBCP VBP ota

* source termination
xrs VDD VSS n1p n1n n1n n1p n1n n1p VTUNE VCM VBN VBCN VBCP VBP ota

* first gyrator
xg12 VDD VSS n2p n2n n1n n1p n1n n1p VTUNE VCM VBN VBCN VBCP VBP ota
xg21 VDD VSS n1p n1n n2p n2n n2p n2n VTUNE VCM VBN VBCN VBCP VBP ota

* second gyrator
xg23 VDD VSS OUTP OUTN n2n n2p n2n n2p VTUNE VCM VBN VBCN VBCP VBP ota
xg32 VDD VSS n2p n2n OUTP OUTN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP ota

* load termination
xrl VDD VSS OUTP OUTN OUTN OUTP OUTN OUTP VTUNE VCM VBN VBCN VBCP VBP ota

* ladder capacitors
* Each is an array of two anti-parallel halves, so both nodes see the same
* bottom plate. They are the ladder values of 3.176, 2.182 and 3.176 pF less
* the measured node parasitics, and C3 also less 0.5 pF for the rated 1 pF load.
xc1 n1p n1n VSS cap_c1
xc2 n2p n2n VSS cap_c2
xc3 OUTP OUTN VSS cap_c3

* wire estimates
* about 20 fF of routing on each side of a node
* The bottom plates come with the arrays' extracted netlists, and their
* schematics have none.
cw1p n1p VSS 20f
cw1n n1n VSS 20f
cw2p n2p VSS 20f
cw2n n2n VSS 20f
cw3p OUTP VSS 20f
cw3n OUTN VSS 20f

.ends slave
