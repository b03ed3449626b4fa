current_design alcentro_sequencer

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bank in the same clock domain
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set registers [get_ports {swap scan mask[*] channel[*]}]
set_input_delay -clock clk -max 6 $registers
set_input_delay -clock clk -min 0.3 $registers

# adc sample input and the switches' gate buffers
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 6 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n is asynchronous and reaches only clear pins. The state leaves reset through
# the two-flop synchroniser, and the switch flops hold their values until it does,
# so its paths keep only a bound on their spread and no hold or removal check. The
# zero input delay gives the bound its start.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
