# bias layout

source [file join [file dirname [info script]] draw.tcl]

set unit_w 2
set unit_l 1.8
set unit_pitch 4.0
set row_units 54
set dac_left -28.0
set dac_right 256.0

# Join two resistor terminals on metal2
proc strap {w x1 x2 y} {
    set pad [expr {$w / 2.0 - 0.07}]
    rect metal2 [expr {$x1 + $pad}] [expr {$y - 0.185}] [expr {$x2 - $pad}] [expr {$y + 0.185}]
}

# Order a channel's nets so that those from below come first
proc channel_nets {below above} {
    set nets {}
    foreach net $below {
        if {$net ni $above} {lappend nets $net}
    }
    foreach net $below {
        if {$net in $above} {lappend nets $net}
    }
    foreach net $above {
        if {$net ni $below} {lappend nets $net}
    }
    return $nets
}

# Open the next channel on a base height for the pins sent up and the nets a row sends down
proc channel {base above} {
    set below [lsort -unique [lmap pin $::up {lindex $pin 2}]]
    set name c[incr ::channels]
    set top [allot $name $base [channel_nets $below $above]]
    drop $name $::up
    set ::up {}
    return [list $name $top]
}

# Finish a row by dropping its gates and lower ends into the channel below
proc close_row {name} {
    drop $name $::down
    set ::down {}
}


puts "drawing bias"
start bias
set channels 0

# C1 in four units, the kick capacitor and the kick string along the bottom
set mim_size 57.7
set stubs {}
foreach k {1 2 3 4} {
    # The generator clips w and l to 30 um unless told, and the plates then miss their stubs.
    lassign [square_mim xc1_$k [expr {($k - 1) * 61.0}] 0 $mim_size [list wmax $mim_size lmax $mim_size]] plate_top plate_bottom stub
    lappend stubs [list $plate_top $stub vbn] [list $plate_bottom $stub vss]
}
set ck_x 219.0
lassign [square_mim xck $ck_x [expr {($mim_size - 8.25) / 2.0}] 8.25] plate_top plate_bottom
lappend stubs [list $plate_top $stub pd_late] [list $plate_bottom $stub vss]

# Kick string, both ends at the top
set string_x [expr {$ck_x + 9.0}]
set string_y [expr {$mim_size / 2.0 - 21.14}]
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$string_x + 3.0 * $k}]
    set top [expr {$k == 0 ? "pd" : ($k == 9 ? "pd_late" : "")}]
    res xrk[expr {$k + 1}] 1 40 $x $string_y "" $top
    if {$k < 9} {
        strap 1 $x [expr {$x + 3.0}] [expr {$string_y + ($k % 2 ? 20.24 : -20.24)}]
    }
}

# Core, start-up, generators and power-down devices in one row
set nmos [list \
    [list xdummy1 sg13_hv_nmos 1 16 {vss vss} {off}] \
    [list xm2a sg13_hv_nmos 1 16 {rs pg rs} {n1 n1}] \
    [list xm1 sg13_hv_nmos 1 16 {vss n1} {n1}] \
    [list xm2b sg13_hv_nmos 1 16 {rs pg rs} {n1 n1}] \
    [list xdummy2 sg13_hv_nmos 1 16 {vss vss} {off}] \
    [list xm3 sg13_hv_nmos 1 16 {pcas vss} {n1}] \
    [list xms1 sg13_hv_nmos 10 1 {n1 pg} {pcas}] \
    [list xmpd2 sg13_hv_nmos 0.5 1 {n1 vss} {pd}] \
    [list xmpd3 sg13_hv_nmos 0.5 1 {pcas vss} {pd}] \
    [list xmpd4 sg13_hv_nmos 0.45 4 {pstring pcas} {pd_b}] \
    [list xmk1 sg13_hv_nmos 1 2 {pg kick_mid} {pd_b}] \
    [list xmk2 sg13_hv_nmos 1 2 {kick_mid vss} {pd_late}] \
    [list xm4 sg13_hv_nmos 1 5 {vbn_source vbn vbn_source} {vbn vbn}] \
    [list xmpd6 sg13_hv_nmos 0.5 1 {vbn vss} {pd}] \
    [list xm7 sg13_hv_nmos 1 5 {vbpc vbpc_tail} {vbn}] \
    [list xm5 sg13_hv_nmos 1 4 {vbnc nx} {vbnc}] \
    [list xm6 sg13_hv_nmos 1 2 {nx vss} {nx}] \
    [list xmpd7 sg13_hv_nmos 0.5 1 {vbnc vss} {pd}]]
