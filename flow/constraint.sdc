# reference clock
create_clock -name REF -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks REF]
set_clock_uncertainty -hold 0.05 [get_clocks REF]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# en, rst_n, ref_ok and ref_run change with no relation to REF. They reach
# the first stage of the enable synchroniser, the clears of the reset
# synchroniser, the clears of the clean count and hold register, and bias_en.
# The input delay only gives the timer a start point. The bound of 10 ns, a
# hundredth of the period, replaces the setup and recovery checks and keeps
# each of these paths short, and no hold or removal check applies to an input
# that keeps no phase to the clock.
set async_inputs [get_ports {en rst_n ref_ok ref_run}]
set_input_delay 0 -clock REF $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs to the analog core
# The analog core samples none of the outputs, so a whole REF period bounds
# the paths from the registers.
set_output_delay 0 -clock REF [all_outputs]
