* synthetic differential output
.param omega = {6.283185307 * 200k}
boutp outp 0 v = 0.5 * (first * sin(omega * time + first_phase / 57.29577951) + third * sin(3 * omega * time + third_phase / 57.29577951))
boutn outn 0 v = -0.5 * (first * sin(omega * time + first_phase / 57.29577951) + third * sin(3 * omega * time + third_phase / 57.29577951))
