* tuning voltage fixture
vtune vtune 0 dc 0.75

* one slave unit whose pair sources sit at set levels
.subckt triode_unit gate source_p=0.28 source_n=0.25
vsource_p sp 0 dc {source_p}
vsource_n sn 0 dc {source_n}
rgate gate 0 1meg
.ends
.subckt triode_slave gate source_p=0.28 source_n=0.25
xg21 gate triode_unit source_p={source_p} source_n={source_n}
.ends
xslave vtune triode_slave source_p={source_p} source_n={source_n}
