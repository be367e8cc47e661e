* common-mode loops of five nodes with their breaks
* Each side of a node is pulled by a two-pole stage against a node
* conductance, half a siemens unless set, and the stage's sense input has
* half a siemens to ground. The loop gain is then the stage's over their
* sum, one siemens, while the voltage ratio alone reads about twice that.
* The stage's gain moves linearly with the tuning voltage from its set
* value at 0.55 V to that at 0.94 V.
.subckt node_loop node sense tune gain_low=1k gain_high=1k first=1k second=1meg conductance=0.5
bfirst 0 inner i = v(sense) * ({gain_low} + ({gain_high} - {gain_low}) * (v(tune) - 0.55) / 0.39)
rfirst inner 0 1
cfirst inner 0 {1 / (6.283185307 * first)}
gsecond node 0 inner 0 1
rnode node 0 {1 / conductance}
cnode node 0 {1 / (6.283185307 * second)}
rsense sense 0 2
.ends

* window ends
vtune_low VTUNE_LOW 0 dc 0.55
vtune_high VTUNE_HIGH 0 dc 0.94
vtune_loop VTUNE_LOOP 0 dc 0.55

* node n1
xn1_p n1p sense_n1p VTUNE_LOOP node_loop gain_low={gain_n1_low} gain_high={gain_n1_high} second={second_n1} first={first_n1} conductance={conductance_n1}
xn1_n n1n sense_n1n VTUNE_LOOP node_loop gain_low={gain_n1_low} gain_high={gain_n1_high} second={second_n1} first={first_n1} conductance={conductance_n1}
vbreak_n1_p break_n1p n1p dc 0 ac 0
vsense_n1_p break_n1p sense_n1p dc 0
ibreak_n1_p 0 break_n1p dc 0 ac 0
vbreak_n1_n break_n1n n1n dc 0 ac 0
vsense_n1_n break_n1n sense_n1n dc 0
ibreak_n1_n 0 break_n1n dc 0 ac 0

* node n2
xn2_p n2p sense_n2p VTUNE_LOOP node_loop gain_low={gain_n2_low} gain_high={gain_n2_high} second={second_n2} first={first_n2} conductance={conductance_n2}
xn2_n n2n sense_n2n VTUNE_LOOP node_loop gain_low={gain_n2_low} gain_high={gain_n2_high} second={second_n2} first={first_n2} conductance={conductance_n2}
vbreak_n2_p break_n2p n2p dc 0 ac 0
vsense_n2_p break_n2p sense_n2p dc 0
ibreak_n2_p 0 break_n2p dc 0 ac 0
vbreak_n2_n break_n2n n2n dc 0 ac 0
vsense_n2_n break_n2n sense_n2n dc 0
ibreak_n2_n 0 break_n2n dc 0 ac 0

* node out
xout_p outp sense_outp VTUNE_LOOP node_loop gain_low={gain_out_low} gain_high={gain_out_high} second={second_out} first={first_out} conductance={conductance_out}
xout_n outn sense_outn VTUNE_LOOP node_loop gain_low={gain_out_low} gain_high={gain_out_high} second={second_out} first={first_out} conductance={conductance_out}
vbreak_out_p break_outp outp dc 0 ac 0
vsense_out_p break_outp sense_outp dc 0
ibreak_out_p 0 break_outp dc 0 ac 0
vbreak_out_n break_outn outn dc 0 ac 0
vsense_out_n break_outn sense_outn dc 0
ibreak_out_n 0 break_outn dc 0 ac 0

* node m1
xm1_p m1p sense_m1p VTUNE_LOOP node_loop gain_low={gain_m1_low} gain_high={gain_m1_high} second={second_m1} first={first_m1} conductance={conductance_m1}
xm1_n m1n sense_m1n VTUNE_LOOP node_loop gain_low={gain_m1_low} gain_high={gain_m1_high} second={second_m1} first={first_m1} conductance={conductance_m1}
vbreak_m1_p break_m1p m1p dc 0 ac 0
vsense_m1_p break_m1p sense_m1p dc 0
ibreak_m1_p 0 break_m1p dc 0 ac 0
vbreak_m1_n break_m1n m1n dc 0 ac 0
vsense_m1_n break_m1n sense_m1n dc 0
ibreak_m1_n 0 break_m1n dc 0 ac 0

* node mout
xmout_p moutp sense_moutp VTUNE_LOOP node_loop gain_low={gain_mout_low} gain_high={gain_mout_high} second={second_mout} first={first_mout} conductance={conductance_mout}
xmout_n moutn sense_moutn VTUNE_LOOP node_loop gain_low={gain_mout_low} gain_high={gain_mout_high} second={second_mout} first={first_mout} conductance={conductance_mout}
vbreak_mout_p break_moutp moutp dc 0 ac 0
vsense_mout_p break_moutp sense_moutp dc 0
ibreak_mout_p 0 break_moutp dc 0 ac 0
vbreak_mout_n break_moutn moutn dc 0 ac 0
vsense_mout_n break_moutn sense_moutn dc 0
ibreak_mout_n 0 break_moutn dc 0 ac 0
