# Control logic area and leakage in power-down

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_power: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Count cells and area without fill and taps
set area 0.0
set cells 0
set flops 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [string match "*fill*" [$master getName]]} {
        continue
    }
    set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
    incr cells
    if {[string match "sg13g2_df*" [$master getName]]} {
        incr flops
    }
}

# Hold pd high with every input quiet
# STA keeps a clock toggling through the static gate whatever the case analysis says, so only
# the leakage is taken. That no gated edge reaches a flip-flop in power-down is the control
# bench's check.
set_case_analysis 1 [get_ports pd]
set_power_activity -input -activity 0
report_power

lassign [sta::design_power [sta::cmd_scene]] internal switching leakage power
puts [format "cell_area_um2 = %.1f" $area]
puts "cells = $cells"
puts "flops = $flops"
puts [format "power_down_leakage_nw = %.3f" [expr {$leakage * 1e9}]]
