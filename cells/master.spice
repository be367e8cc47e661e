.subckt master VDD VSS DRP DRN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP

* first section
xa VDD VSS DRP DRN m1p m1n m1p m1n VTUNE VCM VBN VBCN VBCP VBP ota
xb VDD VSS m1p m1n m1n m1p m1n m1p VTUNE VCM VBN VBCN VBCP VBP ota

* second section
xc VDD VSS m1p m1n OUTP OUTN OUTP OUTN VTUNE VCM VBN VBCN VBCP VBP ota
xd VDD VSS OUTP OUTN OUTN OUTP OUTN OUTP VTUNE VCM VBN VBCN VBCP VBP ota

* section capacitors
* Cm is 1.946 pF, the value that puts the square-wave detector's null at the
* reference, less the measured node parasitics. The second section also
* carries the load of the phase detector's ripple filter.
xcm1a m1p m1n cap_cmim w=24.88u l=24.88u
xcm1b m1n m1p cap_cmim w=24.88u l=24.88u
xcm2a OUTP OUTN cap_cmim w=24.91u l=24.91u
xcm2b OUTN OUTP cap_cmim w=24.91u l=24.91u

* wire estimates
cw1p m1p VSS 30f
cw1n m1n VSS 30f
cw2p OUTP VSS 30f
cw2n OUTN VSS 30f

.ends master
