# integrator1 layout

# MIM unit counts of C1 per side
set mim_unit 8.25
set mim_grounded 10
set mim_floating 0

# Rdeg DAC units; its table (dac_half) is in draw.tcl
set dac_unit_w 2
set dac_unit_l 1.8
set dac_row_units 14

# Grid and wiring pitches
set track_pitch 0.7
set spine_pitch 0.8

# Shared drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Join two unit terminals on metal2
proc strap {w x1 x2 y} {
    set pad [expr {$w / 2.0 - 0.07}]
    rect metal2 [expr {$x1 + $pad}] [expr {$y - 0.185}] [expr {$x2 - $pad}] [expr {$y + 0.185}]
}

# Allot tracks above a base height, one per net in order
proc tracks {base nets} {
    set y [expr {$base + 0.8}]
    foreach net $nets {
        dict set ::track $net $y
        set y [expr {$y + $::track_pitch}]
    }
    set ::drops {}
    return [expr {$y - $::track_pitch + 0.8}]
}

# Claim a vertical drop, stopping the script where it would meet another net's
proc claim {x y1 y2 net} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach other $::drops {
        lassign $other ox olow ohigh onet
        if {$onet ne $net && abs($ox - $x) < 0.46 && min($high, $ohigh) > max($low, $olow) - 0.5} {
            error "drop of $net at $x from $low to $high meets $onet at $ox from $olow to $ohigh"
        }
    }
    lappend ::drops [list $x $low $high $net]
}

# Run each collected pin to its net's track and join the track to its spine
# Pins on metal2 come from devices, pins on metal4 from a subcell's spines.
# Two drops of different nets that would touch stop the script.
proc route {pins {layer metal2}} {
    set reach {}
    foreach pin $pins {
        lassign $pin x y net
        set ty [dict get $::track $net]
        claim $x $y $ty $net
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            via via2 $x $ty
        } else {
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via via3 $x $ty
        }
        dict lappend reach $net $x
    }
    dict for {net xs} $reach {
        set ty [dict get $::track $net]
        set sx [dict get $::spine $net]
        set xs [concat $xs $sx]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.15}]
        via via3 $sx $ty
        dict lappend ::spine_y $net $ty
    }
}

# Draw the spines on metal4, the ports down to the cell's lower edge
proc spines {bottom ports} {
    dict for {net sx} $::spine {
        if {![dict exists $::spine_y $net]} continue
        set ys [dict get $::spine_y $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        if {$net in $ports} {
            set low $bottom
        }
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.6)}]
        rect metal4 [expr {$sx - 0.15}] $low [expr {$sx + 0.15}] $high
    }
}

# Start a cell with its spines from a given place, leftwards unless told
proc begin {cell nets start {step -0.8}} {
    load $cell
    set ::up {}
    set ::down {}
    set ::track {}
    set ::spine {}
    set ::spine_y {}
    set x $start
    foreach net $nets {
        dict set ::spine $net $x
        set x [expr {$x + $step}]
    }
}

# Keep a cell's wiring state while another cell is drawn
proc suspend {cell} {
    set ::state($cell) [list $::track $::spine $::spine_y]
}
proc resume {cell} {
    load $cell
    lassign $::state($cell) ::track ::spine ::spine_y
    set ::up {}
    set ::down {}
}

# Place a row of MOS devices on a base height
proc row {devices y} {
    set top -1e9
    foreach device $devices {
        lassign $device name type l w x strips gates
        set edge [mos $name $type $l $w $x [expr {$y + $w / 2.0 + 0.67}] $strips $gates]
        set top [expr {max($top, [lindex $edge 3])}]
    }
    return $top
}

# Route the pins of one channel and start the next
proc channel {base nets} {
    set top [tracks $base $nets]
    route $::up
    set ::up {}
    return $top
}

