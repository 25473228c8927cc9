#!/usr/bin/env tclsh
# Cutoff against trim code at every corner

source [file join [file dirname [info script]] ladder.tcl]
source [file join [file dirname [info script]] plot_data.tcl]

lassign $argv out output
set corners [lrange $argv 2 end]
if {![llength $corners]} {
    puts stderr "usage: plot_cutoff.tcl RUN_FOLDER PNG CORNER..."
    exit 2
}

# Gather each corner's sweep
set plots {}
foreach corner $corners {
    set rows [plot::read_table [file join [plot::corner_dir $out trim $corner] cutoff.data] 3]
    if {[llength $rows] != $ladder::codes} {
        error "$corner has [llength $rows] codes, not $ladder::codes"
    }
    set cutoffs [lmap row $rows {lindex $row 1}]
    puts stderr [format "%s: %.3f to %.3f MHz, span %.1f %%, largest step %.2f %%" $corner \
        [lindex $cutoffs 0] [lindex $cutoffs end] [ladder::span_pct $cutoffs] [ladder::step_max_pct $cutoffs]]
    set table [plot::write_table [file join $out cutoff_$corner.txt] $rows]
    lappend plots "'$table' using 1:2 with linespoints pt 7 ps 0.5 lw 1.5 title '$corner' noenhanced"
}

# Plot with gnuplot
# The cutoff row's limits of 18.4 and 21.6 MHz are drawn as dashed lines.
plot::draw $output [list \
    "set grid" \
    "set xrange \[0:31\]" \
    "set xtics 4" \
    "set xlabel 'trim code'" \
    "set ylabel 'cutoff (MHz)'" \
    "set key top left" \
    "set title 'Cutoff against trim code at every corner, extracted integrator1 in node 1 (signoff sim trim)' noenhanced" \
    "plot [join $plots {, }], 18.4 with lines dt 2 lc rgb 'gray40' notitle, 21.6 with lines dt 2 lc rgb 'gray40' notitle"]
