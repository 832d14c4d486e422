# ------------------------------------------------------------------------------
# sta.tcl  Routed sar_ctrl slack at one Liberty corner
# ------------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sar_ctrl
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Checks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
exit
