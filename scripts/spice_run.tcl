# ngspice runs and logs

# Report progress on stderr
# Standard output carries only figures, because every "name = value" line there is read as one.
proc ladder::say {message} {
    puts stderr "\[[clock format [clock seconds] -format %H:%M:%S]\] $message"
}

# Parse name = number lines
proc ladder::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Fetch one value or fail
proc ladder::need {values name {where ""}} {
    if {![dict exists $values $name]} {
        error "no value for $name$where"
    }
    return [dict get $values $name]
}

# Find errors in an ngspice log
proc ladder::spice_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|too (few|many) parameters|failed!} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Find operating-point fallbacks in an ngspice log
# Returns the lines where direct Newton iteration failed and ngspice stepped gmin or the sources.
proc ladder::op_fallbacks {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {gmin stepping|source stepping|transient op} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run folder
proc ladder::run_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $ladder::root build runs [pid]]
    }
    file mkdir $dir
    return $dir
}

# Write a start-up file where none is given
# Outside signoff the kit's OSDI models and one solver thread must still be set.
proc ladder::spice_init {dir} {
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        return
    }
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    if {[info exists ::env(PDK_ROOT)]} {
        foreach model [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
            lappend lines "osdi $model"
        }
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# Run one deck and return its log
proc ladder::run_spice {deck} {
    return [lindex [ladder::run_spice_all [list $deck]] 0]
}

# Run decks side by side, one ngspice process each, and return their logs in order
# Every process is started before the first is waited for; a failure of any deck is an error
# once all have ended.
proc ladder::run_spice_all {decks} {
    set here [pwd]
    set pipes {}
    foreach deck $decks {
        set dir [file dirname $deck]
        ladder::spice_init $dir
        cd $dir
        # Its output goes to the log, so the pipe is opened for writing and only waited on.
        set status [catch {open |[list ngspice -b [file tail $deck] >& [file rootname $deck].log] w} pipe]
        cd $here
        if {$status} {
            foreach started $pipes {
                catch {close $started}
            }
            error "ngspice could not be started on [file tail $deck]: $pipe"
        }
        lappend pipes $pipe
    }
    set texts {}
    set problems {}
    foreach deck $decks pipe $pipes {
        set log [file rootname $deck].log
        set status [catch {close $pipe} message]
        set handle [open $log]
        set text [read $handle]
        close $handle
        set bad [ladder::spice_errors $text]
        if {$status && ![llength $bad]} {
            lappend bad "ngspice exited with an error: [lindex [split $message \n] 0]"
        }
        if {[llength $bad]} {
            lappend problems "ngspice failed on [file tail $deck]: [join [lrange $bad 0 2] {; }] (log $log)"
        }
        lappend texts $text
    }
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
    return $texts
}

# Read a file whole
proc ladder::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
