create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# output budget from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 50 [get_ports pgood]
set_output_delay {*}$outside -min 0 [get_ports pgood]

# en and trip are asynchronous to clk and pass two-flop synchronisers, so they keep a 5 ns bound and no hold check
set_input_delay 0 -clock clk [get_ports {en trip}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {en trip}]
set_false_path -hold -from [get_ports {en trip}]
