# Worst setup and hold slack of the routed controller at one corner (LIBERTY, RESULTS set).
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design trim_sar
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the asynchronous reset's release is timed too
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# 1 when every endpoint is constrained and every register clocked
puts "constrained = [check_setup -verbose -unconstrained_endpoints -no_clock -loops]"
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