# OTA
puts "drawing ota"
# Port spines in mirror order about vcmfb
# Each output spine runs the cell's height beside its neighbours, so outp and outn must see
# mirrored nets, or supply-borne nets turn ripple into a differential signal.
set ota_ports {vss inp outp vcmfb outn inn vbn vbnc vbpc trim4 trim3 trim2 trim1 trim0
    trimb4 trimb3 trimb2 trimb1 trimb0 vdda}
# The inner nets sit in the same mirror, so that neither source node runs beside vdda.
# The degenerated sources come last, beyond vdda, so that every port keeps its place.
set ota_spines {vss inp outp source_p drain_p outp_load vcmfb outn_load drain_n source_n outn inn
    vbn vbnc vbpc trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdda
    load_source_p load_source_n tail_source_p tail_source_n}
begin ota $ota_spines -23.5

# Tails in common centroid, 8 fingers each of the vbn diode's 5 um
# Each side's sources are its own net for its degeneration, so the sides no longer share strips.
set tails [list \
    [list dummy_t1 sg13_hv_nmos 1 5 -20 {vss vss vss} {off off}] \
    [list mtp1 sg13_hv_nmos 1 5 -13 {tail_source_p source_p tail_source_p source_p tail_source_p} {vbn vbn vbn vbn}] \
    [list mtn1 sg13_hv_nmos 1 5 -4.5 {tail_source_n source_n tail_source_n source_n tail_source_n} {vbn vbn vbn vbn}] \
    [list mtn2 sg13_hv_nmos 1 5 4.5 {tail_source_n source_n tail_source_n source_n tail_source_n} {vbn vbn vbn vbn}] \
    [list mtp2 sg13_hv_nmos 1 5 13 {tail_source_p source_p tail_source_p source_p tail_source_p} {vbn vbn vbn vbn}] \
    [list dummy_t2 sg13_hv_nmos 1 5 20 {vss vss vss} {off off}]]

# Degeneration units right of the rows, alternating between the sides
set degeneration_x 25.0
set degeneration_pitch 3.0
proc degeneration {row_y units} {
    set x $::degeneration_x
    set top -1e9
    foreach unit $units {
        lassign $unit name bottom top_net
        set edge [res $name 1 9 $x [expr {$row_y + 5.64}] $bottom $top_net]
        set top [expr {max($top, [lindex $edge 3])}]
        set x [expr {$x + $::degeneration_pitch}]
    }
    return $top
}
set tail_units {}
set load_units {}
foreach k {1 2 3 4} side {p n n p} {
    lappend tail_units [list rtail$k vss tail_source_$side]
    lappend tail_units [list rtail[expr {$k + 4}] vss tail_source_[expr {$side eq "p" ? "n" : "p"}]]
    lappend load_units [list rload$k vdda load_source_$side]
    lappend load_units [list rload[expr {$k + 4}] vdda load_source_[expr {$side eq "p" ? "n" : "p"}]]
}

# Input pair in common centroid
set inputs [list \
    [list dummy_in1 sg13_hv_nmos 1 4 -20 {vss vss vss} {off off}] \
    [list minp1 sg13_hv_nmos 1 4 -13 {source_p drain_p source_p drain_p source_p} {inp inp inp inp}] \
    [list minn1 sg13_hv_nmos 1 4 -4.5 {source_n drain_n source_n drain_n source_n} {inn inn inn inn}] \
    [list minn2 sg13_hv_nmos 1 4 4.5 {source_n drain_n source_n drain_n source_n} {inn inn inn inn}] \
    [list minp2 sg13_hv_nmos 1 4 13 {source_p drain_p source_p drain_p source_p} {inp inp inp inp}] \
    [list dummy_in2 sg13_hv_nmos 1 4 20 {vss vss vss} {off off}]]

# Cascodes mirrored about the middle
set cascodes_n [list \
    [list dummy_nc1 sg13_hv_nmos 0.5 6 -13.5 {vss vss vss} {off off}] \
    [list mncp sg13_hv_nmos 0.5 6 -8 {drain_p outn drain_p outn drain_p} {vbnc vbnc vbnc vbnc}] \
    [list mncn sg13_hv_nmos 0.5 6 8 {drain_n outp drain_n outp drain_n} {vbnc vbnc vbnc vbnc}] \
    [list dummy_nc2 sg13_hv_nmos 0.5 6 13.5 {vss vss vss} {off off}]]
