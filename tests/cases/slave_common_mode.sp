* common-mode level
vcm vcm 0 dc 0.6

* slave nodes, each pair offset from VCM in common mode and apart in difference
.subckt offset_pair p n vcm offset=0
vp p vcm dc {offset + 0.02}
vn n vcm dc {offset - 0.02}
.ends
.subckt offset_slave outp outn vcm first=0 second=0
xfirst n1p n1n vcm offset_pair offset={first}
xsecond n2p n2n vcm offset_pair offset={second}
.ends
xslave outp outn vcm offset_slave first={first} second={second}
xout outp outn vcm offset_pair offset={third}
