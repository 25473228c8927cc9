# Trim sweep and search

# Pick the code nearest the target cutoff
# A tie goes to the lower code.
proc ladder::nearest_code {cutoffs target} {
    if {![llength $cutoffs]} {
        error "no cutoffs to choose from"
    }
    set best 0
    set distance Inf
    set code 0
    foreach cutoff $cutoffs {
        if {![string is double -strict $cutoff]} {
            error "cutoff '$cutoff' at code $code is not a number"
        }
        if {abs($cutoff - $target) < $distance} {
            set distance [expr {abs($cutoff - $target)}]
            set best $code
        }
        incr code
    }
    return $best
}

# Trim span as plus and minus of its centre
proc ladder::span_pct {cutoffs} {
    if {[llength $cutoffs] < 2} {
        error "a span needs at least two cutoffs"
    }
    set low [tcl::mathfunc::min {*}$cutoffs]
    set high [tcl::mathfunc::max {*}$cutoffs]
    return [expr {100.0 * ($high - $low) / ($high + $low)}]
}

# Largest step between adjacent codes
# Each step is taken against the lower of its two cutoffs, and a step backwards counts as well.
proc ladder::step_max_pct {cutoffs} {
    if {[llength $cutoffs] < 2} {
        error "steps need at least two cutoffs"
    }
    set worst 0.0
    foreach low [lrange $cutoffs 0 end-1] high [lrange $cutoffs 1 end] {
        set step [expr {100.0 * abs($high - $low) / min($low, $high)}]
        set worst [expr {max($worst, $step)}]
    }
    return $worst
}

# Check that cutoff rises with code
proc ladder::monotonic {cutoffs} {
    foreach low [lrange $cutoffs 0 end-1] high [lrange $cutoffs 1 end] {
        if {$high <= $low} {
            return 0
        }
    }
    return 1
}

# Cutoff at one code, from a hint
# The operating point is solved and written separately only where keep is set, because the .ac
# analysis solves its own and that costs as much as the rest of the run.
# Returns the cutoff, the stopband attenuation and the node voltages that were found, if kept.
proc ladder::sweep_point {code hint {keep 1}} {
    set deck [ladder::sweep_deck $code $hint $keep]
    return [ladder::sweep_result $code [ladder::run_spice $deck] $keep]
}

# Deck of one sweep point
proc ladder::sweep_deck {code hint keep} {
    set dir [ladder::run_dir]
    set raw [file join $dir code$code.ic]
    set response [file join $dir response$code.data]
    set solve [expr {$keep ? "op\nwrnodev $raw" : ""}]
    set text [string map [list @operating_point@ $solve @response_out@ $response] [ladder::compose sweep $code "" {} $hint]]
    return [ladder::write_deck sweep$code $text]
}

# Cutoff, attenuation and kept node voltages from the log of one sweep point
proc ladder::sweep_result {code log keep} {
    set raw [file join [ladder::run_dir] code$code.ic]
    set values [ladder::values $log]
    set f3db [ladder::need $values sweep_f3db " at code $code"]
    set atten [ladder::need $values sweep_atten60 " at code $code"]
    if {$f3db <= 0} {
        error "trim sweep gave a cutoff of $f3db at code $code"
    }
    if {!$keep} {
        set raw ""
    }
    return [list $f3db $atten $raw]
}

# Whether a code's node voltages must be kept
# A hint carries over eight codes at every corner, so a new one is written only that far from the others.
proc ladder::keeps_hint {hints code} {
    variable hint_reach
    if {![dict size $hints]} {
        return 1
    }
    return [expr {abs([ladder::nearest_found $hints $code] - $code) >= $hint_reach}]
}

# Order of the trim sweep
# The middle code comes first, then one code upwards and one downwards side by side at each step,
# so the two halves of the sweep run at once. Returns a list of steps, each a list of codes.
proc ladder::sweep_steps {middle codes} {
    if {$middle < 0 || $middle >= $codes} {
        error "middle code $middle is not among $codes codes"
    }
    set steps [list [list $middle]]
    for {set offset 1} {$middle + $offset < $codes || $middle - $offset >= 0} {incr offset} {
        set step {}
        foreach code [list [expr {$middle + $offset}] [expr {$middle - $offset}]] {
            if {$code >= 0 && $code < $codes} {
                lappend step $code
            }
        }
        lappend steps $step
    }
    return $steps
}

# Run the trim sweep and pick the code
# Codes are visited outwards from the middle, upwards and downwards at once, each starting from the
# nearest kept operating point.
# Returns the code, the table of cutoff and attenuation, and a dict of node voltage files by the codes kept.
proc ladder::trimmed_code {} {
    variable target_mhz
    variable codes
    set middle [expr {$codes / 2}]
    ladder::say "trim sweep over $codes codes"
    set hints [dict create]
    set rows [dict create]
    set start [ladder::first_hint $middle]
    foreach step [ladder::sweep_steps $middle $codes] {
        set decks {}
        set keeps {}
        foreach code $step {
            if {$code == $middle} {
                set hint $start
            } else {
                set hint [ladder::hint $hints [ladder::nearest_found $hints $code] $code]
            }
            set keep [ladder::keeps_hint $hints $code]
            lappend keeps $keep
            lappend decks [ladder::sweep_deck $code $hint $keep]
        }
        foreach code $step keep $keeps log [ladder::run_spice_all $decks] {
            lassign [ladder::sweep_result $code $log $keep] f3db atten next
            dict set rows $code [list $f3db $atten]
            if {$keep} {
                dict set hints $code $next
            }
            ladder::say [format "code %2d: cutoff %.3f MHz, %.1f dB at 60 MHz" $code [expr {$f3db / 1e6}] $atten]
        }
    }
    set table {}
    set cutoffs {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend table [dict get $rows $code]
        lappend cutoffs [expr {[lindex [dict get $rows $code] 0] / 1e6}]
    }
    set code [ladder::nearest_code $cutoffs $target_mhz]
    ladder::say [format "trimmed code %d, cutoff %.3f MHz" $code [lindex $cutoffs $code]]
    return [list $code $table $hints]
}

