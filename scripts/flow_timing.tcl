# Register timing at one Liberty corner

source [file join [file dirname [info script]] flow_read.tcl]

foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_RCX FLOW_SDC FLOW_SEL_MASK FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_timing: $name is not set"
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
    puts stderr "flow_timing: constraints incomplete at $corner\n$problems"
    exit 1
}

# Refuse a design with nothing timed
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} {
        puts stderr "flow_timing: no constrained path at $corner"
        exit 1
    }
}

# Print the worst paths for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]

# Stop where the sel gates take more than the mask
if {!$::env(FLOW_SEL_MASK)} {
    exit 0
}

# Race the sel mask against the shadow at the rising edge of sle
# Each sel gate has one input behind a shadow flop and one on the sle tree. The sle
# input must arrive late before the flop output arrives early, or a new gate can turn
# on while the old one is still on.
proc arrival_text {pin} {
    sta::redirect_string_begin
    report_arrival $pin
    return [sta::redirect_string_end]
}

proc behind_register {pin} {
    foreach cell [get_fanin -to $pin -flat -only_cells] {
        if {$cell ne "NULL" && [lsearch -exact $::registers [get_full_name $cell]] >= 0} {
            return 1
        }
    }
    return 0
}

set registers {}
foreach cell [all_registers -cells] {
    lappend registers [get_full_name $cell]
}
set leads {}
foreach port [get_ports {sel[*]}] {
    set gates {}
    foreach cell [get_fanin -to $port -flat -only_cells] {
        if {$cell eq "NULL" || [lsearch -exact $registers [get_full_name $cell]] >= 0} {
            continue
        }
        set shadow {}
        set mask {}
        foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
            if {[behind_register $pin]} {
                lappend shadow $pin
            } else {
                lappend mask $pin
            }
        }
        if {[llength $shadow] == 1 && [llength $mask] == 1} {
            lappend gates [list $mask $shadow]
        }
    }
    if {[llength $gates] != 1} {
        puts stderr "flow_timing: no single mask gate ahead of [get_full_name $port]"
        exit 1
    }
    lassign [lindex $gates 0] mask shadow
    set mask_late [lindex [flow::arrivals [arrival_text $mask] sle ^] 1]
    set shadow_early [lindex [flow::arrivals [arrival_text $shadow] sle ^] 0]
    set lead [expr {$shadow_early - $mask_late}]
    puts [format "%s: mask %s late %.3f ns, shadow %s early %.3f ns, lead %.3f ns" \
        [get_full_name $port] [get_full_name $mask] $mask_late [get_full_name $shadow] $shadow_early $lead]
    lappend leads $lead
}
if {[llength $leads] != 6} {
    puts stderr "flow_timing: [llength $leads] sel outputs found, not 6"
    exit 1
}

puts [format "mask_lead_%s_ns = %.4f" $corner [tcl::mathfunc::min {*}$leads]]
