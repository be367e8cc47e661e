* balanced source
vin_p inp 0 dc 0 ac 0.5
vin_n inn 0 dc 0 ac 0.5 180

* doubly terminated ladder
.param ohms = 1k
.param omega = {6.283185307 * edge}
rs_p inp first_p {ohms / 2}
rs_n inn first_n {ohms / 2}
c1 first_p first_n {1.5963 / (ohms * omega)}
l2_p first_p outp {1.0967 * ohms / omega / 2}
l2_n first_n outn {1.0967 * ohms / omega / 2}
c3 outp outn {1.5963 / (ohms * omega)}
rl outp outn {ohms}
