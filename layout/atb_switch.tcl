# atb_switch layout

source [file join [file dirname [info script]] draw.tcl]

puts "drawing atb_switch"
start atb_switch

# Gate tracks below the devices
set base [allot gates 0 {en en_b}]

# Transmission gate, four fingers each
lassign [devices 0 $base [list \
    [list xm1 sg13_hv_nmos 0.45 4 {a b a b a} {en en en en}] \
    [list xm2 sg13_hv_pmos 0.4 5 {a b a b a} {en_b en_b en_b en_b}]]] right top
drop gates $::down

# Strip tracks above
allot strips $top {vss vdda a b}
drop strips $::up

# Spines and ports
join_spines 0 {a b en en_b vdda vss} {a b en en_b vdda vss}

puts "writing atb_switch.gds"
gds write atb_switch.gds
quit -noprompt
