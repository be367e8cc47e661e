* stage, extracted by Magic
.subckt stage VDD VSS INP OUT VB
X0 OUT INP mid VSS sg13_lv_nmos ad=1p pd=5u as=3p ps=7u w=2u l=1u pre_layout=0
X1 VDD VB OUT VDD sg13_lv_pmos ad=0.5p pd=2u as=0.25p ps=1u w=1u l=2u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=2p pd=6u as=0 ps=0 w=2u l=1u pre_layout=0
X3 mid INP OUT VSS sg13_lv_nmos ad=10p pd=30u as=20p ps=40u
+ w=4u l=1u pre_layout=0
X4 OUT VB VDD VDD sg13_lv_pmos ad=0.25p pd=1u as=0.5p ps=2u w=1u l=2u pre_layout=0
X5 mid VB VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X6 VDD VB OUT VDD sg13_lv_pmos ad=0.5p pd=2u as=0.25p ps=1u w=1u l=2u pre_layout=0
Cw0 OUT VSS 1.5e-14
Cw1 INP mid 2.5e-16
Cw2 mid VSS 4f
.ends stage
