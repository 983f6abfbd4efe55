# Timed one corner at a time on the routed database, as sign-off would.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_db $::env(ROUTED_ODB)
read_liberty $platform/lib/$::env(CORNER_LIB)
read_sdc $::env(FLOW_SRC)/flow/constraint.sdc
source $platform/setRC.tcl
extract_parasitics -ext_model_file $platform/IHP_rcx_patterns.rules

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_design_area
puts "cell_count = [llength [get_cells *]]"
