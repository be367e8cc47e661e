* balanced source into a divider, no edge
vin_p inp 0 dc 0 ac 0.5
vin_n inn 0 dc 0 ac 0.5 180
rs_p inp outp 500
rs_n inn outn 500
rl outp outn 1k
