#!/usr/bin/env tclsh
# Trimmed response at every corner

source [file join [file dirname [info script]] ladder.tcl]
source [file join [file dirname [info script]] plot_data.tcl]

lassign $argv out output
set corners [lrange $argv 2 end]
if {![llength $corners]} {
    puts stderr "usage: plot_responses.tcl RUN_FOLDER PNG CORNER..."
    exit 2
}

# Gather each corner's trimmed response
set plots {}
foreach corner $corners {
    set dir [plot::corner_dir $out trim $corner]
    set cutoffs [lmap row [plot::read_table [file join $dir cutoff.data] 3] {lindex $row 1}]
    set code [ladder::nearest_code $cutoffs $ladder::target_mhz]
    set table [plot::write_table [file join $out response_$corner.txt] [plot::response_rows [file join $dir response.data]]]
    puts stderr [format "%s: code %d, cutoff %.3f MHz" $corner $code [lindex $cutoffs $code]]
    lappend plots [format "'%s' using 1:2 with lines lw 2 title '%s, code %d, %.2f MHz' noenhanced" $table $corner $code [lindex $cutoffs $code]]
}

# Plot with gnuplot
plot::draw $output [list \
    "set logscale x" \
    "set format x '10^{%L}'" \
    "set grid" \
    "set xrange \[1e5:1e8\]" \
    "set yrange \[-70:5\]" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel 'gain (dB)'" \
    "set key bottom left" \
    "set title 'Trimmed response at every corner, extracted integrator1 in node 1 (signoff sim trim)' noenhanced" \
    "plot [join $plots {, }]"]
