read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design legrim_ctrl
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# 5% on every cell and wire delay, early paths faster and late paths slower
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay $::env(CHECK) -group_path_count 3 -format full_clock_expanded -digits 3
puts "worst_slack_s = [sta::worst_slack_cmd $::env(CHECK)]"
