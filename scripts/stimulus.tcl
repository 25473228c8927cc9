# Stimulus waveforms

# Register words as supply-level waveforms
# Each word is shifted MSB first from its start time: data changes while sclk is low, sclk rises
# half a period later, and sle is pulsed high for one period after the eighth bit.
# Returns a dict of PWL point lists (time value ...) for sclk, sdi and sle.
proc ladder::serial_pwl {words starts period level {edge 1e-9}} {
    if {[llength $words] != [llength $starts]} {
        error "each register word needs its own start time"
    }
    set waves [dict create sclk {0 0} sdi {0 0} sle {0 0}]
    set levels [dict create sclk 0 sdi 0 sle 0]
    set last 0.0
    foreach word $words start $starts {
        if {![string is integer -strict $word] || $word < 0 || $word > 255} {
            error "register word '$word' is not a byte"
        }
        if {$start < $last} {
            error "register word $word starts at $start s, before the previous one ends"
        }
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            set time [expr {$start + (7 - $bit) * $period}]
            ladder::pwl_step waves levels sdi $time [expr {(($word >> $bit) & 1) * $level}] $edge
            ladder::pwl_step waves levels sclk [expr {$time + $period / 2.0}] $level $edge
            ladder::pwl_step waves levels sclk [expr {$time + $period}] 0 $edge
        }
        set strobe [expr {$start + 8 * $period + $period / 4.0}]
        ladder::pwl_step waves levels sle $strobe $level $edge
        ladder::pwl_step waves levels sle [expr {$strobe + $period}] 0 $edge
        set last [expr {$strobe + $period + $edge}]
    }
    return $waves
}

# Add one edge to a waveform
proc ladder::pwl_step {wavesName levelsName signal time value edge} {
    upvar 1 $wavesName waves $levelsName levels
    set old [dict get $levels $signal]
    if {$old == $value} {
        return
    }
    dict lappend waves $signal $time $old [expr {$time + $edge}] $value
    dict set levels $signal $value
}

# Read back the words that a set of waveforms shifts in
proc ladder::serial_words {waves level} {
    set threshold [expr {$level / 2.0}]
    set words {}
    set word 0
    set count 0
    set sclk [dict get $waves sclk]
    set sle [dict get $waves sle]
    set events {}
    foreach {time value} $sclk {
        lappend events [list $time sclk $value]
    }
    foreach {time value} $sle {
        lappend events [list $time sle $value]
    }
    set previous [dict create sclk 0 sle 0]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time signal value
        set high [expr {$value > $threshold}]
        if {$high && ![dict get $previous $signal]} {
            if {$signal eq "sclk"} {
                set word [expr {(($word << 1) | [ladder::pwl_value [dict get $waves sdi] $time] > $threshold) & 255}]
                incr count
            } else {
                lappend words [list $word $count]
                set count 0
            }
        }
        dict set previous $signal $high
    }
    return $words
}

# Value of a PWL at a time
proc ladder::pwl_value {points time} {
    set value [lindex $points 1]
    foreach {t v} $points {
        if {$t > $time} {
            break
        }
        set value $v
    }
    return $value
}

# One PWL source, wrapped
proc ladder::pwl_line {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.6g %.6g" $time $value]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Current steps into both sides of every node
# Node k's step starts at start plus k-1 spacings and stays on, so each node is watched alone
# for one spacing after its own step.
proc ladder::step_sources {nets start spacing current {edge 1e-9}} {
    if {$spacing <= $edge || $start <= 0} {
        error "steps need a positive start and a spacing longer than their edge"
    }
    set lines {}
    set node 1
    foreach pair $nets {
        set time [expr {$start + ($node - 1) * $spacing}]
        foreach net $pair side {p n} {
            lappend lines [format "istep%d%s 0 %s dc 0 pwl(0 0 %.6g 0 %.6g %.6g)" $node $side $net $time [expr {$time + $edge}] $current]
        }
        incr node
    }
    return [join $lines \n]
}
