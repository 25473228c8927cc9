# level_shifter layout

source [file join [file dirname [info script]] draw.tcl]

puts "drawing level_shifter"
start level_shifter

# vddl track below the hold device
set base [allot supply 0 {vddl}]

# Hold device, 100 um long, across the bottom
set hold_w 0.3
set hold_y [expr {$base + $hold_w / 2.0 + 0.67}]
set edge [mos xm10 sg13_hv_pmos 100 $hold_w 0 $hold_y {hold vdda} {vddl}]
pads 0 $hold_y 100 $hold_w 1
drop supply $::down
set ::down {}
set low_pins $::up
set ::up {}

# Gate channel between the hold device and the latch row
set base [allot gates [expr {[lindex $edge 3] + 0.69}] {latch vdda hold in in_b out_b latch_b}]
drop gates $low_pins

# Latch MIM, then the latch, its hold path and the output inverters in one row
# The latch nodes come first, nearest their spines, because their wiring adds to the
# MIM's 20 fF and slows the rising edge.
lassign [square_mim xc1 -46.6 [expr {$base + 2.4}] 3.6] plate_top plate_bottom stub
lassign [devices -42.5 $base [list \
    [list xm2 sg13_hv_nmos 0.45 2 {latch vss latch} {in_b in_b}] \
    [list xm9 sg13_hv_nmos 0.45 0.3 {latch vss} {hold}] \
    [list xm1 sg13_hv_nmos 0.45 2 {latch_b vss latch_b} {in in}] \
    [list xm11 sg13_hv_nmos 0.45 0.3 {hold vss} {in}] \
    [list xm7 sg13_hv_nmos 0.45 1 {out_b vss out_b} {latch latch}] \
    [list xm5 sg13_hv_nmos 0.45 1 {out vss out} {out_b out_b}] \
    [list xm3 sg13_hv_pmos 2 0.3 {latch vdda} {latch_b}] \
    [list xm4 sg13_hv_pmos 2 0.3 {latch_b vdda} {latch}] \
    [list xm8 sg13_hv_pmos 0.4 2 {out_b vdda out_b} {latch latch}] \
    [list xm6 sg13_hv_pmos 0.4 2 {out vdda out} {out_b out_b}]]] right top
drop gates $::down
set top [expr {max($top, $stub + 0.4)}]

# Strip tracks above the row
allot strips $top {latch vss out out_b vdda hold latch_b}
drop strips $::up
drop strips [list [list $plate_top $stub latch] [list $plate_bottom $stub vss]] metal4

# Spines and ports, the latch nodes apart
join_spines -51.5 {latch vss in in_b out out_b vddl hold vdda latch_b} {in in_b out out_b vddl vdda vss}

puts "writing level_shifter.gds"
gds write level_shifter.gds
quit -noprompt