set pcas_gates [lrepeat 4 pcas]
set pmos [list \
    [list xmp1 sg13_hv_pmos 1 10 {n1 vdda n1} {pg pg}] \
    [list xmp2 sg13_hv_pmos 1 10 {pg vdda pg} {pg pg}] \
    [list xmp5 sg13_hv_pmos 1 10 {pn vdda pn} {pg pg}] \
    [list xmp9 sg13_hv_pmos 1 10 {pt vdda pt} {pg pg}] \
    [list xmp7 sg13_hv_pmos 1 10 {vbnc vdda} {pg}] \
    [list xmp3 sg13_hv_pmos 1 10 {pk vdda pk} {pk pk}] \
    [list xmp4 sg13_hv_pmos 1 10 {pstring pk pstring pk pstring} $pcas_gates] \
    [list xmp6 sg13_hv_pmos 1 10 {vbn pn vbn pn vbn} $pcas_gates] \
    [list xmp10 sg13_hv_pmos 1 10 {itest pt itest pt itest} $pcas_gates] \
    [list xmp8 sg13_hv_pmos 2 5 {vbpc vbpc_source} {vbpc}] \
    [list xmpd1 sg13_hv_pmos 0.5 1 {pg vdda} {pd_b}] \
    [list xmpd5 sg13_hv_pmos 0.5 1 {pstring vdda} {pd_b}] \
    [list xmpd8 sg13_hv_pmos 0.5 1 {vbpc vdda} {pd_b}] \
    [list xmpd9 sg13_hv_pmos 0.5 1 {itest vdda} {pd_b}]]

# Gate nets of a list of devices
proc gate_nets {devices} {
    set nets {}
    foreach device $devices {
        foreach gate [lindex $device 5] {
            if {$gate ne "off"} {lappend nets $gate}
        }
    }
    return [lsort -unique $nets]
}

lassign [channel [expr {$stub + 0.4}] [lsort -unique [concat [gate_nets [concat $nmos $pmos]] vss vbpc_source]]] name base
drop $name $stubs metal4

lassign [devices $dac_left $base $nmos] right top

# Source resistor of the vbn diode, the vbpc generator's resistors
set x [expr {$right + 2.0}]
foreach {resistor length bottom top_net} {xrb4 9 vss vbn_source xrp7a 9 "" vbpc_tail xrp7b 9 "" vss xrp8 13 vbpc_source vdda} {
    set centre [expr {$base + $length / 2.0 + 1.14}]
    res $resistor 1 $length $x $centre $bottom $top_net
    set ends($resistor) [list $x [expr {$centre - $length / 2.0 - 0.24}]]
    set x [expr {$x + 3.0}]
}
lassign $ends(xrp7a) x1 y1
lassign $ends(xrp7b) x2
strap 1 $x1 $x2 $y1
set top [expr {max($top, $base + 13 + 2.28)}]

lassign [devices [expr {$x + 0.5}] $base $pmos] right upper
set top [expr {max($top, $upper)}]
close_row $name

# Trim DAC entries in table order, the b half reversed after the a half
set fields {res 6 sw 7}
set entries {}
for {set i 0} {$i < [llength $dac_half]} {incr i $step} {
    set step [dict get $fields [lindex $dac_half $i]]
    lappend entries [lrange $dac_half $i [expr {$i + $step - 1}]]
}

# Name each half's nodes after its end, which is rs for a and vss for b
proc half {entries end prefix} {
    set named {}
    foreach entry $entries {
        set fields [lassign $entry kind name]
        set nodes {}
        foreach field $fields {
            if {$field eq "end"} {
                set field $end
            } elseif {[regexp {^[a-z]} $field] && $field ne "mid" && ![string match trim* $field]} {
                set field ${prefix}_$field
            }
            lappend nodes $field
        }
        lappend named [concat $kind ${prefix}_$name $nodes]
    }
    return $named
}
set dac_table [concat [half $entries rs a] [lreverse [half $entries vss b]]]

