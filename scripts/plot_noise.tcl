#!/usr/bin/env tclsh
# Output noise density

source [file join [file dirname [info script]] plot_data.tcl]

lassign $argv out output corner
if {$corner eq ""} {
    puts stderr "usage: plot_noise.tcl RUN_FOLDER PNG CORNER"
    exit 2
}

# Convert the density to nV per root hertz
set rows [plot::density_rows [file join [plot::corner_dir $out noise $corner] noise_density.data]]
set table [plot::write_table [file join $out noise_$corner.txt] $rows]

# Plot with gnuplot
plot::draw $output [list \
    "set logscale xy" \
    "set format x '10^{%L}'" \
    "set grid" \
    "set xrange \[1e3:2e7\]" \
    "set format y '%g'" \
    "set xlabel 'frequency (Hz)'" \
    "set ylabel 'density (nV/sqrt(Hz))'" \
    "set title 'Output noise density at the trimmed code, $corner, extracted integrator1 in node 1 (signoff sim noise)' noenhanced" \
    "plot '$table' using 1:2 with lines lw 2 notitle"]
