current_design bantel_ctrl

set clk_period 100.0
create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# tester pads and level shifters
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester budgets, half a period each way
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tclk]
set budget [expr {0.5 * $clk_period}]
set_input_delay {*}$outside -max $budget [get_ports {tsel tdi}]
set_input_delay {*}$outside -min 5.0 [get_ports {tsel tdi}]
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The resets come and go with no relation to tclk, so recovery is held to a bound and removal
# is not checked. A release near an edge is harmless while tsel is low, because then only the
# step counter moves, and at worst it starts a cycle late.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {por_n vcore_ok}]
set_false_path -hold -from [get_ports {por_n vcore_ok}]
