* tuning voltage fixture
vtune vtune 0 dc 0.5

* balanced source and a slave whose edge is 2 MHz per volt of Vtune
vin_p inp 0 dc 0 ac 0.5
vin_n inn 0 dc 0 ac 0.5 180
xslave_p inp outp vtune tunable_ladder
xslave_n inn outn vtune tunable_ladder