set cascodes_p [list \
    [list dummy_pc1 sg13_hv_pmos 0.5 8 -15.5 {vdda vdda vdda} {off off}] \
    [list mpcp sg13_hv_pmos 0.5 8 -9 {outn_load outn outn_load outn outn_load outn outn_load outn outn_load} [lrepeat 8 vbpc]] \
    [list mpcn sg13_hv_pmos 0.5 8 9 {outp_load outp outp_load outp outp_load outp outp_load outp outp_load} [lrepeat 8 vbpc]] \
    [list dummy_pc2 sg13_hv_pmos 0.5 8 15.5 {vdda vdda vdda} {off off}]]

# Loads in common centroid, 8 fingers each of the CMFB diode's 8 um, sources apart as the tails'
# Their wells abut as the cascodes' do, and the row sits off the middle so that the gate drops
# clear the cascodes' body ties.
set loads [list \
    [list dummy_l1 sg13_hv_pmos 1 8 -18.04 {vdda vdda vdda} {off off}] \
    [list mlp1 sg13_hv_pmos 1 8 -11.8 {load_source_n outn_load load_source_n outn_load load_source_n} {vcmfb vcmfb vcmfb vcmfb}] \
    [list mln1 sg13_hv_pmos 1 8 -4.18 {load_source_p outp_load load_source_p outp_load load_source_p} {vcmfb vcmfb vcmfb vcmfb}] \
    [list mln2 sg13_hv_pmos 1 8 3.44 {load_source_p outp_load load_source_p outp_load load_source_p} {vcmfb vcmfb vcmfb vcmfb}] \
    [list mlp2 sg13_hv_pmos 1 8 11.06 {load_source_n outn_load load_source_n outn_load load_source_n} {vcmfb vcmfb vcmfb vcmfb}] \
    [list dummy_l2 sg13_hv_pmos 1 8 17.3 {vdda vdda vdda} {off off}]]

# Stack the rows with a channel between each two
# Supply-borne nets run beside both outputs or beside neither.
set y [tracks 0 {vbn vss}]
set top [expr {max([row $tails $y], [degeneration $y $tail_units])}]
route $::down; set ::down {}
set y [channel $top {vss tail_source_p tail_source_n source_p source_n inp inn}]
set top [row $inputs $y]
route $::down; set ::down {}
set y [channel $top {vss source_p source_n drain_p drain_n vbnc}]
set top [row $cascodes_n $y]
route $::down; set ::down {}
set y [channel $top {vss drain_p drain_n outp outn vbpc}]
set top [row $cascodes_p $y]
route $::down; set ::down {}
set y [channel $top {outp outn outp_load outn_load vcmfb vdda}]
set top [expr {max([row $loads $y], [degeneration $y $load_units])}]
route $::down; set ::down {}
set cell_top(ota) [channel $top {vss load_source_p outp_load vdda outn_load load_source_n}]
suspend ota

# CMFB
puts "drawing cmfb"
set cmfb_ports {vss senp vcm senn vbn vcmfb vbpc vdda pd pd_b}
begin cmfb [concat $cmfb_ports {source1 source2 source3 source4 sense_top sense_mid ref_mid
    tail_source1 tail_source2 tail_source3 tail_source4 ref_source sense_source}] -15.5

# Tails apart, each on its own degeneration unit, with the source resistors beside them
set tails [list \
    [list dummy_t1 sg13_hv_nmos 1 5 -12.6 {vss vss vss} {off off}] \
    [list mt1 sg13_hv_nmos 1 5 -7.7 {tail_source1 source1 tail_source1} {vbn vbn}] \
    [list mt2 sg13_hv_nmos 1 5 -2.8 {tail_source2 source2 tail_source2} {vbn vbn}] \
    [list mt4 sg13_hv_nmos 1 5 2.1 {tail_source4 source4 tail_source4} {vbn vbn}] \
    [list mt3 sg13_hv_nmos 1 5 7.0 {tail_source3 source3 tail_source3} {vbn vbn}] \
    [list dummy_t2 sg13_hv_nmos 1 5 11.9 {vss vss vss} {off off}]]
