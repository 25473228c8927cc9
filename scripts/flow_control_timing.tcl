# Control logic timing at one Liberty corner

source [file join [file dirname [info script]] flow_read.tcl]

foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_RCX FLOW_SDC FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_control_timing: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)

# Load only this corner's Liberty and the routed design
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# Extract parasitics with the platform's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Read the constraints as the flow did
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Refuse unclocked registers, unconstrained endpoints and loops
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts stderr "flow_control_timing: constraints incomplete at $corner\n$problems"
    exit 1
}

# Refuse a design with nothing timed
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} {
        puts stderr "flow_control_timing: no constrained path at $corner"
        exit 1
    }
}

# Print the worst paths for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}

puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
