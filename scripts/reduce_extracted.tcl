#!/usr/bin/env tclsh
# Reduce an extracted netlist for the whole-filter benches
#
#   tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice
#
# Magic writes one MOSFET for every gate finger. Fingers that share drain, gate, source, bulk,
# model, length and every other parameter are one transistor: they become one device whose
# w, ad, as, pd and ps are the sums and whose ng is the number of fingers, which is how the
# kit's model takes a multi-finger device (with as given it scales nothing itself).
# Drain and source may be swapped between fingers, and their areas follow them.
# A dummy with all four terminals on one net carries no current and no charge, and is dropped.
# Resistor units of the kit with the same two ends, bulk and size are parallel units: they become
# one instance with m set to their count, as the schematic draws them. Capacitors and every other
# line are kept as they are, in their order.
# A floating net, a piece of metal tied to nothing but capacitors (Magic gives each one a 1e15 ohm
# resistor to ground), is taken out by the star-mesh transform: its capacitors C_i to nets i become
# C_i * C_j / sum(C) between each pair i, j, which is exact at every frequency. The 1e15 ohm
# resistors went with them: they left the matrix so badly scaled that a point of the trim sweep
# took twice as long. The output says it is generated and by what.

namespace eval merge {}

# A SPICE number with its scale letter, as a double
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {letters scale} $scales {
        if {[string match $letters* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "'$text' has an unknown scale '$suffix'"
}

# Is this instance line a resistor of the kit
proc merge::is_res {fields} {
    return [expr {[string match -nocase x* [lindex $fields 0]] && [llength $fields] >= 5
        && [lindex $fields 4] in {rppd rhigh rsil}}]
}

# Is this instance line a MOSFET of the kit
proc merge::is_mos {fields} {
    return [expr {[string match -nocase x* [lindex $fields 0]] && [llength $fields] >= 6
        && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $fields 5]]}]
}

# Merge the fingers in the text of a netlist
proc merge::netlist {text origin} {
    set out {}
    set groups [dict create]
    set order {}
    set dropped 0
    set fingers 0
    set units 0
    set resistors [dict create]
    set resistor_order {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            error "continuation lines are not read: '$line'"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[merge::is_res $fields]} {
            incr units
            set key [merge::resistor_key $fields]
            if {[dict exists $resistors $key]} {
                dict set resistors $key m [expr {[dict get $resistors $key m] + [merge::multiplier $fields]}]
            } else {
                dict set resistors $key [dict create name [lindex $fields 0] m [merge::multiplier $fields]]
                lappend resistor_order $key
            }
            continue
        }
        if {![merge::is_mos $fields]} {
            if {[regexp -nocase {^\s*\.ends\y} $line]} {
                foreach key $order {
                    lappend out [merge::device [dict get $groups $key]]
                }
                foreach key $resistor_order {
                    lassign $key ends bulk model rest
                    set group [dict get $resistors $key]
                    lappend out [join [list [dict get $group name] {*}$ends $bulk $model {*}$rest m=[dict get $group m]] " "]
                }
                set groups [dict create]
                set order {}
                set resistors [dict create]
                set resistor_order {}
            }
            lappend out $line
            continue
        }
        incr fingers
        lassign $fields name drain gate source bulk model
        set params [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
                error "device $name: '$field' is not a parameter"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "device $name has no $key"
            }
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        # Sums per terminal; the lower net name is the first side.
        set sums [dict create w [merge::number [dict get $params w]] ng 0]
        set ng [expr {[dict exists $params ng] ? [merge::number [dict get $params ng]] : 1}]
        dict set sums ng $ng
        foreach key {ad as pd ps} {
            dict set sums $key [expr {[dict exists $params $key] ? [merge::number [dict get $params $key]] : 0.0}]
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $sums as] [dict get $sums ad] [dict get $sums ps] [dict get $sums pd]] ad as pd ps
            dict set sums ad $ad
            dict set sums as $as
            dict set sums pd $pd
            dict set sums ps $ps
        }
        set rest {}
        foreach key [lsort [dict keys $params]] {
            if {$key ni {w ng ad as pd ps}} {
                lappend rest $key=[dict get $params $key]
            }
        }
        set key [list $drain $gate $source $bulk $model $rest]
        if {[dict exists $groups $key]} {
            set group [dict get $groups $key]
            foreach sum {w ng ad as pd ps} {
                dict set group sums $sum [expr {[dict get $group sums $sum] + [dict get $sums $sum]}]
            }
            dict set groups $key $group
        } else {
            dict set groups $key [dict create name $name nets [list $drain $gate $source $bulk] model $model rest $rest sums $sums]
            lappend order $key
        }
    }
    if {[llength $order] || [llength $resistor_order]} {
        error "devices after the last .ends"
    }
    if {!$fingers} {
        error "no MOSFET of the kit in the netlist"
    }
    set header [list "* Generated by scripts/reduce_extracted.tcl from $origin: do not edit" \
        "* $fingers gate fingers merged into [merge::count $out] devices, $dropped shorted dummies dropped," \
        "* $units resistor units merged into [merge::count $out merge::is_res] groups of parallel units"]
    return [join [concat $header $out] \n]
}

