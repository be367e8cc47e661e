* master of two first-order sections
.subckt tuned_master drp drn mop mon vtune slope=12.5m capacitance=1n polarity=1
bfirst_p 0 m1p i = slope * v(vtune) * (v(drp) - v(m1p))
bfirst_n 0 m1n i = slope * v(vtune) * (v(drn) - v(m1n))
cfirst_p m1p 0 {capacitance}
cfirst_n m1n 0 {capacitance}
bsecond_p 0 mop i = slope * v(vtune) * (polarity * v(m1p) - v(mop))
bsecond_n 0 mon i = slope * v(vtune) * (polarity * v(m1n) - v(mon))
csecond_p mop 0 {capacitance}
csecond_n mon 0 {capacitance}

* leaks for the first operating point
rleak_first_p m1p 0 1e12
rleak_first_n m1n 0 1e12
rleak_second_p mop 0 1e12
rleak_second_n mon 0 1e12
.ends
