* a small cell with a two-finger pair device and a three-finger load
.subckt stage VDD VSS INP OUT VB
xpair OUT INP mid VSS sg13_lv_nmos w=6u l=1u ng=2
xtail mid VB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xload OUT VB VDD VDD sg13_lv_pmos w=3u l=2u ng=3
.ends stage
