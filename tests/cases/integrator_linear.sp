* linear integrator with a fixed gate shift
* The output is vbal + a0 (vin - vos) at DC, with a0 / gm of resistance and
* 40 pF on it. Ctune is the output, the gate line sits shift above it, and
* the output devices' nodes sit pside above and nside below it.
.subckt linear_integrator inp inn vtune a0=5000 gm=50u vos=100u vbal=0.4 shift=0.35 pside=0.3 nside=0.2
gout 0 out inp inn {gm}
vvos_ref ref 0 {vbal - a0 * vos}
rout out ref {a0 / gm}
cout out 0 40p
rtune out ctune 1
bgate vtune 0 v = v(ctune) + shift
bfold foldr 0 v = v(out) + pside
bmirror mirr 0 v = v(out) - nside
.ends

* supplies and common mode
* 5 uA awake and 100 nA asleep at 1.2 V
vvdd VDD 0 {vdd}
vvdd_gain VDD_GAIN VDD 0
rgain_load VDD_GAIN 0 240k
vvdd_hold VDD_HOLD VDD 0
rhold_load VDD_HOLD 0 12meg
vcm VCM 0 0.6

* servo as in the bench
vtarget target 0 0.75
eservo_drive servo_in 0 target gain_vtune 1
rservo servo_in servo 1e9
cservo servo 0 1
eservo_input gain_bias VCM servo 0 1
vgain_ac gain_inp gain_bias dc 0 ac 1
xgain gain_inp VCM gain_vtune linear_integrator a0={a0} gm={gm} vos={vos} vbal={vbal} shift={shift} pside={pside} nside={nside}

* held Ctune that loses a fixed current from 41 us
* The keeper's node stands offset above it.
.subckt held_tune vtune leak=0.5n offset=-5m shift=0.35
bctune ctune 0 v = 0.45 - leak * max(time - 41u, 0) / 32p
bmiddle hmid 0 v = v(ctune) + offset
bgate vtune 0 v = v(ctune) + shift
.ends
vhold_target hold_target 0 0.75
xhold hold_vtune held_tune leak={leak} offset={offset} shift={shift}
