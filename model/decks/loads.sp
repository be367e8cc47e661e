MEGAF model block run: node loads of the slave and the master

* supply and bias
vvdd VDD 0 {vdd}
vvss VSS 0 0
ven en_drive 0 0
xen_driver EN en_drive VDD VSS sg13g2_inv_1
xbias VDD VSS EN VBN VBCN VBCP VBP VCM VDRP VDRN VPRESET bias

* ladder arrays
* Each is driven from P with N on a 0 V source, and from N with P on one,
* so the held plate's current is the plate-to-plate term alone.
vc1_pdrive c1_pa 0 dc 0 ac 1
vc1_nsense c1_na 0 0
xc1_from_p c1_pa c1_na 0 cap_c1
vc1_psense c1_pb 0 0
vc1_ndrive c1_nb 0 dc 0 ac 1
xc1_from_n c1_pb c1_nb 0 cap_c1
vc2_pdrive c2_pa 0 dc 0 ac 1
vc2_nsense c2_na 0 0
xc2_from_p c2_pa c2_na 0 cap_c2
vc2_psense c2_pb 0 0
vc2_ndrive c2_nb 0 dc 0 ac 1
xc2_from_n c2_pb c2_nb 0 cap_c2
vc3_pdrive c3_pa 0 dc 0 ac 1
vc3_nsense c3_na 0 0
xc3_from_p c3_pa c3_na 0 cap_c3
vc3_psense c3_pb 0 0
vc3_ndrive c3_nb 0 dc 0 ac 1
xc3_from_n c3_pb c3_nb 0 cap_c3

* master section capacitors and the rated load
* the kit devices at the sizes of the master cell and the benches
vcm1_drive cm1_a 0 dc 0 ac 1
vcm1_sense cm1_b 0 0
xcm1a cm1_a cm1_b cap_cmim w=@cm1_size@ l=@cm1_size@
xcm1b cm1_b cm1_a cap_cmim w=@cm1_size@ l=@cm1_size@
vcm2_drive cm2_a 0 dc 0 ac 1
vcm2_sense cm2_b 0 0
xcm2a cm2_a cm2_b cap_cmim w=@cm2_size@ l=@cm2_size@
xcm2b cm2_b cm2_a cap_cmim w=@cm2_size@ l=@cm2_size@
vload_drive load_a 0 dc 0 ac 1
xload load_a 0 cap_cmim w=@load_size@ l=@load_size@

* open clamp on the slave output
vclamp_p clamp_p VCM dc 0 ac 0.5
vclamp_n clamp_n VCM dc 0 ac 0.5 180
vclamp CLAMP 0 0
xclamp VDD VSS clamp_p clamp_n CLAMP clamp

* detector and integrator on the master output
* The commutating switches are held in one state and the hold is open, as
* in the quadrature bench.
vpd_p pd_p VCM dc 0 ac 0.5
vpd_n pd_n VCM dc 0 ac 0.5 180
vphase PH 0 {vdd}
vphase_bar PHB 0 0
xpd VDD VSS pd_p pd_n PH PHB FILTP FILTN pd
vhold HOLD 0 0
vpreset PRESET 0 0
xintegrator VDD VSS FILTP FILTN VTUNE_HELD VPRESET HOLD PRESET VBN VBCN VBCP VBP EN integrator
