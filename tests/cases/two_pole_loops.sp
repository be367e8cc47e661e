* two-pole common-mode loops
.subckt two_pole_loop out sense gain=1k first=1k second=1meg
gfirst inner 0 sense 0 1
rfirst inner 0 {gain}
cfirst inner 0 {1 / (6.283185307 * first * gain)}
gsecond 0 out inner 0 1
rsecond out 0 1
csecond out 0 {1 / (6.283185307 * second)}
.ends

* four units with their loop breaks
xlow_light_p low_light_p low_light_sp two_pole_loop gain={gain_low_light} second={second_low_light}
xlow_light_n low_light_n low_light_sn two_pole_loop gain={gain_low_light} second={second_low_light}
vlow_light_p low_light_sp low_light_p dc 0 ac 1
vlow_light_n low_light_sn low_light_n dc 0 ac 1

xhigh_light_p high_light_p high_light_sp two_pole_loop gain={gain_high_light} second={second_high_light}
xhigh_light_n high_light_n high_light_sn two_pole_loop gain={gain_high_light} second={second_high_light}
vhigh_light_p high_light_sp high_light_p dc 0 ac 1
vhigh_light_n high_light_sn high_light_n dc 0 ac 1

xlow_heavy_p low_heavy_p low_heavy_sp two_pole_loop gain={gain_low_heavy} second={second_low_heavy}
xlow_heavy_n low_heavy_n low_heavy_sn two_pole_loop gain={gain_low_heavy} second={second_low_heavy}
vlow_heavy_p low_heavy_sp low_heavy_p dc 0 ac 1
vlow_heavy_n low_heavy_sn low_heavy_n dc 0 ac 1

xhigh_heavy_p high_heavy_p high_heavy_sp two_pole_loop gain={gain_high_heavy} second={second_high_heavy}
xhigh_heavy_n high_heavy_n high_heavy_sn two_pole_loop gain={gain_high_heavy} second={second_high_heavy}
vhigh_heavy_p high_heavy_sp high_heavy_p dc 0 ac 1
vhigh_heavy_n high_heavy_sn high_heavy_n dc 0 ac 1
