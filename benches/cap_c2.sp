MEGAF C2 array: plate-to-plate capacitance against its kit units, and each plate to ground against its grounded unit

.include ../cells/cap_c2.spice

* array driven from P, then from N
* The other plate sits on a 0 V source, whose current is the plate-to-plate term alone.
vp_drive pa 0 dc 0 ac 1
vn_sense na 0 0
xfrom_p pa na 0 cap_c2
vp_sense pb 0 0
vn_drive nb 0 dc 0 ac 1
xfrom_n pb nb 0 cap_c2

* reference
* the schematic's 4 floating units of 17.67 um straight from the kit, half each way
vref_drive pr 0 dc 0 ac 1
vref_sense nr 0 0
xref_a1 pr nr cap_cmim w=17.67u l=17.67u
xref_a2 pr nr cap_cmim w=17.67u l=17.67u
xref_b1 nr pr cap_cmim w=17.67u l=17.67u
xref_b2 nr pr cap_cmim w=17.67u l=17.67u

* grounded reference
* one kit unit to ground, as each plate holds
vground_drive gr 0 dc 0 ac 1
xref_ground gr 0 cap_cmim w=17.67u l=17.67u

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

* plate to plate, from both sides
let mutual_p = imag(i(vn_sense))/omega
let mutual_n = imag(i(vp_sense))/omega
let reference = imag(i(vref_sense))/omega
let mutual_pf = 0.5*(mutual_p + mutual_n)*1e12
let reference_pf = reference*1e12
let mutual_error_pct = (mutual_pf/reference_pf - 1)*100

* each plate to ground
* the driven plate's whole load less its plate-to-plate term, and what it
* holds beyond its grounded unit
let p_ground_ff = (-imag(i(vp_drive))/omega - mutual_p)*1e15
let n_ground_ff = (-imag(i(vn_drive))/omega - mutual_n)*1e15
let ground_unit_ff = -imag(i(vground_drive))/omega*1e15
let p_ground_extra_ff = p_ground_ff - ground_unit_ff
let n_ground_extra_ff = n_ground_ff - ground_unit_ff

echo "mutual_error_pct = $&mutual_error_pct"
echo "mutual_pf = $&mutual_pf"
echo "reference_pf = $&reference_pf"
echo "p_ground_ff = $&p_ground_ff"
echo "n_ground_ff = $&n_ground_ff"
echo "ground_unit_ff = $&ground_unit_ff"
echo "p_ground_extra_ff = $&p_ground_extra_ff"
echo "n_ground_extra_ff = $&n_ground_extra_ff"
.endc
.end
