* supply drawing 100 uA awake and 0.5 uA asleep
vvdd vdd 0 1.2
bload vdd 0 i = time > 150.002u && time < 250u ? 0.5u : 100u

* enable at 3 us, asleep from 150 us to 250 us
ven en 0 pwl(0 0 3u 0 3.002u 1.2 150u 1.2 150.002u 0 250u 0 250.002u 1.2)

* READY at 20 us and again at ready_time
vready ready 0 pwl(0 0 20u 0 20.002u 1.2 150u 1.2 150.002u 0 {ready_time} 0 {ready_time + 2n} 1.2)

* output of 50 mV, off by output_error around READY
voutp outp 0 pwl(0 25m 250u 25m 250.1u {25m + output_error / 2} {ready_time + 1u} {25m + output_error / 2} {ready_time + 2u} 25m)
voutn outn 0 pwl(0 -25m 250u -25m 250.1u {-25m - output_error / 2} {ready_time + 1u} {-25m - output_error / 2} {ready_time + 2u} -25m)

* macro stand-in
* Ctune droops by 4 mV while asleep. After READY Vtune moves from
* vtune_first to vtune_second in 15 us and then stays.
.subckt megaf_stand_in
bvtune vtune 0 v = time < {ready_time} ? 0.3 : time < {ready_time + 15u} ?
+ {vtune_first} + ({vtune_second} - {vtune_first}) * (time - {ready_time}) / 15u : {vtune_second}
xintegrator integrator_stand_in
.ends
.subckt integrator_stand_in
bctune ctune 0 v = time < 150u ? 0.45 : time < 250u ? 0.45 - 40 * (time - 150u) : 0.446
.ends
xmegaf megaf_stand_in
