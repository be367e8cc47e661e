* balanced source into a resistor, no filter
vin_p inp 0 dc 0 ac 0.5 sin(0 37.5m 200k)
vin_n inn 0 dc 0 ac 0.5 180 sin(0 -37.5m 200k)
rload inp inn 1k
