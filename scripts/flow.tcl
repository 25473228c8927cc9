#!/usr/bin/env tclsh
# Logic through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_read.tcl]

# Pick the design
# The register's sel outputs are masked by sle, and that race is timed; the control logic's
# sel gates also take pd, and its power-down power is read instead.
set design [expr {$argc ? [lindex $argv 0] : "register"}]
switch -- $design {
    register {
        set top test_register
        set config [file join $root flow config.mk]
        set sdc [file join $root flow test_register.sdc]
        set folder flow
    }
    control {
        set top ladder_control
        set config [file join $root flow control config.mk]
        set sdc [file join $root flow control ladder_control.sdc]
        set folder flow_control
    }
    default {
        puts stderr "usage: flow.tcl ?register|control?"
        exit 2
    }
}

# Stop with a reason and no figures
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc say {message} {
    puts "flow: $message"
    flush stdout
}

# Check the tools
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the OpenROAD flow"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}
set flow_home $::env(FLOW_HOME)
set platform_dir [file join $flow_home platforms ihp-sg13g2]

# Work under the bench folder, or under build/ when run by hand
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build $folder]
}
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Run the stock flow from synthesis to the final layout
say "running the stock flow in $work"
set status [catch {
    exec make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 >$log 2>@1
} result]
if {$status} {
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "the stock flow stopped (log in $log)"
}

# Require every result the figures come from
set results [file join $work results ihp-sg13g2 $top base]
set logs [file join $work logs ihp-sg13g2 $top base]
foreach name {5_2_route.odb 6_final.odb 6_final.gds} {
    if {![file exists [file join $results $name]] || [file size [file join $results $name]] == 0} {
        fail "missing result $name"
    }
}
set route_json [file join $logs 5_2_route.json]
if {![file exists $route_json]} {
    fail "missing report $route_json"
}
say "flow finished"

# Run one OpenROAD session and return its output
proc session {script environment name} {
    global work
    foreach {key value} $environment {
        set ::env($key) $value
    }
    set output [file join $work $name.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >$output 2>@1} result]} {
        fail "openroad session $name failed: $result (log in $output)"
    }
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

# Take a figure, or stop
proc figure_of {text name} {
    if {[catch {flow::figure $text $name} value]} {
        fail $value
    }
    return $value
}

# Count route violations before fill
# Fill cells are placed after detailed routing, so the routed database holds the markers.
set text [session [file join $root scripts flow_markers.tcl] [list FLOW_ODB [file join $results 5_2_route.odb]] markers]
set markers [figure_of $text route_markers]
set handle [open $route_json]
set json [read $handle]
close $handle
if {[catch {flow::route_errors $json} reported]} {
    fail "$reported ($route_json)"
}
if {$markers != $reported} {
    fail "the routed database holds $markers markers and the route report $reported"
}
say "route violations: $markers"

# Time each Liberty corner alone
set figures [list route_violations $markers]
foreach {corner lib} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    say "timing at the $corner corner"
    set text [session [file join $root scripts flow_timing.tcl] [list \
        FLOW_CORNER $corner \
        FLOW_LIB [file join $platform_dir lib $lib] \
        FLOW_ODB [file join $results 6_final.odb] \
        FLOW_RCX [file join $platform_dir rcx_patterns.rules] \
        FLOW_SDC $sdc \
        FLOW_SEL_MASK [expr {$design eq "register"}] \
        FLOW_SPEF [file join $work 6_final_$corner.spef]] timing_$corner]
    foreach kind {setup hold} {
        lappend figures ${kind}_slack_${corner}_ns [figure_of $text ${kind}_slack_${corner}_ns]
    }
    if {$design ne "register"} {
        continue
    }
    foreach line [split $text \n] {
        if {[string match "sel\\\[*\\\]: mask *" $line]} {
            say $line
        }
    }

    # Refuse a mask that can let two gates conduct together
    set lead [figure_of $text mask_lead_${corner}_ns]
    if {$lead <= 0} {
        fail "the sel mask arrives [expr {-$lead}] ns after the shadow at the $corner corner, so sel can glitch"
    }
    lappend figures mask_lead_${corner}_ns $lead
}

# Read the control logic's area and power-down leakage at the typical corner
if {$design eq "control"} {
    say "area and power-down leakage at the typical corner"
    set text [session [file join $root scripts flow_power.tcl] [list \
        FLOW_LIB [file join $platform_dir lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        FLOW_ODB [file join $results 6_final.odb] \
        FLOW_SDC $sdc \
        FLOW_SPEF [file join $work 6_final_slow.spef]] power]
    foreach name {cell_area_um2 cells flops power_down_leakage_nw} {
        lappend figures $name [figure_of $text $name]
    }
}

# Print the figures only when every step gave one
foreach {name value} $figures {
    puts "$name = $value"
}
