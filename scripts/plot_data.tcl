# Plot data tables

namespace eval plot {}

# Write rows of numbers, one line each
proc plot::write_table {path rows {header ""}} {
    if {![llength $rows]} {
        error "no rows to write to $path"
    }
    set width [llength [lindex $rows 0]]
    set lines {}
    if {$header ne ""} {
        lappend lines "# $header"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "row '$row' for $path has [llength $row] columns, not $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "'$value' for $path is not a number"
            }
        }
        lappend lines [join [lmap value $row {format %.6g $value}] " "]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Read rows of numbers, skipping comments
proc plot::read_table {path width} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != $width} {
            error "line '$line' of $path has [llength $words] columns, not $width"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "'$word' in $path is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Cutoff and attenuation by code
# The trim table holds cutoff in Hz and attenuation in dB for codes 0 upwards.
proc plot::cutoff_rows {table} {
    set rows {}
    set code 0
    foreach row $table {
        lassign $row cutoff atten
        if {![string is double -strict $cutoff] || $cutoff <= 0} {
            error "cutoff '$cutoff' at code $code is not a positive number"
        }
        lappend rows [list $code [expr {$cutoff / 1e6}] $atten]
        incr code
    }
    return $rows
}

# Loop gain in dB and phase from magnitude and phase
# wrdata gives frequency, magnitude, frequency again and phase in degrees on every line.
proc plot::loop_rows {path} {
    set rows {}
    foreach words [plot::read_table $path 4] {
        lassign $words frequency magnitude again phase
        if {$again != $frequency} {
            error "frequencies $frequency and $again of one line of $path differ"
        }
        if {$magnitude <= 0} {
            error "loop gain $magnitude at $frequency Hz in $path is not positive"
        }
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    return $rows
}

# Frequency and gain of a trim response
# wrdata gives frequency and gain in dB.
proc plot::response_rows {path} {
    return [plot::read_table $path 2]
}

# Noise density in nV per root hertz
# wrdata gives frequency and density in V per root hertz.
proc plot::density_rows {path} {
    set rows {}
    foreach words [plot::read_table $path 2] {
        lassign $words frequency density
        if {$density < 0} {
            error "noise density $density at $frequency Hz in $path is negative"
        }
        lappend rows [list $frequency [expr {$density * 1e9}]]
    }
    return $rows
}

# Run folder of one bench at one corner
proc plot::corner_dir {out bench corner} {
    set dir [file join $out spec $bench $corner]
    if {![file isdirectory $dir]} {
        error "no run of $bench at $corner under $out"
    }
    return $dir
}

# Draw a plot with gnuplot
proc plot::draw {output lines} {
    set script [join [concat [list "set terminal pngcairo size 640,400 font ',10'" "set output '$output'"] $lines] \n]
    puts stderr "writing $output"
    exec gnuplot << $script
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    return $output
}
