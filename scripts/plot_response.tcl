#!/usr/bin/env tclsh
# Response plot

source [file join [file dirname [info script]] ladder.tcl]

# Find the trimmed response of the last typical trim run
set data [file join $ladder::root build signoff ladder.sim.trim spec trim typical response.data]
if {![file exists $data]} {
    puts stderr "no response at $data: run 'signoff sim signoff/ladder.toml trim --corner typical' first"
    exit 1
}

# Keep frequency and gain
# wrdata repeats the frequency before each vector, so only the first and last columns are kept.
set rows {}
foreach line [split [ladder::slurp $data] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] >= 2} {
        lappend rows "[lindex $words 0] [lindex $words end]"
    }
}
if {[llength $rows] < 10} {
    puts stderr "only [llength $rows] points in $data"
    exit 1
}
set table [file join [ladder::run_dir] response.txt]
set handle [open $table w]
puts $handle [join $rows \n]
close $handle

# Plot with gnuplot
set output [file join $ladder::root doc response.png]
set script [join [list \
    "set terminal pngcairo size 640,400 font ',10'" \
    "set output '$output'" \
    "set logscale x" \
    "set grid" \
    "set xrange \[1e5:1e8\]" \
    "set yrange \[-70:5\]" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel 'gain (dB)'" \
    "set title 'Trimmed response, typical corner, extracted integrator1 in node 1 (signoff sim trim)'" \
    "plot '$table' using 1:2 with lines lw 2 title '(outp-outn)/(inp-inn)'"] \n]
puts stderr "writing $output"
exec gnuplot << $script
