.subckt clamp VDD VSS OUTP OUTN CLAMP

* clamp complement
xinverter clamp_n CLAMP VDD VSS sg13g2_inv_1

* transmission gate
* At 0.13 um the halo pocket raises Vth, so 0.3 um gives a lower on-resistance at ss_cold for the same width.
* The widths keep the on-resistance under 5 kOhm at ss_cold and 1.08 V, where both devices have the least overdrive.
xnmos OUTP CLAMP OUTN VSS sg13_lv_nmos w=3u l=0.3u ng=2
xpmos OUTP clamp_n OUTN VDD sg13_lv_pmos w=8u l=0.3u ng=4

.ends clamp