set inputs [list \
    [list dummy_in1 sg13_hv_nmos 1 4 -12.3 {vss vss vss} {off off}] \
    [list m1 sg13_hv_nmos 1 4 -7.4 {source1 sense_top source1} {senp senp}] \
    [list m2 sg13_hv_nmos 1 4 -2.5 {source2 vcmfb source2} {vcm vcm}] \
    [list m4 sg13_hv_nmos 1 4 2.5 {source4 vcmfb source4} {vcm vcm}] \
    [list m3 sg13_hv_nmos 1 4 7.4 {source3 sense_top source3} {senn senn}] \
    [list dummy_in2 sg13_hv_nmos 1 4 12.3 {vss vss vss} {off off}]]
# Cascodes, and right of the source resistors the power-down pull-ups of vcmfb and sense_top
set cascodes [list \
    [list dummy_c1 sg13_hv_pmos 0.5 8 -8.2 {vdda vdda vdda} {off off}] \
    [list mcr sg13_hv_pmos 0.5 8 -3.5 {ref_mid vcmfb ref_mid vcmfb ref_mid} {vbpc vbpc vbpc vbpc}] \
    [list mcs sg13_hv_pmos 0.5 8 3.5 {sense_mid sense_top sense_mid sense_top sense_mid} {vbpc vbpc vbpc vbpc}] \
    [list dummy_c2 sg13_hv_pmos 0.5 8 8.2 {vdda vdda vdda} {off off}] \
    [list mpd1_2 sg13_hv_pmos 0.5 1 27 {vcmfb vdda sense_top} {pd_b pd_b}]]
set diodes [list \
    [list dummy_d1 sg13_hv_pmos 1 8 -10.6 {vdda vdda vdda} {off off}] \
    [list mdr sg13_hv_pmos 1 8 -4.4 {ref_source ref_mid ref_source ref_mid ref_source} {vcmfb vcmfb vcmfb vcmfb}] \
    [list mds sg13_hv_pmos 1 8 4.4 {sense_source sense_mid sense_source sense_mid sense_source} {sense_top sense_top sense_top sense_top}] \
    [list dummy_d2 sg13_hv_pmos 1 8 10.6 {vdda vdda vdda} {off off}]]

# Power-down pull-downs of the sensed pair, one device of two fingers on a shared vss strip
# The pair sits under the tails' left dummy, beside the spines, with senn on its left strip and
# senp on its right, so that the two tracks are equally long to within 0.2 um. The senn track
# and spine run beside vbn, because outp already sees about 23 fF more of vbn than outn does.
set pulldowns [list \
    [list mpd4_3 sg13_hv_nmos 0.5 1 -13.1 {senn vss senp} {pd pd}]]

# Stack the rows
set y [tracks 0 {pd}]
set top [row $pulldowns $y]
route $::down; set ::down {}
set y [channel $top {senp vss senn vbn source2 source3}]
set top [row $tails $y]
foreach {name x bottom top_net} {rd1 16 source2 source1 rd2 19 source3 source4} {
    set edge [res $name 1 40 $x [expr {$y + 21.14}] $bottom $top_net]
    set top [expr {max($top, [lindex $edge 3])}]
}
set ::degeneration_x 22.0
set top [expr {max($top, [degeneration $y {{rtail1 vss tail_source1} {rtail2 vss tail_source2}
    {rtail4 vss tail_source4} {rtail3 vss tail_source3}}])}]
