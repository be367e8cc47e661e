* supply with a 100 uA load
vvdd vdd 0 1.2
rload vdd 0 12k

* enable at 3 us and READY at ready_time
ven en 0 pwl(0 0 3u 0 3.002u 1.2)
vready ready 0 pwl(0 0 {ready_time} 0 {ready_time + 2n} 1.2)

* macro stand-in
* The preset runs from 5 us to 13 us.
.subckt megaf_stand_in
bvtune vtune 0 v = time < 3u ? 0.3 : 0.5 - 0.2 * exp(-(time - 3u) / tau)
bpreset preset 0 v = time > 5u && time < 13u ? 1.2 : 0
.ends
xmegaf megaf_stand_in
