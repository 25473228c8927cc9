#!/usr/bin/env tclsh
# Load range table

source [file join [file dirname [info script]] ladder.tcl]
source [file join [file dirname [info script]] plot_data.tcl]

namespace eval load {
    variable corners {typical slow fast slow_cold slow_smallcap}
    variable trim_loads {0.8p 1p 1.2p}
    variable cmfb_loads {0.8p 1.2p}
    variable trim_names {code f3db_mhz atten60_db peaking_db span_pct step_max_pct}
    variable cmfb_names {code pm_min_deg cm_error_max_mv pm_node5_trimmed pm_node5_code0 pm_node5_code31}
}

# Figures of one run, or the reason it gave none
# Returns ok and the figures by name, or failed and the bench's own message.
proc load::run_figures {log names} {
    if {![file exists $log]} {
        return [list failed "no run log $log"]
    }
    set text [ladder::slurp $log]
    set values [ladder::values $text]
    set figures [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            set reason "no figure $name"
            foreach line [split $text \n] {
                if {[string match "bench * failed:*" $line]} {
                    set reason [string trim $line]
                }
            }
            return [list failed $reason]
        }
        dict set figures $name [dict get $values $name]
    }
    return [list ok $figures]
}

# Cutoffs by code from a trim run's table, in MHz
proc load::cutoffs {path} {
    return [lmap row [plot::read_table $path 3] {lindex $row 1}]
}

# Cutoff shift at one code against a reference table, in percent
proc load::shift_pct {cutoffs reference code} {
    if {![string is integer -strict $code] || $code < 0 || $code >= [llength $cutoffs] || $code >= [llength $reference]} {
        error "code '$code' is not in both cutoff tables"
    }
    set value [lindex $cutoffs $code]
    set base [lindex $reference $code]
    if {![string is double -strict $value] || ![string is double -strict $base] || $base <= 0} {
        error "cutoffs '$value' and '$base' at code $code are not positive numbers"
    }
    return [expr {100.0 * ($value - $base) / $base}]
}

# Worst of CMFB5's margins at the three codes
proc load::node5_margin {figures} {
    set margins [dict create]
    foreach label {trimmed code0 code31} {
        if {![dict exists $figures pm_node5_$label]} {
            error "no margin for CMFB5 at $label"
        }
        dict set margins $label [dict get $figures pm_node5_$label]
    }
    return [lindex [ladder::worst_min $margins] 1]
}

# Run folder of one bench, corner and load
proc load::run_dir {folder bench corner load} {
    return [file join $folder spec $bench ${corner}_cload_$load]
}

# Collect every run and write the table
# Returns the number of runs that gave no figures.
proc load::write_table {trim_folder cmfb_folder reference_folder path command commit} {
    variable corners
    variable trim_loads
    variable cmfb_loads
    variable trim_names
    variable cmfb_names
    set rows {}
    set failures {}

    foreach corner $corners {
        # Read the 1 pF sweep as the reference
        set reference {}
        set reference_code ""
        set base [load::run_dir $reference_folder trim $corner 1p]
        lassign [load::run_figures [file join $base command.log] $trim_names] status figures
        if {$status eq "ok"} {
            set reference [load::cutoffs [file join $base cutoff.data]]
            set reference_code [expr {int([dict get $figures code])}]
        }

        foreach load $trim_loads {
            set row [list $corner [string trimright $load p]]
            set dir [load::run_dir [expr {$load eq "1p" ? $reference_folder : $trim_folder}] trim $corner $load]
            lassign [load::run_figures [file join $dir command.log] $trim_names] status figures
            if {$status ne "ok"} {
                lappend failures "trim at $corner, $load: $figures"
                lappend row - - - - - - -
            } else {
                set shift -
                if {$reference_code ne ""} {
                    set shift [format %+.2f [load::shift_pct [load::cutoffs [file join $dir cutoff.data]] $reference $reference_code]]
                }
                lappend row [expr {int([dict get $figures code])}] [format %.3f [dict get $figures f3db_mhz]] $shift \
                    [format %.1f [dict get $figures atten60_db]] [format %.3f [dict get $figures peaking_db]] \
                    [format %.2f [dict get $figures span_pct]] \
                    [format %.2f [dict get $figures step_max_pct]]
            }

            # Add the CMFB figures at the two ends
            if {$load ni $cmfb_loads} {
                lappend row "not run" "not run" "not run"
            } else {
                set dir [load::run_dir $cmfb_folder cmfb $corner $load]
                lassign [load::run_figures [file join $dir command.log] $cmfb_names] status figures
                if {$status ne "ok"} {
                    lappend failures "cmfb at $corner, $load: $figures"
                    lappend row - - -
                } else {
                    lappend row [format %.1f [dict get $figures pm_min_deg]] [format %.1f [load::node5_margin $figures]] \
                        [format %.2f [dict get $figures cm_error_max_mv]]
                }
            }
            lappend rows $row
        }
    }

    # Write the table
    set lines [list "# Output load range" ""]
    lappend lines "These records were made by `$command` on commit $commit, with the drawn integrator1 extracted in node 1 and the schematics of the other levels and cells, as in CI. Each row is one corner and one load on each output (the next stage's capacitance per side, 1 pF in every other testbench). The trim bench sweeps all 32 codes and gives the trimmed code, its cutoff, attenuation at 60 MHz and passband peaking, the trim span and the largest step. The shift is the cutoff at the code trimmed with 1 pF, against the 1 pF cutoff at that code, so it is how far a part trimmed with 1 pF moves with this load. The CMFB bench gives the worst phase margin of the five loops and of CMFB5 alone, each over codes 0, 31 and the trimmed code, and the largest node common-mode error from VCM. It was run at 0.8 and 1.2 pF only." ""
    lappend lines "| Corner | Load (pF) | Code | Cutoff (MHz) | Shift at the 1 pF code (%) | Attenuation at 60 MHz (dB) | Peaking (dB) | Trim span (%) | Largest step (%) | CMFB phase margin (deg) | CMFB5 phase margin (deg) | Common-mode error (mV) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    if {[llength $failures]} {
        lappend lines "Runs that gave no figures:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    } else {
        lappend lines "Every run gave its figures."
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [llength $failures]
}

# Write the table named on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: load_table.tcl TRIM_FOLDER CMFB_FOLDER REFERENCE_FOLDER TABLE COMMAND COMMIT"
        exit 2
    }
    lassign $argv trim_folder cmfb_folder reference_folder path command commit
    puts "writing $path from $trim_folder, $cmfb_folder and $reference_folder"
    if {[catch {load::write_table $trim_folder $cmfb_folder $reference_folder $path $command $commit} failed]} {
        puts stderr "load table failed: $failed"
        exit 1
    }
    if {$failed} {
        puts stderr "$failed runs gave no figures; they are listed in $path"
        exit 1
    }
}