route $::down; set ::down {}
set y [channel $top {vss tail_source1 tail_source2 tail_source3 tail_source4 source1 source2 source3 source4 senp vcm senn}]
set top [row $inputs $y]
route $::down; set ::down {}
set y [channel $top {vss source1 source2 source3 source4 sense_top vcmfb vbpc pd_b}]
set top [row $cascodes $y]
route $::down; set ::down {}
set y [channel $top {vdda ref_mid sense_mid vcmfb sense_top}]
set ::degeneration_x 16.0
set top [expr {max([row $diodes $y], [degeneration $y {{rref1 vdda ref_source} {rsense1 vdda sense_source}
    {rsense2 vdda sense_source} {rref2 vdda ref_source}}])}]
route $::down; set ::down {}
set cell_top(cmfb) [channel $top {vss vdda ref_mid sense_mid ref_source sense_source}]
set cmfb_bottom -3
spines $cmfb_bottom $cmfb_ports
set cell_spine(cmfb) $::spine
set cell_bottom(cmfb) $cmfb_bottom

# Low-pass to the terminating OTA's loads
# A series run of rppd units, joined on metal2 at alternate ends. Its spines reach down past
# the CMFB, so the units sit above it.
puts "drawing lowpass"
set lowpass_units 10
set lowpass_pitch 3.0
set lowpass_ports {vss vcmfb vcmfb_slow}
begin lowpass $lowpass_ports 0 0.8
set y [tracks 0 {vcmfb vcmfb_slow}]
set centre [expr {$y + 21.14}]
for {set k 0} {$k < $lowpass_units} {incr k} {
    set x [expr {3.0 + $k * $lowpass_pitch}]
    set low [expr {$k == 0 ? "vcmfb" : ""}]
    set high [expr {$k == $lowpass_units - 1 ? "vcmfb_slow" : ""}]
    if {$k % 2} {
        set edge [res slow[expr {$k + 1}] 1 40 $x $centre $high $low]
    } else {
        set edge [res slow[expr {$k + 1}] 1 40 $x $centre $low $high]
    }
    if {$k < $lowpass_units - 1} {
        strap 1 $x [expr {$x + $lowpass_pitch}] [expr {$k % 2 ? $centre - 20.24 : $centre + 20.24}]
    }
}
route $::down; set ::down {}
set cell_top(lowpass) [channel [lindex $edge 3] [lsort -unique [lmap pin $::up {lindex $pin 2}]]]
set lowpass_bottom [expr {$cmfb_bottom - $cell_top(cmfb) - 2.0}]
spines $lowpass_bottom $lowpass_ports
set cell_spine(lowpass) $::spine
set cell_bottom(lowpass) $lowpass_bottom

# C1 as a row of unit MIMs
# Grounded units alternate between the sides and a crossed pair, where
# there is one, sits in the middle, so every group shares one centroid.
proc halves {first second count} {
    set left {}
    for {set i 0} {$i < $count} {incr i} {
        lappend left [expr {$i % 2 ? $second : $first}]
    }
    set right [lreverse $left]
    if {$count % 2} {
        set right [string map [list $first @ $second $first] $right]
        set right [string map [list @ $second] $right]
    }
    return [list $left $right]
}
lassign [halves grounded_p grounded_n $mim_grounded] left right
lassign [halves floating_p floating_n $mim_floating] middle_left middle_right
set mim_units [concat $left $middle_left $middle_right $right]
set mim_plates {grounded_p {outp vss} grounded_n {outn vss} floating_p {outp outn} floating_n {outn outp}}
# Hold the pitch of 10.5 um units, so that the plate drops stay clear of the blocks' drops
set mim_pitch 13.7

# Stack each plate down to metal4, top plate on the left
proc mim {name x top_net bottom_net} {
    set half [expr {$::mim_unit / 2.0}]
    place cap_cmim $name $x 0 w $::mim_unit l $::mim_unit
    set stub [expr {$half + 3.0}]
    rect metal6 [expr {$x - 4.0}] [expr {$half - 1.0}] [expr {$x - 2.2}] [expr {$half + 2.6}]
    rect via5 [expr {$x - 3.41}] [expr {$half + 1.29}] [expr {$x - 2.79}] [expr {$half + 1.91}]
    rect metal5 [expr {$x - 3.6}] [expr {$half + 1.15}] [expr {$x - 2.6}] [expr {$stub + 0.4}]
    via via4 [expr {$x - 3.1}] $stub
    rect metal5 [expr {$x + 2.2}] [expr {$half}] [expr {$x + 4.0}] [expr {$stub + 0.4}]
    via via4 [expr {$x + 3.1}] $stub
    return [list [list [expr {$x - 3.1}] $stub $top_net] [list [expr {$x + 3.1}] $stub $bottom_net]]
}

