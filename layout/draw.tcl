# Drawing procedures for the leaf cells

# Snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Label a port on a small patch of metal in the current cell
proc pin {net layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make
}

# Paint one cut with its metal pads, the upper pad 0.2 wide across x
proc via {layer x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $lower [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Place a kit device with its origin on a point
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device tmp_$name {*}$args
    set def [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
    return $def
}

# Draw a MOS with one net per diffusion strip and one per finger
# A finger whose gate is "off" is a dummy, tied to the guard ring. Strips
# leave upwards on metal2 and the joined gates downwards, so the two
# groups never meet between rows.
proc mos {name type l w x y strips gates} {
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    set h [expr {$w / 2.0}]
    place $type $name $x $y w $w l $l nf $nf guard 1 viagate 0
    set body [expr {$type eq "sg13_hv_nmos" ? "vss" : "vdda"}]

    # Strips
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        lappend ::up [list $sx [expr {$y + $h - 0.03}] [lindex $strips $i]]
    }

    # Dummy gates onto the ring, active gates onto a bar below
    set active {}
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
        set half [expr {$l / 2.0 - 0.02}]
        if {[lindex $gates $i] eq "off"} {
            rect metal1 [expr {$fx - $half}] [expr {$y + $h + 0.14}] [expr {$fx + $half}] [expr {$y + $h + 0.67}]
            rect metal1 [expr {$fx - $half}] [expr {$y - $h - 0.14}] [expr {$fx + $half}] [expr {$y - $h - 0.67}]
        } else {
            lappend active $fx
            set net [lindex $gates $i]
        }
    }
    set half [expr {$l / 2.0 - 0.07}]
    if {$active eq ""} {
        set active [list $x]
        set net ""
    }
    foreach side {-1 1} {
        if {$net eq ""} break
        rect metal1 [expr {[lindex $active 0] - $half}] [expr {$y + $side * ($h + 0.325)}] \
            [expr {[lindex $active end] + $half}] [expr {$y + $side * ($h + 0.115)}]
    }
    if {$net ne ""} {
        set gx [lindex $active [expr {[llength $active] / 2}]]
        set gy [expr {$y - $h - 0.22}]
        rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
        rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.145}] [expr {$gx + 0.1}] [expr {$gy + 0.145}]
        lappend ::down [list $gx $gy $net]
    }

    # Body from the ring's upper left corner
    set cx [expr {$x - $nf * $pitch / 2.0 - 0.51}]
    set cy [expr {$y + $h + 0.59}]
    rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect metal2 [expr {$cx - 0.145}] [expr {$cy - 0.145}] [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    lappend ::up [list $cx $cy $body]

    return [list [expr {$x - $nf * $pitch / 2.0 - 0.67}] [expr {$y - $h - 0.67}] \
        [expr {$x + $nf * $pitch / 2.0 + 0.67}] [expr {$y + $h + 0.67}]]
}

# Draw one rppd unit with its body tied up to vss
# Pins face the channel below or above, by which end carries the net.
proc res {name w l x y bottom top} {
    set def [place rppd $name $x $y w $w l $l bar 0]
    set half [expr {$w / 2.0 + 0.18}]
    cellname property $def MASKHINTS_EXTBLOCK "-$half [expr {-$l / 2.0 - 0.61}] $half [expr {$l / 2.0 + 0.61}]"
    set end [expr {$l / 2.0 + 0.24}]
    if {$bottom ne ""} {
        lappend ::down [list $x [expr {$y - $end}] $bottom]
    }
    if {$top ne ""} {
        lappend ::up [list $x [expr {$y + $end}] $top]
    }
    set cx [expr {$x - $w / 2.0 - 0.56}]
    set cy [expr {$y + $l / 2.0 + 0.99}]
    rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect metal2 [expr {$cx - 0.145}] [expr {$cy - 0.145}] [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    lappend ::up [list $cx $cy vss]
    return [list [expr {$x - $w / 2.0 - 0.71}] [expr {$y - $l / 2.0 - 1.14}] [expr {$x + $w / 2.0 + 0.71}] [expr {$y + $l / 2.0 + 1.14}]]
}

# Start a small cell with empty channels
proc start {cell} {
    load $cell
    set ::up {}
    set ::down {}
    set ::lanes {}
    set ::reach {}
    set ::drops {}
    set ::edges {}
}

# Place MOS devices left to right from a point, bottoms on a base height
# Each device is {name type l w strips gates}. PMOS devices keep their nwell's
# 0.69 um beyond the ring, and a change of type leaves a wider gap. The edges of
# every device are kept by name.
proc devices {x base list} {
    set top $base
    set last ""
    foreach device $list {
        lassign $device name type l w strips gates
        set well [expr {$type eq "sg13_hv_pmos" ? 0.69 : 0.0}]
        set half [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.67 + $well}]
        if {$last ne ""} {
            set x [expr {$x + ($last eq $type ? 1.0 : 2.5)}]
        }
        set edge [mos $name $type $l $w [expr {$x + $half}] [expr {$base + $w / 2.0 + 0.67}] $strips $gates]
        pads [expr {$x + $half}] [expr {$base + $w / 2.0 + 0.67}] $l $w [llength $gates]
        set top [expr {max($top, [lindex $edge 3])}]
        dict set ::edges $name [list $x [expr {$x + 2 * $half}]]
        set x [expr {$x + 2 * $half}]
        set last $type
    }
    return [list $x $top]
}