# Search for the trimmed code
# measure is a command prefix that returns the cutoff in MHz at a code. The search starts at the middle
# code, steps by the cutoff's nominal rise per code (step_pct of the cutoff) and then by the secant
# of its last two points, and ends with the neighbour on the far side of the target, so that the
# chosen code is the nearest of two that bracket it. It measures three or four codes where the
# sweep of 32 codes would measure all of them.
# Returns the chosen code, the cutoffs by code in the order measured, and whether the search can be
# trusted: its points rise with the code and the chosen cutoff lies within tolerance of the target.
proc ladder::secant_search {measure target tolerance_pct codes {step_pct 1.9}} {
    if {$codes < 4} {
        error "a search needs at least 4 codes, not $codes"
    }
    set seen [dict create]
    set code [expr {$codes / 2}]
    set cutoff [ladder::search_measure $measure $code seen]
    set slope [expr {$cutoff * $step_pct / 100.0}]
    set rising 1

    # Step towards the target
    for {set tries 0} {$tries < $codes} {incr tries} {
        set next [ladder::clamp_code [expr {$code + round(($target - $cutoff) / $slope)}] $codes]
        if {$next == $code} {
            break
        }
        set found [ladder::search_measure $measure $next seen]
        set slope [expr {($found - $cutoff) / double($next - $code)}]
        set code $next
        set cutoff $found
        if {$slope <= 0} {
            set rising 0
            break
        }
    }

    # Walk to the neighbour across the target
    set chosen $code
    while {$rising} {
        set next [expr {$cutoff <= $target ? $code + 1 : $code - 1}]
        if {$next < 0 || $next >= $codes} {
            break
        }
        set found [ladder::search_measure $measure $next seen]
        if {($cutoff - $target) * ($found - $target) <= 0} {
            if {abs($found - $target) < abs($cutoff - $target)} {
                set chosen $next
            }
            break
        }
        set code $next
        set cutoff $found
        set chosen $code
    }

    # Trust only a rising set of points and a cutoff near the target
    set ordered {}
    foreach visited [lsort -integer [dict keys $seen]] {
        lappend ordered [dict get $seen $visited]
    }
    set error_pct [expr {100.0 * abs([dict get $seen $chosen] - $target) / $target}]
    set trusted [expr {$rising && [ladder::monotonic $ordered] && $error_pct <= $tolerance_pct}]
    return [list $chosen $seen $trusted]
}

# A code held within the range
proc ladder::clamp_code {code codes} {
    return [expr {max(0, min($codes - 1, int($code)))}]
}

# Measure one code once
proc ladder::search_measure {measure code seenName} {
    upvar 1 $seenName seen
    if {![dict exists $seen $code]} {
        set cutoff [{*}$measure $code]
        if {![string is double -strict $cutoff] || $cutoff <= 0} {
            error "cutoff '$cutoff' at code $code is not a positive number"
        }
        dict set seen $code $cutoff
    }
    return [dict get $seen $code]
}

# One point of the search on the filter
# Each code starts from the node voltages of the nearest code kept so far.
proc ladder::search_point {code} {
    variable search_rows
    variable search_hints
    if {![dict size $search_hints]} {
        set hint [ladder::first_hint $code]
    } else {
        set from [ladder::nearest_found $search_hints $code]
        set hint [ladder::hint $search_hints $from $code]
    }
    set keep [ladder::keeps_hint $search_hints $code]
    lassign [ladder::sweep_point $code $hint $keep] f3db atten raw
    dict set search_rows $code [list $f3db $atten]
    if {$keep} {
        dict set search_hints $code $raw
    }
    ladder::say [format "code %2d: cutoff %.3f MHz, %.1f dB at 60 MHz" $code [expr {$f3db / 1e6}] $atten]
    return [expr {$f3db / 1e6}]
}

# The found code nearest another
proc ladder::nearest_found {hints code} {
    set best ""
    foreach found [dict keys $hints] {
        if {$best eq "" || abs($found - $code) < abs($best - $code)} {
            set best $found
        }
    }
    if {$best eq ""} {
        error "no code has been found yet"
    }
    return $best
}

# Trimmed code by search, or by the whole sweep where the search cannot be trusted
# Returns the code, a dict of cutoff and attenuation by code, and a dict of node voltage files by the codes kept.
proc ladder::search_code {} {
    variable target_mhz
    variable codes
    variable search_rows [dict create]
    variable search_hints [dict create]
    ladder::say "trim search over $codes codes"
    lassign [ladder::secant_search ladder::search_point $target_mhz 1.5 $codes] code seen trusted
    if {!$trusted} {
        ladder::say "search points [lsort -integer -stride 2 -index 0 $seen] are not rising or miss the target by more than 1.5 %, so every code is swept"
        lassign [ladder::trimmed_code] code table hints
        set rows [dict create]
        for {set index 0} {$index < $codes} {incr index} {
            dict set rows $index [lindex $table $index]
        }
        return [list $code $rows $hints]
    }
    ladder::say [format "trimmed code %d by search, cutoff %.3f MHz" $code [dict get $seen $code]]
    return [list $code $search_rows $search_hints]
}
