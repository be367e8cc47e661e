* Vtune step response of second order
.param damping = {-ln(overshoot) / sqrt(9.8696044 + ln(overshoot) * ln(overshoot))}
.param natural = {6.283185307 * 40k}
.param damped = {natural * sqrt(1 - damping * damping)}
bvtune vtune 0 v = 0.5 + ripple * sin(6.283185307 * (time < 80u ? 1e6 : 1.02e6) * (time - 80u))
+ + (time < 80u ? 0 : step * (1 - exp(-damping * natural * (time - 80u))
+ * (cos(damped * (time - 80u)) + damping / sqrt(1 - damping * damping) * sin(damped * (time - 80u)))))