# Grow the first metal where a small device leaves too little
# The gate via of a last finger shorter than 0.45 um lacks its endcap, a single short
# finger's gate pads and a 0.3 um strip are under the Metal1 minimum area, so each
# gets a patch kept 0.18 um from the pieces around it.
proc pads {x y l w nf} {
    set h [expr {$w / 2.0}]
    set pitch [expr {$l + 0.38}]
    set gx [expr {$x + (int($nf / 2) + 0.5 - $nf / 2.0) * $pitch}]
    set gy [expr {$y - $h - 0.22}]
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    if {$nf > 1} return
    if {$l < 1} {
        foreach side {-1 1} {
            rect metal1 [expr {$x - 0.3}] [expr {$y + $side * ($h + 0.14)}] [expr {$x + 0.3}] [expr {$y + $side * ($h + 0.325)}]
        }
    }
    if {$w < 0.5} {
        foreach side {-1 1} {
            set inner [expr {$x + $side * ($l / 2.0 + 0.04)}]
            set outer [expr {$x + $side * ($l / 2.0 + 0.44)}]
            rect metal1 $inner [expr {$y - 0.105}] $outer [expr {$y + 0.105}]
            rect metal1 [expr {$x + $side * ($l / 2.0 + 0.255)}] [expr {$y - 0.2}] $outer [expr {$y + 0.2}]
        }
    }
}

# Draw a square MIM with its top plate strapped to metal4 on the left and its bottom plate on the right
proc square_mim {name x y size {limits {}}} {
    set half [expr {$size / 2.0}]
    place cap_cmim $name $x $y w $size l $size {*}$limits
    set top [expr {$y + $half}]
    set left [expr {$x - $half + 1.0}]
    set right [expr {$x + $half - 0.9}]
    set stub [expr {$top + 3.0}]
    rect metal6 [expr {$left - 0.9}] [expr {$top - 1.0}] [expr {$left + 0.9}] [expr {$top + 2.6}]
    rect via5 [expr {$left - 0.31}] [expr {$top + 1.29}] [expr {$left + 0.31}] [expr {$top + 1.91}]
    rect metal5 [expr {$left - 0.5}] [expr {$top + 1.15}] [expr {$left + 0.5}] [expr {$stub + 0.4}]
    via via4 $left $stub
    rect metal5 [expr {$right - 0.9}] $top [expr {$right + 0.9}] [expr {$stub + 0.4}]
    via via4 $right $stub
    return [list $left $right $stub]
}

# Allot one metal3 track per net in a channel above a base height
proc allot {channel base nets} {
    set y [expr {$base + 0.8}]
    foreach net $nets {
        dict set ::lanes $channel $net $y
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.7 + 0.8}]
}

# Drop pins onto their tracks, on metal2 from devices or metal4 from MIM stubs
# Two drops of different nets on one layer that would touch stop the script.
proc drop {channel pins {layer metal2}} {
    foreach pin $pins {
        lassign $pin x y net
        set ty [dict get $::lanes $channel $net]
        set low [expr {min($y, $ty)}]
        set high [expr {max($y, $ty)}]
        foreach other $::drops {
            lassign $other ox olow ohigh onet olayer
            if {$olayer eq $layer && $onet ne $net && abs($ox - $x) < 0.5 && min($high, $ohigh) > max($low, $olow) - 0.3} {
                error "drop of $net at $x meets $onet at $ox"
            }
        }
        lappend ::drops [list $x $low $high $net $layer]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            via via2 $x $ty
        } else {
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via via3 $x $ty
        }
        dict lappend ::reach [list $channel $net] $x
    }
}