# Rdeg DAC
puts "drawing trim_dac"
# Units fill rows in table order, each row with a dummy at both ends, and
# each row shifts by 1.3 um from the last so that drops from two rows never line up. A
# series run stays in one row, joined on metal2 at alternate ends, while
# parallel units may break across rows.
set fields {res 6 sw 7}
set entries {}
for {set i 0} {$i < [llength $dac_half]} {incr i $step} {
    set step [dict get $fields [lindex $dac_half $i]]
    lappend entries [lrange $dac_half $i [expr {$i + $step - 1}]]
}

# Name each half's nodes after its end
proc half {entries end} {
    set named {}
    foreach entry $entries {
        set fields [lassign $entry kind name]
        set nodes {}
        foreach field $fields {
            if {$field eq "end"} {
                set field $end
            } elseif {[regexp {^[a-z]} $field] && $field ne "mid" && ![string match trim* $field]} {
                set field ${end}_$field
            }
            lappend nodes $field
        }
        lappend named [concat $kind ${end}_$name $nodes]
    }
    return $named
}
set dac_table [concat [half $entries a] [lreverse [half $entries b]]]

set units {}
set row_units {}
set switches {}
set dac_nets {}
foreach entry $dac_table {
    set kind [lindex $entry 0]
    if {$kind eq "sw"} {
        lassign $entry kind name drain gate source w nf
        lappend switches [list $name $drain $gate $source $w $nf]
        lappend dac_nets $drain $gate $source
        continue
    }
    lassign $entry kind name from to series parallel
    lappend dac_nets $from $to
    set block {}
    for {set k 0} {$k < $series * $parallel} {incr k} {
        if {$series == 1} {
            lappend block [list $from $to none]
            continue
        }
        set low [expr {$k == 0 ? $from : ""}]
        set high [expr {$k == $series - 1 ? $to : ""}]
        set strap [expr {$k == $series - 1 ? "none" : ($k % 2 ? "bottom" : "top")}]
        lappend block [expr {$k % 2 ? [list $high $low $strap] : [list $low $high $strap]}]
    }
    if {$series > 1 && [llength $row_units] + [llength $block] > $dac_row_units} {
        lappend units $row_units
        set row_units {}
    }
    foreach unit $block {
        if {[llength $row_units] == $dac_row_units} {
            lappend units $row_units
            set row_units {}
        }
        lappend row_units $unit
    }
}
lappend units $row_units
set dac_ports {a b trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vss}
set dac_nets [lsort -unique [concat $dac_ports $dac_nets]]
set dac_left -21.0
set dac_right [expr {$dac_left + ($dac_row_units + 2) * ($dac_unit_w + 2.0) + 1.0}]
begin dac $dac_nets $dac_left 0.8

# Resistor rows
proc unit_row {row units y} {
    set pitch [expr {$::dac_unit_w + 2.0}]
    set x [expr {$::dac_left + fmod(1.3 * $row, $pitch)}]
    set centre [expr {$y + $::dac_unit_l / 2.0 + 1.14}]
    set end [expr {$::dac_unit_l / 2.0 + 0.24}]
    set count 0
    foreach unit [concat {{vss vss none}} $units {{vss vss none}}] {
        lassign $unit bottom top strap
        res r${row}_[incr count] $::dac_unit_w $::dac_unit_l $x $centre $bottom $top
        if {$strap eq "top"} {
            strap $::dac_unit_w $x [expr {$x + $pitch}] [expr {$centre + $end}]
        } elseif {$strap eq "bottom"} {
            strap $::dac_unit_w $x [expr {$x + $pitch}] [expr {$centre - $end}]
        }
        set x [expr {$x + $pitch}]
    }
    return [expr {$y + $::dac_unit_l + 2.28}]
}

