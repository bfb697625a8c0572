# Slack of the routed logic at one corner, on the flow's final database and extraction
read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef

puts "corner $env(FLOW_CORNER)"
puts "check_setup begin"
flush stdout
check_setup -verbose
puts "check_setup end"
flush stdout
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Paths for the reader
report_checks -path_delay min_max -group_path_count 20 -format end
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
