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
* Each is two anti-parallel halves, so both nodes see the same bottom plate.
* The halves are the ladder values of 3.176, 2.182 and 3.176 pF less the
* measured node parasitics, and C3 also less 0.5 pF for the rated 1 pF load.
xc1a n1p n1n cap_cmim w=32.17u l=32.17u
xc1b n1n n1p cap_cmim w=32.17u l=32.17u
xc2a n2p n2n cap_cmim w=26.69u l=26.69u
xc2b n2n n2p cap_cmim w=26.69u l=26.69u
xc3a OUTP OUTN cap_cmim w=29.67u l=29.67u
xc3b OUTN OUTP cap_cmim w=29.67u l=29.67u

* wire estimates
* about 20 fF of routing and 10 fF of bottom plate on each side of a node
cw1p n1p VSS 30f
cw1n n1n VSS 30f
cw2p n2p VSS 30f
cw2n n2n VSS 30f
cw3p OUTP VSS 30f
cw3n OUTN VSS 30f

.ends slave
