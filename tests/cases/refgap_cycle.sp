* supply drawing 100 uA awake and 0.2 uA once asleep at 205 us
vvdd vdd 0 1.2
bload vdd 0 i = time > 205u ? 0.2u : 100u

* READY high from 130 us, with a dip to ready_dip at 155 us
vready ready 0 pwl(0 0 130u 0 130.002u 1.2 155u 1.2 155.1u {ready_dip} 156u {ready_dip} 156.1u 1.2)

* macro stand-in
* Vtune sits at 0.5 V and swings from 0.497 V to 0.504 V after the gap.
* bias_en falls at 205 us.
.subckt megaf_stand_in
bvtune vtune 0 v = time < 151u ? 0.5 : time < 156u ? 0.497 : time < 160u ? 0.504 : 0.5
bbias_en bias_en 0 v = time < 205u ? 1.2 : 0
.ends
xmegaf megaf_stand_in
