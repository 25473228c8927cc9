# integrator1 layout

# MIM unit counts of C1 per side
set mim_unit 10.5
set mim_grounded 6
set mim_floating 1

# Grid and wiring pitches
set track_pitch 0.7
set spine_pitch 0.8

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

# Allot tracks above a base height, one per net in order
proc tracks {base nets} {
    set y [expr {$base + 0.8}]
    foreach net $nets {
        dict set ::track $net $y
        set y [expr {$y + $::track_pitch}]
    }
    return [expr {$y - $::track_pitch + 0.8}]
}

# Run each collected pin on metal2 to its net's track and join the track to its spine
proc route {pins} {
    set reach {}
    foreach pin $pins {
        lassign $pin x y net
        set ty [dict get $::track $net]
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        via via2 $x $ty
        dict lappend reach $net $x
    }
    dict for {net xs} $reach {
        set ty [dict get $::track $net]
        set sx [dict get $::spine $net]
        rect metal3 $sx [expr {$ty - 0.15}] [expr {max([tcl::mathfunc::max {*}$xs], $sx)}] [expr {$ty + 0.15}]
        via via3 $sx $ty
        dict lappend ::spine_y $net $ty
    }
}

# Draw the spines on metal4 from their lowest to their highest use
proc spines {bottom} {
    dict for {net sx} $::spine {
        if {![dict exists $::spine_y $net]} continue
        set ys [dict get $::spine_y $net]
        set low [expr {min($bottom, [tcl::mathfunc::min {*}$ys])}]
        rect metal4 [expr {$sx - 0.15}] $low [expr {$sx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# Start a cell with its own spines, left of its devices
proc begin {cell nets left} {
    load $cell
    set ::up {}
    set ::down {}
    set ::track {}
    set ::spine {}
    set ::spine_y {}
    set x [expr {$left - 1.0}]
    foreach net $nets {
        dict set ::spine $net $x
        set x [expr {$x - $::spine_pitch}]
    }
}

# Place a row of MOS devices centred on a height, then route the pins below
proc row {devices y} {
    set top -1e9
    foreach device $devices {
        lassign $device name type l w x strips gates
        set edge [mos $name $type $l $w $x [expr {$y + $w / 2.0 + 0.67}] $strips $gates]
        set top [expr {max($top, [lindex $edge 3])}]
    }
    return $top
}

# OTA
set ota_ports {inp inn outp outn vcmfb vbn vbnc vbpc trim4 trim3 trim2 trim1 trim0
    trimb4 trimb3 trimb2 trimb1 trimb0 vdda vss}
set ota_nets [concat $ota_ports {source_p source_n drain_p drain_n outp_load outn_load}]
begin ota $ota_nets -22.5

set s vss; set a source_p; set b source_n
set tails [list [list mt sg13_hv_nmos 1 7.5 0 \
    [list $s $s $a $s $b $s $b $s $a $s $s] {off vbn vbn vbn vbn vbn vbn vbn vbn off}]]
set inputs [list \
    [list dummy_in1 sg13_hv_nmos 1 6 -20 {vss vss vss} {off off}] \
    [list minp1 sg13_hv_nmos 1 6 -13 {source_p drain_p source_p drain_p source_p} {inp inp inp inp}] \
    [list minn1 sg13_hv_nmos 1 6 -4.5 {source_n drain_n source_n drain_n source_n} {inn inn inn inn}] \
    [list minn2 sg13_hv_nmos 1 6 4.5 {source_n drain_n source_n drain_n source_n} {inn inn inn inn}] \
    [list minp2 sg13_hv_nmos 1 6 13 {source_p drain_p source_p drain_p source_p} {inp inp inp inp}] \
    [list dummy_in2 sg13_hv_nmos 1 6 20 {vss vss vss} {off off}]]
set cascodes_n [list \
    [list dummy_nc1 sg13_hv_nmos 0.5 6 -13.5 {vss vss vss} {off off}] \
    [list mncp sg13_hv_nmos 0.5 6 -8 {drain_p outn drain_p outn drain_p} {vbnc vbnc vbnc vbnc}] \
    [list mncn sg13_hv_nmos 0.5 6 8 {drain_n outp drain_n outp drain_n} {vbnc vbnc vbnc vbnc}] \
    [list dummy_nc2 sg13_hv_nmos 0.5 6 13.5 {vss vss vss} {off off}]]
set cascodes_p [list \
    [list dummy_pc1 sg13_hv_pmos 0.5 8 -14.6 {vdda vdda vdda} {off off}] \
    [list mpcp sg13_hv_pmos 0.5 8 -9 {outn_load outn outn_load outn outn_load outn outn_load} {vbpc vbpc vbpc vbpc vbpc vbpc}] \
    [list mpcn sg13_hv_pmos 0.5 8 9 {outp_load outp outp_load outp outp_load outp outp_load} {vbpc vbpc vbpc vbpc vbpc vbpc}] \
    [list dummy_pc2 sg13_hv_pmos 0.5 8 14.6 {vdda vdda vdda} {off off}]]
set s vdda; set a outn_load; set b outp_load
set loads [list [list ml sg13_hv_pmos 1 6 0 \
    [list $s $s $a $s $b $s $b $s $a $s $a $s $b $s $b $s $a $s $s] \
    {off vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb off}]]

set y [tracks 0 {vbn}]
set top [row $tails $y]
route $::down; set ::down {}
set y [tracks $top {vss source_p source_n inp inn}]
route $::up; set ::up {}
set top [row $inputs $y]
route $::down; set ::down {}
set y [tracks $top {vss source_p source_n drain_p drain_n vbnc}]
route $::up; set ::up {}
set top [row $cascodes_n $y]
route $::down; set ::down {}
set y [tracks $top {vss drain_p drain_n outp outn vbpc}]
route $::up; set ::up {}
set top [row $cascodes_p $y]
route $::down; set ::down {}
set y [tracks $top {vdda outp outn outp_load outn_load vcmfb}]
route $::up; set ::up {}
set top [row $loads $y]
route $::down; set ::down {}
set y [tracks $top {vdda outp_load outn_load}]
route $::up; set ::up {}
spines -3
foreach net $ota_ports { if {[dict exists $::spine_y $net]} { pin $net metal4 [dict get $::spine $net] -2.8 } }
save ota

gds write /tmp/lay/ota_test.gds
quit -noprompt
