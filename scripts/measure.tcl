# Waveform measurements

# Read a table written by wrdata
# Every row repeats the scale before each vector, so only the first scale is kept.
proc ladder::read_wrdata {path count} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns {}
    }
    set rows 0
    foreach line [split [ladder::slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != 2 * $count} {
            error "line [expr {$rows + 1}] of $path has [llength $words] columns, not [expr {2 * $count}]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "'$word' in $path is not a number"
            }
        }
        set row [list [lindex $words 0]]
        for {set index 0} {$index < $count} {incr index} {
            lappend row [lindex $words [expr {2 * $index + 1}]]
        }
        for {set index 0} {$index <= $count} {incr index} {
            lset columns $index [linsert [lindex $columns $index] end [lindex $row $index]]
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path holds $rows rows"
    }
    return $columns
}

# One Fourier coefficient over whole periods
# Returns magnitude and phase in degrees of the component at harmonic times the fundamental,
# integrated by trapezoids over the samples from start to start plus periods over the fundamental.
proc ladder::fourier {times samples fundamental harmonic start periods} {
    if {$fundamental <= 0 || $periods < 1} {
        error "a Fourier coefficient needs a positive frequency and at least one period"
    }
    set stop [expr {$start + $periods / double($fundamental)}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop * (1 - 1e-9)} {
        error [format "samples run from %g to %g s, not over %g to %g s" [lindex $times 0] [lindex $times end] $start $stop]
    }
    set omega [expr {2 * acos(-1) * $fundamental * $harmonic}]
    set real 0.0
    set imag 0.0
    foreach {t0 v0 t1 v1} [ladder::window_segments $times $samples $start $stop] {
        set width [expr {$t1 - $t0}]
        set real [expr {$real + 0.5 * $width * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set imag [expr {$imag - 0.5 * $width * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
    }
    set span [expr {$stop - $start}]
    set real [expr {2 * $real / $span}]
    set imag [expr {2 * $imag / $span}]
    return [list [expr {hypot($real, $imag)}] [expr {atan2($imag, $real) * 180 / acos(-1)}]]
}

# Interpolate between two samples
proc ladder::interpolate {first second time} {
    lassign $first t0 v0
    lassign $second t1 v1
    if {$t1 == $t0} {
        return [list $time $v1]
    }
    return [list $time [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]]
}

# Third harmonic against the fundamental
proc ladder::hd3_dbc {times samples fundamental start periods} {
    set first [lindex [ladder::fourier $times $samples $fundamental 1 $start $periods] 0]
    set third [lindex [ladder::fourier $times $samples $fundamental 3 $start $periods] 0]
    if {$first <= 0} {
        error "no fundamental in the output"
    }
    if {$third <= 0} {
        return -200.0
    }
    return [expr {20 * log10($third / $first)}]
}

# Time after which a signal stays within its tolerance of its last value
proc ladder::settle_time {times samples tolerance {relative 0}} {
    if {[llength $times] != [llength $samples] || [llength $times] < 2} {
        error "settling needs matched times and samples"
    }
    set final [lindex $samples end]
    set band [expr {$relative ? abs($final) * $tolerance : $tolerance}]
    set settled [lindex $times 0]
    foreach time $times value $samples {
        if {abs($value - $final) > $band} {
            set settled $time
        }
    }
    return $settled
}

# Time after which a signal stays within a band about a reference
# The reference is one value, or one value per sample. A signal still outside the band at its last
# sample has not settled, and that is an error naming it.
proc ladder::settle_about {times samples reference band what} {
    if {[llength $times] != [llength $samples] || [llength $times] < 2} {
        error "settling of $what needs matched times and samples"
    }
    if {[llength $reference] == 1} {
        set reference [lrepeat [llength $samples] $reference]
    } elseif {[llength $reference] != [llength $samples]} {
        error "settling of $what needs one reference value or one for each sample"
    }
    set settled [lindex $times 0]
    set outside 0
    foreach time $times value $samples target $reference {
        if {![string is double -strict $value] || ![string is double -strict $target]} {
            error "settling of $what read '$value' against '$target', not numbers"
        }
        set outside [expr {abs($value - $target) > $band}]
        if {$outside} {
            set settled $time
        }
    }
    if {$outside} {
        error [format "%s has not settled: %.4g off at the end, against %.4g allowed" $what \
            [expr {[lindex $samples end] - [lindex $reference end]}] $band]
    }
    return $settled
}

# Span of a signal over the last stretch of its samples
proc ladder::tail_span {times samples span} {
    if {[llength $times] != [llength $samples] || [llength $times] < 2} {
        error "a span needs matched times and samples"
    }
    set start [expr {[lindex $times end] - $span}]
    if {[lindex $times 0] > $start} {
        error "samples do not cover the last $span s"
    }
    set low Inf
    set high -Inf
    foreach time $times value $samples {
        if {$time >= $start} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [expr {$high - $low}]
}

# Settling times of a start-up against a steady run of the same deck
# core is the core current read as its drop across Rb, steady its value in the steady run, and
# reference v(vcm) at every sample. The core must come within 1 % of steady and every node common
# mode within 10 mV of v(vcm), and neither may move by more than 0.1 % over the last 0.5 us, so a
# start that parks quietly in a wrong state fails. Returns the settling time of each by name.
proc ladder::startup_settle {times core reference nodes steady} {
    if {![string is double -strict $steady] || $steady <= 0} {
        error "the steady core value '$steady' is not a positive number"
    }
    if {![llength $nodes]} {
        error "start-up needs the node common modes"
    }
    set still 0.5e-6
    set settled [dict create core [ladder::settle_about $times $core $steady [expr {0.01 * $steady}] "core current"]]
    if {[ladder::tail_span $times $core $still] > 0.001 * $steady} {
        error "core current still moves by more than 0.1 % over the last 0.5 us"
    }
    set index 0
    foreach node $nodes {
        incr index
        dict set settled node$index [ladder::settle_about $times $node $reference 0.010 "node $index common mode"]
        if {[ladder::tail_span $times $node $still] > 0.001 * abs([lindex $reference end])} {
            error "node $index common mode still moves by more than 0.1 % over the last 0.5 us"
        }
    }
    return $settled
}

# Smallest of a list of named figures
proc ladder::worst_min {figures} {
    if {![dict size $figures]} {
        error "no figures to pick the worst from"
    }
    set worst {}
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Phase difference folded into -180 to 180 degrees
proc ladder::phase_diff {first second} {
    set diff [expr {fmod($first - $second, 360.0)}]
    if {$diff > 180} {
        set diff [expr {$diff - 360}]
    } elseif {$diff <= -180} {
        set diff [expr {$diff + 360}]
    }
    return $diff
}

# Mean of a signal over a window
proc ladder::window_mean {times samples start span} {
    set stop [expr {$start + $span}]
    if {[lindex $times end] < $stop * (1 - 1e-9) || [lindex $times 0] > $start} {
        error "samples do not cover the window $start to $stop s"
    }
    set area 0.0
    foreach {t0 v0 t1 v1} [ladder::window_segments $times $samples $start $stop] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / $span}]
}

# Sample pairs inside a window
# Returns t0 v0 t1 v1 for every segment, with the first and last cut at the window's edges.
proc ladder::window_segments {times samples start stop} {
    set segments {}
    set previous {}
    foreach time $times value $samples {
        if {$time < $start} {
            set previous [list $time $value]
            continue
        }
        set point [list $time $value]
        if {[llength $previous] && [lindex $previous 0] < $start} {
            set previous [ladder::interpolate $previous $point $start]
        }
        if {$time > $stop} {
            set point [ladder::interpolate $previous $point $stop]
        }
        if {[llength $previous]} {
            lappend segments {*}$previous {*}$point
        }
        set previous $point
        if {$time >= $stop} {
            break
        }
    }
    return $segments
}

# Measured noise density over a resistor's thermal noise
proc ladder::thermal_ratio {density ohms celsius} {
    if {$ohms <= 0 || $celsius < -273.15} {
        error "a thermal noise needs a positive resistance and temperature"
    }
    return [expr {$density / sqrt(4 * 1.380649e-23 * ($celsius + 273.15) * $ohms)}]
}

# Common-mode step response of one node
# The step is the mean over the last fifth of the window less the last sample before it. Overshoot is
# the largest excursion past that final value in the step's direction, as percent of the step, and
# decay is the largest excursion back past it after that peak over the overshoot, which is
# exp(-pi zeta / sqrt(1 - zeta^2)) for a complex pair of damping ratio zeta. Decay is left at 0
# where the overshoot is below a tenth of the step, because a pair with a damping ratio below 0.4
# overshoots by more than a quarter. Ripple is the span of the last two fifths of the window, as
# percent of the step.
proc ladder::step_response {times samples start stop} {
    if {[llength $times] != [llength $samples]} {
        error "a step response needs matched times and samples"
    }
    if {[lindex $times 0] >= $start || [lindex $times end] < $stop * (1 - 1e-9)} {
        error [format "samples run from %g to %g s, not over the step at %g to %g s" [lindex $times 0] [lindex $times end] $start $stop]
    }
    set span [expr {$stop - $start}]
    set before {}
    set inside {}
    set tail {}
    foreach time $times value $samples {
        if {$time < $start} {
            set before $value
        } elseif {$time <= $stop} {
            lappend inside $value
            if {$time >= $stop - 0.4 * $span} {
                lappend tail $value
            }
        }
    }
    if {[llength $inside] < 20 || [llength $tail] < 8} {
        error "too few samples in the step window $start to $stop s"
    }
    set final [ladder::window_mean $times $samples [expr {$stop - 0.2 * $span}] [expr {0.2 * $span}]]
    set step [expr {$final - $before}]
    if {$step == 0} {
        return [dict create step 0.0 overshoot_pct Inf decay Inf ripple_pct Inf]
    }

    # Find the peak, then the largest swing back after it
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set peak 0.0
    set back 0.0
    foreach value $inside {
        set excursion [expr {$sign * ($value - $final)}]
        if {$excursion > $peak} {
            set peak $excursion
            set back 0.0
        } else {
            set back [expr {max($back, -$excursion)}]
        }
    }
    set decay [expr {$peak > 0.1 * abs($step) ? $back / $peak : 0.0}]
    set ripple [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    return [dict create step $step \
        overshoot_pct [expr {100.0 * $peak / abs($step)}] \
        decay $decay \
        ripple_pct [expr {100.0 * $ripple / abs($step)}]]
}

# Judge a step response
# Returns an empty string for a settled node, else the reason. A sustained or growing oscillation
# leaves more than 1 % ripple at the window's end, and a complex pair with a damping ratio below 0.4
# swings back by more than a quarter of its overshoot. A step against the injected current, or too
# small to read, fails as well. Overshoot alone is not judged, because the injected current sees the
# loop's zero as well as its poles.
proc ladder::step_fault {response direction least} {
    foreach name {step overshoot_pct decay ripple_pct} {
        if {![dict exists $response $name] || ![string is double -strict [dict get $response $name]]} {
            error "step response has no number for $name"
        }
    }
    set step [dict get $response step]
    if {$step * $direction <= 0} {
        return [format "the common mode moved %.3g mV against the injected current" [expr {$step * 1e3}]]
    }
    if {abs($step) < $least} {
        return [format "the step of %.3g mV is too small to judge" [expr {$step * 1e3}]]
    }
    if {[dict get $response ripple_pct] > 1} {
        return [format "%.1f %% ripple at the end of the window, so it has not settled" [dict get $response ripple_pct]]
    }
    if {[dict get $response decay] > 0.25} {
        return [format "it swings back by %.2f of its overshoot, so it is poorly damped" [dict get $response decay]]
    }
    return ""
}

# Largest magnitude of a set of named figures
proc ladder::worst_abs {figures} {
    if {![dict size $figures]} {
        error "no figures to pick the worst from"
    }
    set worst {}
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Passband peaking of a response written by the sweep
# The data hold frequency and gain in dB, the first row at 100 kHz. Returns the largest gain above
# the 100 kHz gain from there up to the cutoff (Hz), in dB, and 0 where the gain never rises above it.
proc ladder::peaking_db {path f3db} {
    if {![string is double -strict $f3db] || $f3db <= 1e5} {
        error "cutoff '$f3db' does not bound a passband above 100 kHz"
    }
    lassign [ladder::read_wrdata $path 1] frequencies gains
    set reference [lindex $gains 0]
    if {abs([lindex $frequencies 0] / 1e5 - 1) > 1e-3} {
        error "$path starts at [lindex $frequencies 0] Hz, not at the 100 kHz reference"
    }
    set peak 0.0
    set last 0.0
    set covered 0
    foreach frequency $frequencies gain $gains {
        if {$frequency <= $last} {
            error "frequencies in $path do not rise at $frequency Hz"
        }
        set last $frequency
        if {$frequency > $f3db} {
            set covered 1
            break
        }
        set peak [expr {max($peak, $gain - $reference)}]
    }
    if {!$covered} {
        error "$path ends at $last Hz, below the cutoff $f3db Hz"
    }
    return $peak
}

# Third-order intermodulation of two tones
# Each product is taken against the tone beside it (2 f1 - f2 against f1, 2 f2 - f1 against f2),
# over whole periods of the tones' spacing. Returns the worse in dBc, then the lower and upper.
proc ladder::im3_dbc {times samples low_hz high_hz start periods} {
    if {[llength $times] != [llength $samples] || [llength $times] < 2} {
        error "two-tone analysis needs matched times and samples"
    }
    foreach value [concat $times $samples] {
        if {![string is double -strict $value]} {
            error "'$value' in the two-tone samples is not a number"
        }
    }
    set spacing [expr {double($high_hz) - $low_hz}]
    if {$spacing <= 0} {
        error "the upper tone $high_hz Hz is not above the lower $low_hz Hz"
    }
    set low [expr {$low_hz / $spacing}]
    set high [expr {$high_hz / $spacing}]
    if {abs($low - round($low)) > 1e-6 || abs($high - round($high)) > 1e-6 || round($low) < 2} {
        error "the tones at $low_hz and $high_hz Hz are not whole multiples of their spacing"
    }
    set low [expr {int(round($low))}]
    set high [expr {int(round($high))}]
    set amplitudes {}
    foreach harmonic [list [expr {2 * $low - $high}] $low $high [expr {2 * $high - $low}]] {
        lappend amplitudes [lindex [ladder::fourier $times $samples $spacing $harmonic $start $periods] 0]
    }
    lassign $amplitudes lower_product lower_tone upper_tone upper_product
    if {$lower_tone <= 0 || $upper_tone <= 0} {
        error "a tone is missing from the output"
    }
    set lower [expr {20 * log10(max($lower_product, 1e-30) / $lower_tone)}]
    set upper [expr {20 * log10(max($upper_product, 1e-30) / $upper_tone)}]
    return [list [expr {max($lower, $upper)}] $lower $upper]
}

# Highest sample of a set of named signals within a window
# signals holds the samples of each signal by name, matched to times. Returns the name and the value.
proc ladder::peak_within {times signals start stop} {
    if {![dict size $signals]} {
        error "no signals to find a peak in"
    }
    if {$stop < $start} {
        error "the window from $start to $stop s is empty"
    }
    set worst {}
    dict for {name samples} $signals {
        if {[llength $samples] != [llength $times]} {
            error "$name has [llength $samples] samples against [llength $times] times"
        }
        foreach time $times value $samples {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                error "$name reads '$value' at '$time', not numbers"
            }
            if {$time > $stop} {
                break
            }
            if {$time >= $start && ($worst eq "" || $value > [lindex $worst 1])} {
                set worst [list $name $value]
            }
        }
    }
    if {$worst eq ""} {
        error "no samples from $start to $stop s"
    }
    return $worst
}

# Code held by the trim outputs, bit 0 first
# A bit is set above 80 % of the supply and clear below 20 %. A level between the two is an error,
# because a latch left there has not decided.
proc ladder::code_from_levels {levels supply} {
    if {![llength $levels]} {
        error "no trim levels to read a code from"
    }
    if {![string is double -strict $supply] || $supply <= 0} {
        error "supply '$supply' is not a positive number"
    }
    set code 0
    set bit 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "bit $bit reads '$level', not a number"
        }
        if {$level > 0.8 * $supply} {
            set code [expr {$code | (1 << $bit)}]
        } elseif {$level >= 0.2 * $supply} {
            error [format "bit %d rests at %.3f V, between the levels of a clear and a set bit" $bit $level]
        }
        incr bit
    }
    return $code
}
