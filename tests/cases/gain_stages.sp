* balanced input through 1 kOhm per side
vgain_p gain_source_p 0 dc 0 ac 0.5
vgain_n gain_source_n 0 dc 0 ac 0.5 180
rgain_p gain_source_p gain_in_p 1k
rgain_n gain_source_n gain_in_n 1k

* one Gm and one Rout per side
glow_p gain_low_p 0 gain_in_p 0 12.5u
glow_n gain_low_n 0 gain_in_n 0 12.5u
rlow_p gain_low_p 0 4meg
rlow_n gain_low_n 0 4meg
ghigh_p gain_high_p 0 gain_in_p 0 25u
ghigh_n gain_high_n 0 gain_in_n 0 25u
rhigh_p gain_high_p 0 4meg
rhigh_n gain_high_n 0 4meg
