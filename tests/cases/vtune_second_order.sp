* Vtune step response of second order
.param damping = {-ln(overshoot) / sqrt(9.8696044 + ln(overshoot) * ln(overshoot))}
.param natural = {6.283185307 * 40k}
.param damped = {natural * sqrt(1 - damping * damping)}
bvtune vtune 0 v = 0.5 + ripple * sin(6.283185307 * (time < 80.5u ? 1e6 : 1.02e6) * (time - 80.5u))
+ + (time < 80.5u ? 0 : step * (1 - exp(-damping * natural * (time - 80.5u))
+ * (cos(damped * (time - 80.5u)) + damping / sqrt(1 - damping * damping) * sin(damped * (time - 80.5u)))))
