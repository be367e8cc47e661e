* synthetic differential output whose third harmonic settles
* Before 169 us the third harmonic is ten times larger, as in the tone's
* start-up transient, so a window that starts early reads more of it.
.param omega = {6.283185307 * 200k}
bthird third_now 0 v = time < 169u ? 10 * third : third
boutp outp 0 v = 0.5 * (first * sin(omega * time + first_phase / 57.29577951) + v(third_now) * sin(3 * omega * time + third_phase / 57.29577951))
boutn outn 0 v = -0.5 * (first * sin(omega * time + first_phase / 57.29577951) + v(third_now) * sin(3 * omega * time + third_phase / 57.29577951))
