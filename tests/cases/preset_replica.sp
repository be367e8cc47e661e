* preset replica whose triode gate sits at a set level
.subckt preset_bias out level=0.7
vgate replica_gate 0 dc {level}
rout replica_gate out 1k
.ends
xbias preset_out preset_bias level={level}
rload preset_out 0 1meg