# Split the table into resistor rows and switch rows
# A series run stays in one row, joined on metal2 at alternate ends, while parallel units may break across rows.
set unit_rows {}
set row {}
set switch_rows {}
set devices {}
set x $dac_left
foreach entry $dac_table {
    if {[lindex $entry 0] eq "sw"} {
        lassign $entry kind name drain gate source w nf
        set width [expr {$nf * 0.83 + 1.34}]
        if {$x + $width > $dac_right} {
            lappend switch_rows $devices
            set devices {}
            set x $dac_left
        }
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$k % 2 ? $source : $drain}]
        }
        lappend devices [list x$name sg13_hv_nmos 0.45 $w $strips [lrepeat $nf $gate]]
        set x [expr {$x + $width + 1.0}]
        continue
    }
    lassign $entry kind name from to series parallel
    set block {}
    for {set k 0} {$k < $series * $parallel} {incr k} {
        if {$series == 1} {
            lappend block [list $from $to none]
            continue
        }
        set low [expr {$k == 0 ? $from : ""}]
        set high [expr {$k == $series - 1 ? $to : ""}]
        set side [expr {$k == $series - 1 ? "none" : ($k % 2 ? "bottom" : "top")}]
        lappend block [expr {$k % 2 ? [list $high $low $side] : [list $low $high $side]}]
    }
    if {$series > 1 && [llength $row] + [llength $block] > $row_units} {
        lappend unit_rows $row
        set row {}
    }
    foreach unit $block {
        if {[llength $row] == $row_units} {
            lappend unit_rows $row
            set row {}
        }
        lappend row $unit
    }
}
lappend unit_rows $row
lappend switch_rows $devices

# Switch rows above the core
foreach devices $switch_rows {
    lassign [channel $top [gate_nets $devices]] name base
    lassign [devices $dac_left $base $devices] right top
    close_row $name
}

# Resistor rows, each with a dummy at both ends and shifted by 1.3 um from the last
# The shift keeps the drops of two rows from lining up.
set count 0
foreach units $unit_rows {
    set below [lsort -unique [concat vss [lmap unit $units {lindex $unit 0}]]]
    lassign [channel $top [lsearch -all -inline -not -exact $below ""]] name base
    set x [expr {$dac_left + 1.5 + fmod(1.3 * $count, $unit_pitch)}]
    set centre [expr {$base + $unit_l / 2.0 + 1.14}]
    set end [expr {$unit_l / 2.0 + 0.24}]
    set index 0
    foreach unit [concat {{vss vss none}} $units {{vss vss none}}] {
        lassign $unit bottom top_net side
        res xr${count}_[incr index] $unit_w $unit_l $x $centre $bottom $top_net
        if {$side eq "top"} {
            strap $unit_w $x [expr {$x + $unit_pitch}] [expr {$centre + $end}]
        } elseif {$side eq "bottom"} {
            strap $unit_w $x [expr {$x + $unit_pitch}] [expr {$centre - $end}]
        }
        set x [expr {$x + $unit_pitch}]
    }
    set top [expr {$base + $unit_l + 2.28}]
    close_row $name
    incr count
}
channel $top {}

# Spines and ports
set ports {trim4 trim3 trim2 trim1 trim0 trimb3 trimb2 trimb1 trimb0 vbn vbnc vbpc itest pd pd_b vdda vss}
set left [join_spines [expr {$dac_left - 1.0}] $ports $ports]

# Label trimb4 on a patch of its own, because no device of the DAC uses it
set x [expr {$left - 0.8}]
rect metal4 [expr {$x - 0.3}] [expr {$stub + 0.9}] [expr {$x + 0.3}] [expr {$stub + 1.5}]
pin trimb4 metal4 $x [expr {$stub + 1.2}]

puts "writing bias.gds"
gds write bias.gds
quit -noprompt
