# Worst setup and hold slack of the routed sequencer at one Liberty corner, with a 5% derate
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sequencer
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
exit
