* tunable leapfrog ladder
.subckt tunable_ladder in out vtune slope=2m
.param ohms = 1k
.param omega = 6.283185307e6
bfirst 0 first i = slope * v(vtune) * (v(in) - v(first) - v(second))
cfirst first 0 {1.5963 / (ohms * omega)}
bsecond 0 second i = slope * v(vtune) * (v(first) - v(out))
csecond second 0 {1.0967 / (ohms * omega)}
bthird 0 out i = slope * v(vtune) * (v(second) - v(out))
cthird out 0 {1.5963 / (ohms * omega)}

* leaks for the first operating point
rleak_first first 0 1e12
rleak_second second 0 1e12
rleak_out out 0 1e12
.ends
