# ==============================================================================
# timing.tcl -- routed slack of the control logic at one corner
# ==============================================================================

# Design and corner
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC_FILE)

# Parasitics
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)
read_spef $::env(SPEF_FILE)

# Paths to every output
set missing 0
foreach port [get_ports -filter "direction == output"] {
    if {[llength [find_timing_paths -to $port -path_delay min_max]] < 2} {
        puts "no path to [get_full_name $port]"
        incr missing
    }
}
puts "untimed_outputs = $missing"

# Worst slack
set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold  [sta::format_time [sta::worst_slack_cmd min] 4]
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
