* sequencer smoke stimulus with ideal outputs at known REF edges
* Every output follows its REF edge by 5 ns. cold_ready and wake_hold move
* READY on the cold start and HOLD on the wake by whole REF cycles.
.param vdd = 1.2
vvdd VDD 0 {vdd}
vref_pulse ref_pulse 0 pulse({vdd} 0 0.25u 2n 2n 0.498u 1u)
bref REF 0 v = (time > 195u && time < 196u) ? 0 :
+ (time > 209.5u && time < 210.5u) ? {vdd} :
+ (time > 230u && time < 250u) ? 0 :
+ (time > 385u) ? 0 : {vdd} - v(ref_pulse)
ven EN 0 pwl(0 0 4.6u 0 4.602u {vdd} 140.6u {vdd} 140.602u 0
+ 170.6u 0 170.602u {vdd} 385.6u {vdd} 385.602u 0)
vref_run REF_RUN 0 pwl(0 {vdd} 195.35u {vdd} 195.352u 0 196.35u 0 196.352u {vdd}
+ 209.85u {vdd} 209.852u 0 210.85u 0 210.852u {vdd}
+ 230.35u {vdd} 230.352u 0 250.35u 0 250.352u {vdd} 385.35u {vdd} 385.352u 0)
vref_ok REF_OK 0 pwl(0 {vdd} 232.75u {vdd} 232.752u 0 250.35u 0 250.352u {vdd}
+ 387.75u {vdd} 387.752u 0)
vbias_en BIAS_EN 0 pwl(0 0 8.255u 0 8.257u {vdd} 144.255u {vdd} 144.257u 0
+ 174.255u 0 174.257u {vdd} 232.755u {vdd} 232.757u 0
+ 254.255u 0 254.257u {vdd} 387.755u {vdd} 387.757u 0)
vpreset PRESET 0 pwl(0 0 12.255u 0 12.257u {vdd} 20.255u {vdd} 20.257u 0
+ 260.255u 0 260.257u {vdd} 268.255u {vdd} 268.257u 0)
vhold HOLD 0 pwl(0 0 20.255u 0 20.257u {vdd} 143.255u {vdd} 143.257u 0
+ {185.255u + wake_hold * 1u} 0 {185.257u + wake_hold * 1u} {vdd}
+ 195.3505u {vdd} 195.3525u 0 207.255u 0 207.257u {vdd}
+ 209.8505u {vdd} 209.8525u 0 221.255u 0 221.257u {vdd}
+ 230.3505u {vdd} 230.3525u 0 266.255u 0 266.257u {vdd} 385.3505u {vdd} 385.3525u 0)
vclamp CLAMP 0 pwl(0 {vdd} 128.255u {vdd} 128.257u 0 143.255u 0 143.257u {vdd}
+ 174.255u {vdd} 174.257u 0 232.755u 0 232.757u {vdd} 376.255u {vdd} 376.257u 0
+ 387.755u 0 387.757u {vdd})
vready READY 0 pwl(0 0 {132.255u + cold_ready * 1u} 0 {132.257u + cold_ready * 1u} {vdd}
+ 143.255u {vdd} 143.257u 0 177.255u 0 177.257u {vdd} 232.755u {vdd} 232.757u 0
+ 380.255u 0 380.257u {vdd} 387.755u {vdd} 387.757u 0)
