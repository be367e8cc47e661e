* written by cells/capacitors.py from its table of arrays; edit the table and rerun
.subckt cap_c1 P N VSS

* active units
* 4 units of 22.73 um give 3.1145 pF at tt, against 3.1150 pF
* for the two 32.17 um halves they replace. Four large units keep the
* plates' edges, and with them the extracted coupling between P and N, short.
* One unit for all three arrays would take 244 units or more to bring each
* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units
* by under 0.2%.
* The row runs ABBA, so both halves share the array's centre.
xa1 P N cap_cmim w=22.73u l=22.73u
xb1 N P cap_cmim w=22.73u l=22.73u
xb2 N P cap_cmim w=22.73u l=22.73u
xa2 P N cap_cmim w=22.73u l=22.73u

* dummy ring
* units of the same size with both plates on VSS, so the outer active units
* see the same neighbours as the inner ones
xdummy1 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy2 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy3 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy4 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy5 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy6 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy7 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy8 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy9 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy10 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy11 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy12 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy13 VSS VSS cap_cmim w=22.73u l=22.73u
xdummy14 VSS VSS cap_cmim w=22.73u l=22.73u

.ends cap_c1
