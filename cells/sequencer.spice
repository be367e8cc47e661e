.subckt sequencer VDD VSS REF EN RST_N REF_OK REF_RUN BIAS_EN PRESET HOLD CLAMP READY

* input buffers
xbuffer_ref ref_buffered REF VDD VSS sg13g2_buf_1
xbuffer_en en_buffered EN VDD VSS sg13g2_buf_1
xbuffer_rst_n rst_n_buffered RST_N VDD VSS sg13g2_buf_1
xbuffer_ref_ok ref_ok_buffered REF_OK VDD VSS sg13g2_buf_1
xbuffer_ref_run ref_run_buffered REF_RUN VDD VSS sg13g2_buf_1

* input bridges
* One threshold at half the supply and no band between in_low and in_high.
* A band would hand X to the flops for the length of each edge, and since
* 0 to X and X to 1 are both rising edges in Verilog, REF would clock twice.
* The kit buffer carries the real input delay, so the bridge adds only 1 ps.
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
aref_bridge [ref_buffered] [ref_digital] input_bridge
aen_bridge [en_buffered] [en_digital] input_bridge
arst_n_bridge [rst_n_buffered] [rst_n_digital] input_bridge
aref_ok_bridge [ref_ok_buffered] [ref_ok_digital] input_bridge
aref_run_bridge [ref_run_buffered] [ref_run_digital] input_bridge

* sequencer logic
* The inputs and outputs follow the port order of megaf_seq. The delay of
* 200 ps stands for the clock-to-output time of a kit flip-flop. The reset
* at time zero reaches SPICE at its first time point, so d_cosim warns once
* of an impossible output delay there.
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/seq/megaf_seq.vvp"] delay=200p
asequencer [ref_digital en_digital rst_n_digital ref_ok_digital ref_run_digital]
+ [bias_en_digital preset_digital hold_digital clamp_digital ready_digital]
+ sequencer_logic

* output bridges
* Edges of 200 ps, about the output slew of a kit flip-flop, into the kit
* buffer, which then sets the edge that the switches see. An unknown level
* sits at half the supply, so that a bench can catch it.
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p
abias_en_bridge [bias_en_digital] [bias_en_level] output_bridge
apreset_bridge [preset_digital] [preset_level] output_bridge
ahold_bridge [hold_digital] [hold_level] output_bridge
aclamp_bridge [clamp_digital] [clamp_level] output_bridge
aready_bridge [ready_digital] [ready_level] output_bridge

* output buffers
xbuffer_bias_en BIAS_EN bias_en_level VDD VSS sg13g2_buf_2
xbuffer_preset PRESET preset_level VDD VSS sg13g2_buf_2
xbuffer_hold HOLD hold_level VDD VSS sg13g2_buf_2
xbuffer_clamp CLAMP clamp_level VDD VSS sg13g2_buf_2
xbuffer_ready READY ready_level VDD VSS sg13g2_buf_2

.ends sequencer
