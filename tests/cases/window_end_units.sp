* drive
vdrive drive 0 dc 0 ac 1

* transconductance of each end
* The drive reaches each end's held outputs through a matched line of a set
* delay and a buffered pole of a set time constant, and each side carries
* half the set Gm, so the held currents differ by Gm times the drive.
.subckt delayed_pole in out delay=1n tau=1n
tline in 0 line_end 0 z0=1k td={delay}
rmatch line_end 0 1k
ebuffer buffered 0 line_end 0 1
rpole buffered out 1k
cpole out 0 {tau / 1k}
.ends

xshape_low drive shaped_low delayed_pole delay={delay_low} tau={tau_low}
vhold_low_middle_p held_low_p 0 dc 0
vhold_low_middle_n held_low_n 0 dc 0
g_low_p 0 held_low_p shaped_low 0 {gm_low / 2}
g_low_n held_low_n 0 shaped_low 0 {gm_low / 2}

xshape_high drive shaped_high delayed_pole delay={delay_high} tau={tau_high}
vhold_high_middle_p held_high_p 0 dc 0
vhold_high_middle_n held_high_n 0 dc 0
g_high_p 0 held_high_p shaped_high 0 {gm_high / 2}
g_high_n held_high_n 0 shaped_high 0 {gm_high / 2}

* output admittance of each end
* A set conductance, which may be negative, and a set capacitance on each
* side, driven differentially as the bench drives the units' outputs.
vyout_low_p yout_low_p 0 dc 0 ac 0.5
vyout_low_n yout_low_n 0 dc 0 ac 0.5 180
gout_low_p yout_low_p 0 yout_low_p 0 {gout_low}
gout_low_n yout_low_n 0 yout_low_n 0 {gout_low}
cout_low_p yout_low_p 0 {cout_low}
cout_low_n yout_low_n 0 {cout_low}

vyout_high_p yout_high_p 0 dc 0 ac 0.5
vyout_high_n yout_high_n 0 dc 0 ac 0.5 180
gout_high_p yout_high_p 0 yout_high_p 0 {gout_high}
gout_high_n yout_high_n 0 yout_high_n 0 {gout_high}
cout_high_p yout_high_p 0 {cout_high}
cout_high_n yout_high_n 0 {cout_high}