# Run the tracks to metal4 spines leftwards from a given x, in the order given, and label the ports
# A net gets a spine when it is a port or spans two channels. A spine may instead be placed
# at a given x among the devices, where it crosses the row on metal4.
proc join_spines {left order ports {placed {}}} {
    set count {}
    dict for {key xs} $::reach {
        dict incr count [lindex $key 1]
    }
    set nets $order
    foreach net $ports {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    dict for {net n} $count {
        if {$n > 1 && $net ni $nets && ![dict exists $placed $net]} {
            lappend nets $net
        }
    }
    set x [expr {$left - 0.8}]
    foreach net $nets {
        set spine($net) $x
        set x [expr {$x - 0.8}]
    }
    dict for {net sx} $placed {
        set spine($net) $sx
        lappend nets $net
    }
    dict for {key xs} $::reach {
        lassign $key channel net
        set ty [dict get $::lanes $channel $net]
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via via3 $spine($net) $ty
            lappend level($net) $ty
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.15}]
    }
    foreach net $nets {
        set low [tcl::mathfunc::min {*}$level($net)]
        set high [tcl::mathfunc::max {*}$level($net)]
        set high [expr {max($high, $low + 0.45)}]
        rect metal4 [expr {$spine($net) - 0.15}] [expr {$low - 0.15}] [expr {$spine($net) + 0.15}] [expr {$high + 0.15}]
        if {$net in $ports} {
            pin $net metal4 $spine($net) $low
        }
    }
    return [expr {$x + 0.8}]
}

# Trim DAC, one half from its end (a or b) to mid; the other half mirrors it
# res NAME FROM TO SERIES PARALLEL counts unit rppd; sw NAME DRAIN GATE SOURCE W NF
set dac_half {
    res main_fixed1 end main_fixed1 4 1
    res main_fixed2 main_fixed1 main_fixed2 1 2
    res main_fixed3 main_fixed2 main_bit3 1 8
    res main_bit3 main_bit3 main_segment3 1 1
    sw main_series3 main_segment3 trimb3 main_bit2 5 20
    sw main_bypass3 main_bit3 trim3 main_bit2 5 20
    res main_bit2 main_bit2 main_segment2 1 2
    sw main_series2 main_segment2 trimb2 main_bit1 5 20
    sw main_bypass2 main_bit2 trim2 main_bit1 5 20
    res main_bit1 main_bit1 main_segment1 1 4
    sw main_series1 main_segment1 trimb1 main_bit0 5 20
    sw main_bypass1 main_bit1 trim1 main_bit0 5 20
    res main_bit0 main_bit0 main_segment0 1 8
    sw main_series0 main_segment0 trimb0 mid 5 20
    sw main_bypass0 main_bit0 trim0 mid 5 20
    sw copy_on end trim4 copy_on 5 4
    res copy_fixed1 copy_on copy_fixed1 10 1
    res copy_fixed2 copy_fixed1 copy_bit3 1 2
    res copy_bit3_1 copy_bit3 copy_bit3_1 2 1
    res copy_bit3_2 copy_bit3_1 copy_segment3 1 2
    sw copy_series3 copy_segment3 trimb3 copy_bit2 5 10
    sw copy_bypass3 copy_bit3 trim3 copy_bit2 5 10
    res copy_bit2_1 copy_bit2 copy_bit2_1 1 1
    res copy_bit2_2 copy_bit2_1 copy_segment2 1 4
    sw copy_series2 copy_segment2 trimb2 copy_bit1 5 10
    sw copy_bypass2 copy_bit2 trim2 copy_bit1 5 10
    res copy_bit1_1 copy_bit1 copy_bit1_1 1 2
    res copy_bit1_2 copy_bit1_1 copy_segment1 1 8
    sw copy_series1 copy_segment1 trimb1 copy_bit0 5 10
    sw copy_bypass1 copy_bit1 trim1 copy_bit0 5 10
    res copy_bit0_1 copy_bit0 copy_bit0_1 1 4
    res copy_bit0_2 copy_bit0_1 copy_segment0 1 16
    sw copy_series0 copy_segment0 trimb0 mid 5 10
    sw copy_bypass0 copy_bit0 trim0 mid 5 10
}
