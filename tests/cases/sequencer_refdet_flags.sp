* REF as in the refdet bench, and ideal flags with known delays
* REF_RUN falls short_delay_low after the falling edge at 39.75 us and
* short_delay_high after the rising edge at 44.25 us. A dip of REF_RUN at
* 24 us while REF runs is added when dip is 1, and REF_RUN stays high
* through the second missing pulse when trip_high is 0.
.param vdd = 1.2
vvdd VDD 0 {vdd}
vref_pulse ref_pulse 0 pulse({vdd} 0 0.25u 2n 2n 0.498u 1u)
bref_drive REF 0 v = (time > 10u && time < 18u) ? 0 :
+ (time > 27.5u && time < 35.5u) ? {vdd} :
+ (time > 40u && time < 41u) ? 0 :
+ (time > 44.5u && time < 45.5u) ? {vdd} : {vdd} - v(ref_pulse)
vref_ok REF_OK 0 pwl(0 {vdd} 11.95u {vdd} 11.951u 0 18.5u 0 18.501u {vdd}
+ 29.55u {vdd} 29.551u 0 36.05u 0 36.051u {vdd})
vref_run REF_RUN 0 pwl(0 {vdd} 10.35u {vdd} 10.351u 0 18.35u 0 18.351u {vdd}
+ 24u {vdd} 24.001u {vdd * (1 - dip)} 24.1u {vdd * (1 - dip)} 24.101u {vdd}
+ 27.85u {vdd} 27.851u 0 35.85u 0 35.851u {vdd}
+ {39.75u + short_delay_low} {vdd} {39.751u + short_delay_low} 0 41.35u 0 41.351u {vdd}
+ {44.25u + short_delay_high} {vdd} {44.251u + short_delay_high} {vdd * (1 - trip_high)}
+ 45.85u {vdd * (1 - trip_high)} 45.851u {vdd})
* 50 nA drawn from the detector supply
vdetector_supply detector_supply 0 {vdd}
rdetector detector_supply 0 24meg
