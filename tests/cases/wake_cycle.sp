* supply drawing 100 uA awake and 0.5 uA asleep
vvdd vdd 0 1.2
bload vdd 0 i = time > 150.002u && time < 250u ? 0.5u : 100u

* enable at 3 us, asleep from 150 us to 250 us
ven en 0 pwl(0 0 3u 0 3.002u 1.2 150u 1.2 150.002u 0 250u 0 250.002u 1.2)

* READY at 20 us and again at ready_time
vready ready 0 pwl(0 0 20u 0 20.002u 1.2 150u 1.2 150.002u 0 {ready_time} 0 {ready_time + 2n} 1.2)

* macro stand-in
.subckt megaf_stand_in
bvtune vtune 0 v = time < 150u ? 0.5 : time < 250u ? 0.5 - 40 * (time - 150u) : 0.496
.ends
xmegaf megaf_stand_in