# Nets that a row of units sends down
proc unit_nets {units index} {
    set nets vss
    foreach unit $units {
        set net [lindex $unit $index]
        if {$net ne ""} {
            lappend nets $net
        }
    }
    return [lsort -unique $nets]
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

# Switch rows, as many as fit the DAC's width
set switch_rows {}
set devices {}
set x $dac_left
foreach switch $switches {
    lassign $switch name drain gate source w nf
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
    lappend devices [list $name sg13_hv_nmos 0.45 $w [expr {$x + $width / 2.0}] $strips [lrepeat $nf $gate]]
    set x [expr {$x + $width + 1.0}]
}
lappend switch_rows $devices

# Stack the rows
set y [tracks 0 [unit_nets [lindex $units 0] 0]]
set count 0
foreach row_units $units {
    set top [unit_row $count $row_units $y]
    route $::down; set ::down {}
    incr count
    if {$count < [llength $units]} {
        set above [unit_nets [lindex $units $count] 0]
    } else {
        set above [lsort -unique [lmap device [lindex $switch_rows 0] {lindex $device 6 0}]]
    }
    set y [channel $top [channel_nets [lsort -unique [lmap pin $::up {lindex $pin 2}]] $above]]
}
set count 0
foreach devices $switch_rows {
    set top [row $devices $y]
    route $::down; set ::down {}
    incr count
    set above {}
    if {$count < [llength $switch_rows]} {
        set above [lsort -unique [lmap device [lindex $switch_rows $count] {lindex $device 6 0}]]
    }
    set y [channel $top [channel_nets [lsort -unique [lmap pin $::up {lindex $pin 2}]] $above]]
}
set dac_top $y
spines $dac_top {}
set dac_ports [lmap net $dac_ports {expr {[dict exists $::spine_y $net] ? $net : [continue]}}]
foreach net $dac_ports {
    set sx [dict get $::spine $net]
    rect metal4 [expr {$sx - 0.15}] [lindex [dict get $::spine_y $net] end] [expr {$sx + 0.15}] $dac_top
}
set dac_spine $::spine

# DAC below the OTA's tails, its ports joined on a channel of their own
resume ota
set dac_map {a source_p b source_n}
set pins {}
set nets {}
foreach port $dac_ports {
    set net [expr {[dict exists $dac_map $port] ? [dict get $dac_map $port] : $port}]
    lappend nets $net
}
set base [expr {-0.8 - [llength $nets] * $track_pitch - 0.8}]
tracks $base $nets
set dac_y [expr {$base - $dac_top}]
box 0 0 0 0
getcell dac child 0 0 parent 0um [snap $dac_y]um
identify xdac
select clear
foreach port $dac_ports net $nets {
    lappend pins [list [dict get $dac_spine $port] $base $net]
}
route $pins metal4
set ota_bottom [expr {$dac_y - 3.0}]
spines $ota_bottom [concat $ota_ports source_p source_n]
set cell_spine(ota) $::spine
set cell_bottom(ota) $ota_bottom

# Integrator
puts "drawing integrator1"
# Buses in mirror order about vcm, with quiet nets beside the outer ones
set buses {vss fbp inp outp vcm outn inn fbn vbn vcmfb vcmfb_slow vbnc vbpc trim4 trim3 trim2 trim1 trim0
    trimb4 trimb3 trimb2 trimb1 trimb0 pd pd_b vdda}
begin integrator1 {} 0

# C1 below the buses
set stubs {}
set x 0
foreach unit $mim_units {
    lassign [dict get $mim_plates $unit] top_net bottom_net
    set stubs [concat $stubs [mim c1_[incr count] $x $top_net $bottom_net]]
    set x [expr {$x + $mim_pitch}]
}
set bus_base [expr {$mim_unit / 2.0 + 4.0}]
set y [tracks $bus_base $buses]
foreach stub $stubs {
    lassign $stub sx sy net
    set ty [dict get $::track $net]
    claim $sx $sy $ty $net
    rect metal4 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] $ty
    via via3 $sx $ty
    dict lappend reach $net $sx
}

