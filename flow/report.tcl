# Sequencer timing figures
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Take the worst slack over both corners
set setup_slack 1e9
set hold_slack 1e9
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    set setup_slack [expr {min($setup_slack, $setup)}]
    set hold_slack [expr {min($hold_slack, $hold)}]
    set path [find_timing_paths -to [get_ports clk_en] -path_delay max -corner $corner]
    set arrival [sta::time_sta_ui [[lindex $path 0] data_arrival_time]]
    puts [format "flow: corner %s setup %.3f ns, hold %.3f ns, clk_en settles %.3f ns after clk_div" \
        $corner $setup $hold $arrival]
}

# Count the router's violations
# The detailed router leaves its markers in the database under DRC. A
# missing category means the block was never routed, which must fail.
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
    puts "flow: no routing markers in 6_final.odb"
    exit 1
}
set violations [$category getMarkerCount]

puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts "route_violations = $violations"
