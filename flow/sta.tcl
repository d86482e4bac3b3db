# Routed timing at one corner

set results $::env(RESULTS_DIR)
set spef $results/6_final.spef

# Load the routed block with this corner's library alone
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_spef $spef

# Read the constraints after the tree, then the parasitics again so the port loads are annotated
set ::clock_tree_built 1
read_sdc $::env(TAC_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

# Report the worst paths and the endpoints left unconstrained
puts "corner $::env(STA_CORNER): $::env(STA_LIBERTY)"
report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Give the worst slacks in ns
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