# Blocks above the buses, their ports dropped onto the buses on metal4
# The low-pass drops its spines between the feedback OTA and the CMFB.
set block_base [expr {$y + 3.0}]
set blocks [list \
    xin ota 50 {} \
    xterm ota 147 {inp outn inn outp vcmfb vcmfb_slow} \
    xfeedback ota 245 {inp fbn inn fbp} \
    xcmfb cmfb 331 {senp outp senn outn} \
    xlowpass lowpass 292 {}]
set cell_ports [dict create ota $ota_ports cmfb $cmfb_ports lowpass $lowpass_ports]
set block_top 0
foreach {name cell x map} $blocks {
    set block_y [expr {$block_base - $cell_bottom($cell)}]
    set block_top [expr {max($block_top, $block_y + $cell_top($cell))}]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [snap $block_y]um
    identify $name
    select clear
    set ports [dict get $cell_ports $cell]
    set cell_spines $::cell_spine($cell)
    foreach port $ports {
        set net [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
        set sx [expr {$x + [dict get $cell_spines $port]}]
        set ty [dict get $::track $net]
        set bottom $block_base
        claim $sx $ty $bottom $net
        rect metal4 [expr {$sx - 0.15}] $ty [expr {$sx + 0.15}] [expr {$bottom + 0.1}]
        via via3 $sx $ty
        dict lappend reach $net $sx
    }
}

# Buses from their labels to their last drop
set bus_left -10
foreach net $buses {
    set ty [dict get $::track $net]
    rect metal3 $bus_left [expr {$ty - 0.15}] [tcl::mathfunc::max {*}[dict get $reach $net]] [expr {$ty + 0.15}]
}

# Supply rings, vss inside vdda, horizontal sides on metal3 and vertical on metal4
select top cell
set ring_right [expr {[lindex [box values] 2] + 4.0}]
select clear
set ring_bottom [expr {-$mim_unit / 2.0 - 4.0}]
set ring_top [expr {$block_top + 4.0}]
proc ring {left bottom right top} {
    foreach y [list $bottom $top] {
        rect metal3 $left [expr {$y - 1.0}] $right [expr {$y + 1.0}]
        foreach x [list $left $right] {
            rect metal4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect via3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        }
    }
    foreach x [list $left $right] {
        rect metal4 [expr {$x - 1.0}] $bottom [expr {$x + 1.0}] $top
    }
}
ring [expr {$bus_left - 4.0}] $ring_bottom $ring_right $ring_top
ring [expr {$bus_left - 7.0}] [expr {$ring_bottom - 3.0}] [expr {$ring_right + 3.0}] [expr {$ring_top + 3.0}]

# Tie the supply buses to both sides of their rings
foreach {net offset} {vss 4.0 vdda 7.0} {
    set ty [dict get $::track $net]
    set left [expr {$bus_left - $offset}]
    set right [expr {$ring_right + $offset - 4.0}]
    rect metal3 $left [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
    via via3 $left $ty
    via via3 $right $ty
}

# Ports, the CMFB output and the low-pass output
foreach net $buses {
    if {$net in {vss vdda vcmfb vcmfb_slow}} continue
    pin $net metal3 [expr {$bus_left + 0.2}] [dict get $::track $net]
}
pin vss metal4 [expr {$bus_left - 4.0}] [expr {$ring_top - 3.0}]
pin vdda metal4 [expr {$bus_left - 7.0}] [expr {$ring_top - 3.0}]
foreach net {vcmfb vcmfb_slow} {
    set ty [dict get $::track $net]
    rect metal3 [expr {$bus_left + 0.05}] [expr {$ty - 0.15}] [expr {$bus_left + 0.35}] [expr {$ty + 0.15}]
    label $net c metal3
}

puts "writing integrator1.gds"
gds write integrator1.gds
quit -noprompt
