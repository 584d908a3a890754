read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design bantel_ctrl

# The SDC's loads are timed wrongly until the SPEF is read after them, and its port
# budgets need the parasitics to find the mean clock arrival, so the SPEF is read twice.
read_spef $::env(SPEF)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst of setup and hold
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "no constrained path: setup $setup, hold $hold"
}
puts "setup_slack_ns $setup"
puts "hold_slack_ns $hold"
puts "worst_slack_ns [expr {min($setup, $hold)}]"
