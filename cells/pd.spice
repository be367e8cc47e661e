.subckt pd VDD VSS INP INN PH PHB OUTP OUTN

* While PH is high OUTP - OUTN follows INP - INN, and while PHB is high it
* follows INN - INP.

* straight switches
* Minimum devices, since their channel charge is an offset at the detector
* output. Their on-resistance is small against the 600 kOhm that follows.
xstraightpn INP PH sidea VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xstraightpp INP PHB sidea VDD sg13_lv_pmos w=1u l=0.13u ng=1
xstraightnn INN PH sideb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xstraightnp INN PHB sideb VDD sg13_lv_pmos w=1u l=0.13u ng=1

* crossed switches
xcrossedpn INP PHB sideb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcrossedpp INP PH sideb VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcrossednn INN PHB sidea VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcrossednp INN PH sidea VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ripple filter resistors
* 601 kOhm at tt. The master's Cm already includes this load on its second
* section, so the value stays.
xrfiltera sidea OUTP VSS rppd w=0.5u l=107u b=10
xrfilterb sideb OUTN VSS rppd w=0.5u l=107u b=10

* ripple filter capacitors
* The integrator's input gates give about 2.2 pF a side. With these 0.8 pF the
* ripple pole lies between 73 and 102 kHz over the corners, 89 kHz at tt.
xcfiltera OUTP VSS cap_cmim w=23u l=23u
xcfilterb OUTN VSS cap_cmim w=23u l=23u

* wire estimates
cwsidea sidea VSS 10f
cwsideb sideb VSS 10f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f

.ends pd
