* written by cells/capacitors.py from its table of arrays; edit the table and rerun
.subckt cap_c3 P N VSS

* active units
* 4 units of 20.86 um give 2.6108 pF at tt, against 2.6106 pF,
* 1.5% under the two 29.67 um halves they replace. Four large units keep the
* plates' edges, and with them the extracted coupling between P and N, short.
* One unit for all three arrays would take 244 units or more to bring each
* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units
* by under 0.2%.
* The row runs ABBA, so both halves share the array's centre.
xa1 P N cap_cmim w=20.86u l=20.86u
xb1 N P cap_cmim w=20.86u l=20.86u
xb2 N P cap_cmim w=20.86u l=20.86u
xa2 P N cap_cmim w=20.86u l=20.86u

* dummy ring
* units of the same size with both plates on VSS, so the outer active units
* see the same neighbours as the inner ones
xdummy1 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy2 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy3 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy4 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy5 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy6 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy7 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy8 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy9 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy10 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy11 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy12 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy13 VSS VSS cap_cmim w=20.86u l=20.86u
xdummy14 VSS VSS cap_cmim w=20.86u l=20.86u

.ends cap_c3
