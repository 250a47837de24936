# Timing of the routed kulamp_seq at one corner

read_liberty $::env(KULAMP_LIB)
read_db $::env(KULAMP_ODB)

# Extract the routed wires at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KULAMP_RC_RULES)
write_spef $::env(KULAMP_SPEF)
read_spef $::env(KULAMP_SPEF)

# Read the constraints with the tree built and derate by 5%
set ::clock_tree_built 1
source $::env(KULAMP_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Fail on anything left unconstrained
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts "error: check_setup found timing problems"
    exit 1
}

# Keep the worst paths for the reader
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(KULAMP_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(KULAMP_REPORT)

# Print the worst slacks
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"

# Print the block's size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} {
        incr cells
    }
}
puts [format "die_area_um2 %.2f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts "cell_count $cells"
