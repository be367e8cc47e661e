* written by cells/capacitors.py from its table of arrays; edit the table and rerun
.subckt cap_c1 P N VSS

* active units
* 4 units of 22.615 um give 3.0686 pF at tt, against 3.0683 pF,
* 1.5% under the two 32.17 um halves they replace. Four large units keep the
* plates' edges, and with them the extracted coupling between P and N, short.
* One unit for all three arrays would take 244 units or more to bring each
* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units
* by under 0.2%.
* The row runs ABBA, so both halves share the array's centre.
xa1 P N cap_cmim w=22.615u l=22.615u
xb1 N P cap_cmim w=22.615u l=22.615u
xb2 N P cap_cmim w=22.615u l=22.615u
xa2 P N cap_cmim w=22.615u l=22.615u

* dummy ring
* units of the same size with both plates on VSS, so the outer active units
* see the same neighbours as the inner ones
xdummy1 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy2 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy3 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy4 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy5 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy6 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy7 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy8 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy9 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy10 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy11 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy12 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy13 VSS VSS cap_cmim w=22.615u l=22.615u
xdummy14 VSS VSS cap_cmim w=22.615u l=22.615u

.ends cap_c1
