# vcm_ref layout

source [file join [file dirname [info script]] draw.tcl]

puts "drawing vcm_ref"
start vcm_ref

# Decoupling MIM in four units along the bottom
set mim_size 20
set stubs {}
foreach k {1 2 3 4} {
    lassign [square_mim xc1_$k [expr {($k - 1) * 23.0}] 0 $mim_size] plate_top plate_bottom stub
    lappend stubs [list $plate_top $stub vcm] [list $plate_bottom $stub vss]
}

# Gate tracks between the MIM and the devices
set base [allot gates [expr {$stub + 0.4}] {vss vcm tail pgate vbn pd pd_b}]
drop gates $stubs metal4

# Replica stack, power-down devices and mirror in one row
lassign [devices -8.5 $base [list \
    [list xm3 sg13_hv_nmos 1 10 [concat [lrepeat 8 tail vss] tail] [lrepeat 16 tail]] \
    [list xm2 sg13_hv_nmos 1 4 {vcm tail} {vcm}] \
    [list xmpd2 sg13_hv_nmos 0.5 1 {vcm vss} {pd}] \
    [list xm1 sg13_hv_nmos 1 5 {pgate vbn_source} {vbn}]]] right top

# Source resistors of the vbn device, joined at their lower ends
set length 9
set res_y [expr {$base + $length / 2.0 + 1.14}]
set end [expr {$res_y - $length / 2.0 - 0.24}]
set x [expr {$right + 2.0}]
res xrb1 1 $length $x $res_y "" vbn_source
res xrb2 1 $length [expr {$x + 3.0}] $res_y "" vss
rect metal2 [expr {$x + 0.43}] [expr {$end - 0.185}] [expr {$x + 3.0 - 0.43}] [expr {$end + 0.185}]
set top [expr {max($top, $res_y + $length / 2.0 + 1.14)}]

lassign [devices [expr {$x + 5.5}] $base [list \
    [list xmp1 sg13_hv_pmos 1 10 {pgate vdda} {pgate}] \
    [list xmp2 sg13_hv_pmos 1 10 {vcm vdda} {pgate}] \
    [list xmpd1 sg13_hv_pmos 0.5 1 {pgate vdda} {pd_b}]]] right upper
drop gates $::down
set top [expr {max($top, $upper)}]

# Strip tracks above the row
allot strips $top {vss tail vbn_source pgate vcm vdda}
drop strips $::up

# Spines and ports
join_spines -11 {vcm vss vbn pd pd_b tail pgate vdda} {vcm vbn pd pd_b vdda vss}

puts "writing vcm_ref.gds"
gds write vcm_ref.gds
quit -noprompt
