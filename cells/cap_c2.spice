* written by cells/capacitors.py from its table of arrays; edit the table and rerun
.subckt cap_c2 P N VSS

* active units
* 4 units of 18.77 um give 2.1139 pF at tt, against 2.1134 pF,
* 1.5% under the two 26.69 um halves they replace. Four large units keep the
* plates' edges, and with them the extracted coupling between P and N, short.
* One unit for all three arrays would take 244 units or more to bring each
* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units
* by under 0.2%.
* The row runs ABBA, so both halves share the array's centre.
xa1 P N cap_cmim w=18.77u l=18.77u
xb1 N P cap_cmim w=18.77u l=18.77u
xb2 N P cap_cmim w=18.77u l=18.77u
xa2 P N cap_cmim w=18.77u l=18.77u

* dummy ring
* units of the same size with both plates on VSS, so the outer active units
* see the same neighbours as the inner ones
xdummy1 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy2 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy3 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy4 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy5 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy6 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy7 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy8 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy9 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy10 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy11 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy12 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy13 VSS VSS cap_cmim w=18.77u l=18.77u
xdummy14 VSS VSS cap_cmim w=18.77u l=18.77u

.ends cap_c2