# One merged device line
proc merge::device {group} {
    set sums [dict get $group sums]
    set ng [expr {int(round([dict get $sums ng]))}]
    set line [list [dict get $group name] {*}[dict get $group nets] [dict get $group model]]
    lappend line [format w=%.6g [dict get $sums w]] {*}[dict get $group rest] ng=$ng
    foreach key {ad as pd ps} {
        lappend line [format $key=%.6g [dict get $sums $key]]
    }
    return [join $line " "]
}

# Key of a resistor unit: its two ends in order, bulk, model and every parameter but m
proc merge::resistor_key {fields} {
    lassign $fields name one two bulk model
    set rest {}
    foreach field [lsort [lrange $fields 5 end]] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
            error "resistor $name: '$field' is not a parameter"
        }
        if {[string tolower $key] ne "m"} {
            lappend rest [string tolower $key]=$value
        }
    }
    return [list [lsort [list $one $two]] $bulk $model $rest]
}

# Multiplier of a resistor unit
proc merge::multiplier {fields} {
    foreach field [lrange $fields 5 end] {
        if {[regexp -nocase {^m=(\S+)$} $field -> value]} {
            set m [merge::number $value]
            if {$m != round($m) || $m < 1} {
                error "resistor [lindex $fields 0]: m=$value is not a whole count"
            }
            return [expr {int(round($m))}]
        }
    }
    return 1
}

# Take out the floating nets by the star-mesh transform
proc merge::floating {text} {
    set lines [split $text \n]
    # Floating nets as Magic marks them
    set floating [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $fields 0]] && [llength $fields] == 4 && [lindex $fields 2] eq "0"
                && [merge::number [lindex $fields 3]] >= 1e12} {
            dict set floating [lindex $fields 1] {}
        }
    }
    # A net that anything but a two-terminal capacitor touches stays
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string match {[*.]*} [lindex $fields 0]]} {
            continue
        }
        set first [string index [lindex $fields 0] 0]
        if {[string match -nocase c $first] && [llength $fields] == 4} {
            continue
        }
        if {[string match -nocase r $first] && [llength $fields] == 4 && [lindex $fields 2] eq "0"
                && [dict exists $floating [lindex $fields 1]]} {
            continue
        }
        foreach net [lrange $fields 1 end] {
            dict unset floating $net
        }
    }
    # Capacitors on floating nets, summed per pair
    set out {}
    set pairs [dict create]
    set taken 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $fields 0] 0]]
        if {$first eq "r" && [llength $fields] == 4 && [dict exists $floating [lindex $fields 1]]} {
            continue
        }
        if {$first eq "c" && [llength $fields] == 4} {
            lassign $fields name one two value
            if {[dict exists $floating $one] || [dict exists $floating $two]} {
                if {$one ne $two} {
                    merge::add_cap pairs $one $two [merge::number $value]
                }
                incr taken
                continue
            }
        }
        lappend out $line
    }
    # Eliminate each floating net in turn; its neighbours may be floating nets still to come.
    set eliminated 0
    foreach net [dict keys $floating] {
        set star [dict create]
        foreach key [dict keys $pairs] {
            if {$net in $key} {
                set other [expr {[lindex $key 0] eq $net ? [lindex $key 1] : [lindex $key 0]}]
                dict set star $other [dict get $pairs $key]
                dict unset pairs $key
            }
        }
        set total 0.0
        dict for {other value} $star {
            set total [expr {$total + $value}]
        }
        set others [dict keys $star]
        foreach a $others {
            foreach b $others {
                if {[string compare $a $b] < 0} {
                    merge::add_cap pairs $a $b [expr {[dict get $star $a] * [dict get $star $b] / $total}]
                }
            }
        }
        incr eliminated
    }
    set ends [lsearch -regexp $out {^\s*\.ends\y}]
    if {$ends < 0} {
        error "no .ends for the reduced capacitors"
    }
    set caps {}
    set index 0
    dict for {key value} $pairs {
        lappend caps [format "Cstar%d %s %s %.6g" $index {*}$key $value]
        incr index
    }
    set out [linsert $out $ends {*}$caps]
    set note "* $eliminated floating nets taken out by the star-mesh transform: $taken capacitors became $index"
    return [join [linsert $out 3 $note] \n]
}

# Add a capacitor between two nets to a dictionary of pairs
proc merge::add_cap {pairsName one two value} {
    upvar 1 $pairsName pairs
    set key [lsort [list $one $two]]
    if {[dict exists $pairs $key]} {
        dict set pairs $key [expr {[dict get $pairs $key] + $value}]
    } else {
        dict set pairs $key $value
    }
}

# Number of lines in a list that a test (merge::is_mos or merge::is_res) takes
proc merge::count {lines {test merge::is_mos}} {
    set count 0
    foreach line $lines {
        if {[$test [regexp -all -inline {\S+} $line]]} {
            incr count
        }
    }
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    set handle [open $in]
    set text [read $handle]
    close $handle
    set merged [merge::floating [merge::netlist $text [file tail $in]]]
    set handle [open $out.tmp w]
    puts $handle $merged
    close $handle
    file rename -force $out.tmp $out
    puts [join [lrange [split $merged \n] 1 3] \n]
}
