# Control logic area and power in power-down

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow_control_power: $name is not set"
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

# Hold pd high with ref_clk running and every other input quiet
# Case analysis stops the clock at the static gate, as the gate does in silicon.
set_case_analysis 1 [get_ports pd]
set_power_activity -input -activity 0
set_power_activity -input_ports ref_clk -activity 2 -duty 0.5
report_power

set total [sta::design_power [sta::cmd_corner]]
lassign $total internal switching leakage power
puts [format "cell_area_um2 = %.1f" $area]
puts "cells = $cells"
puts "flops = $flops"
puts [format "power_down_total_nw = %.3f" [expr {$power * 1e9}]]
puts [format "power_down_leakage_nw = %.3f" [expr {$leakage * 1e9}]]
puts [format "power_down_switching_nw = %.3f" [expr {($internal + $switching) * 1e9}]]
