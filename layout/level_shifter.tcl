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

# Latch, hold path and output inverters in one row, the latch MIM among them
# The hold path sits at the left end, by the hold device's drain, and every device on a
# latch node sits near the MIM with the latch spines crossing the row beside them. Wiring
# on the hold and latch nodes adds to the MIM's 20 fF and slows the rising edge.
lassign [devices -49 $base [list \
    [list xm11 sg13_hv_nmos 0.45 0.3 {hold vss} {in}] \
    [list xm9 sg13_hv_nmos 0.45 0.3 {latch vss} {hold}] \
    [list xm2 sg13_hv_nmos 0.45 2 {latch vss latch} {in_b in_b}] \
    [list xm7 sg13_hv_nmos 0.45 1 {out_b vss out_b} {latch latch}]]] right top
set mim_x [expr {$right + 3.4}]
lassign [square_mim xc1 $mim_x [expr {$base + 2.4}] 3.6] plate_top plate_bottom stub
set latch_spine [expr {$mim_x + 3.15}]
lassign [devices [expr {$mim_x + 3.9}] $base [list \
    [list xm8 sg13_hv_pmos 0.4 2 {out_b vdda out_b} {latch latch}] \
    [list xm3 sg13_hv_pmos 2 0.3 {latch vdda} {latch_b}] \
    [list xm4 sg13_hv_pmos 2 0.3 {latch_b vdda} {latch}] \
    [list xm1 sg13_hv_nmos 0.45 2 {latch_b vss latch_b} {in in}] \
    [list xm5 sg13_hv_nmos 0.45 1 {out vss out} {out_b out_b}] \
    [list xm6 sg13_hv_pmos 0.4 2 {out vdda out} {out_b out_b}]]] right upper
set latch_b_spine [expr {[lindex [dict get $::edges xm1] 0] - 1.25}]
drop gates $::down
set top [expr {max($top, $upper, $stub + 0.4)}]

# Strip tracks above the row
allot strips $top {latch vss out out_b vdda hold latch_b}
drop strips $::up
drop strips [list [list $plate_top $stub latch] [list $plate_bottom $stub vss]] metal4

# Spines and ports, the latch nodes' among the devices
join_spines -51.5 {hold vss in in_b out out_b vddl vdda} {in in_b out out_b vddl vdda vss} \
    [list latch $latch_spine latch_b $latch_b_spine]

puts "writing level_shifter.gds"
gds write level_shifter.gds
quit -noprompt
