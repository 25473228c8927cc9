#!/usr/bin/env tclsh
# CMFB loop gains at the trimmed code

source [file join [file dirname [info script]] plot_data.tcl]

lassign $argv out output corner
if {$corner eq ""} {
    puts stderr "usage: plot_loops.tcl RUN_FOLDER PNG CORNER"
    exit 2
}

# Convert each loop to dB and degrees
set dir [plot::corner_dir $out cmfb $corner]
set gains {}
set phases {}
for {set node 1} {$node <= 5} {incr node} {
    set table [plot::write_table [file join $out loop_${corner}_node$node.txt] [plot::loop_rows [file join $dir loop_node$node.data]]]
    lappend gains "'$table' using 1:2 with lines lw 1.5 title 'node $node' noenhanced"
    lappend phases "'$table' using 1:3 with lines lw 1.5 notitle"
}

# Plot gain above phase
# Each loop is broken alone at its CMFB output with the other four closed.
plot::draw $output [list \
    "set terminal pngcairo size 640,520 font ',10'" \
    "set output '$output'" \
    "set multiplot layout 2,1 title 'CMFB loop gains at the trimmed code, $corner, extracted integrator1 in node 1 (signoff sim cmfb)' noenhanced" \
    "set logscale x" \
    "set grid" \
    "set xrange \[1e4:1e10\]" \
    "set format x '10^{%L}'" \
    "set ylabel 'gain (dB)'" \
    "set key top right" \
    "plot [join $gains {, }]" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel 'phase (deg)'" \
    "plot [join $phases {, }]" \
    "unset multiplot"]
