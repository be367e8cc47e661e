* Vtune step response of first order
bvtune vtune 0 v = 0.5 + ripple * sin(6.283185307 * (time < 80.5u ? 1e6 : 1.02e6) * (time - 80.5u))
+ + (time < 80.5u ? 0 : step * (1 - exp(-(time - 80.5u) / 5u)))
