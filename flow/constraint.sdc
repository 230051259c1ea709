source /opt/signoff/sdc.tcl

create_clock -name clk -period 3906.25 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n start code_in[*] comp_out}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 100 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
