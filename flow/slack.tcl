set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/5_route.odb

# parasitics of the routed wires, one extraction for both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(FLOW_WORK)/5_route.spef

# the committed constraints, with port delays from the built tree
set ::clock_tree_built 1
source $::env(CAL_SDC)
read_spef $::env(FLOW_WORK)/5_route.spef

set channel [open $::env(FLOW_WORK)/slack.txt w]
foreach corner {slow fast} {
    puts $channel "$corner setup [worst_slack -corner $corner -max]"
    puts $channel "$corner hold [worst_slack -corner $corner -min]"
}
close $channel
