# Conversion control constraints

source /opt/signoff/sdc.tcl

set clock_period 6.25
set input_fraction 0.3
set capture_fraction 0.3
set switch_fraction 0.5

# Define the clock
create_clock -name clk -period $clock_period [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Budget the ports from the registers' mean clock arrival, which is the port itself before the tree
set outside [at_mean_arrival clk]

# stop comes from a register on clk next to the channel
set_input_delay {*}$outside -max [expr {$input_fraction * $clock_period}] [get_ports stop]
set_input_delay {*}$outside -min 0 [get_ports stop]

# code and valid go to the user's capture register on clk
set_output_delay {*}$outside -max [expr {$capture_fraction * $clock_period}] [get_ports {code[*] valid}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] valid}]

# The switch controls must have settled by the middle of the cycle
set_output_delay {*}$outside -max [expr {$switch_fraction * $clock_period}] [get_ports {dis arm rst_req}]
set_output_delay {*}$outside -min 0 [get_ports {dis arm rst_req}]

# trip and rng are asynchronous and each enters a two-register synchroniser, so no path from them is timed
set_input_delay {*}$outside 0 [get_ports {trip rng}]
set_false_path -from [get_ports {trip rng}]

# rst_n is asynchronous and its release is not synchronised here, so recovery and removal are left to the system
set_input_delay {*}$outside 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
