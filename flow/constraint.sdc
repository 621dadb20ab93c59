current_design sequencer

source /opt/signoff/sdc.tcl

set period 500.0
set async_inputs [get_ports {rst_n test_mode trip}]
set outputs [all_outputs]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the derate of the sign-off timing, so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# input of a switch driver and its wire
set_load 0.02 $outputs

set outside [at_mean_arrival clk]

# these inputs are synchronised inside, so their delay only anchors them to the clock,
# the bound keeps the wire to the first flop short, and no hold check applies
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# the switch drivers act on levels, so an output only has to settle well inside the cycle
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
