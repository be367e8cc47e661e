* written by cells/capacitors.py from its table of arrays; edit the table and rerun
.subckt cap_c2 P N VSS

* active units
* 4 floating units of 17.67 um and half of one grounded unit give
* 2.1203 pF at tt, 0.3% above the target of 2.1134 pF, so that the
* extracted array keeps the differential capacitance of its former four
* units (see the table in cells/capacitors.py). The target is 1.5% under
* the two 26.69 um halves they replace. Four large units keep the
* plates' edges, and with them the extracted coupling between P and N, short.
* One unit for all three arrays would take 244 units or more to bring each
* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units
* by under 0.2%.
* The row runs PABBAN, so both halves and both grounded units share the array's centre.
* top plate on P and bottom plate on VSS, common-mode capacitance for the
* loop of the slave's n2; in series with the N unit it adds half a unit
* differentially
xground_p P VSS cap_cmim w=17.67u l=17.67u
xa1 P N cap_cmim w=17.67u l=17.67u
xb1 N P cap_cmim w=17.67u l=17.67u
xb2 N P cap_cmim w=17.67u l=17.67u
xa2 P N cap_cmim w=17.67u l=17.67u
* top plate on N and bottom plate on VSS, common-mode capacitance for the
* loop of the slave's n2; in series with the P unit it adds half a unit
* differentially
xground_n N VSS cap_cmim w=17.67u l=17.67u

* dummy ring
* units of the same size with both plates on VSS, so the outer active units
* see the same neighbours as the inner ones
xdummy1 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy2 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy3 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy4 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy5 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy6 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy7 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy8 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy9 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy10 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy11 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy12 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy13 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy14 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy15 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy16 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy17 VSS VSS cap_cmim w=17.67u l=17.67u
xdummy18 VSS VSS cap_cmim w=17.67u l=17.67u

.ends cap_c2
