#!/usr/bin/env tclsh
# Filter benches

source [file join [file dirname [info script]] ladder.tcl]
source [file join [file dirname [info script]] plot_data.tcl]

# Print one figure
proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Trim figures at the trimmed code
proc bench_trim {} {
    lassign [ladder::trimmed_code] code table hints
    set cutoffs {}
    foreach row $table {
        lappend cutoffs [expr {[lindex $row 0] / 1e6}]
    }
    if {![ladder::monotonic $cutoffs]} {
        ladder::say "cutoff is not monotonic in code: $cutoffs"
    }
    file copy -force [file join [ladder::run_dir] response$code.data] [file join [ladder::run_dir] response.data]
    plot::write_table [file join [ladder::run_dir] cutoff.data] [plot::cutoff_rows $table] "code, cutoff (MHz), attenuation at 60 MHz (dB)"
    figure code $code
    figure f3db_mhz [lindex $cutoffs $code]
    figure atten60_db [lindex $table $code 1]
    figure peaking_db [ladder::peaking_db [file join [ladder::run_dir] response.data] [expr {[lindex $cutoffs $code] * 1e6}]]
    figure span_pct [ladder::span_pct $cutoffs]
    figure step_max_pct [ladder::step_max_pct $cutoffs]
    figure f3db_code0_mhz [lindex $cutoffs 0]
    figure f3db_code31_mhz [lindex $cutoffs end]
}

# HD3 and band-edge IM3 of the differential output
# Both transients take the same trimmed code, so one search serves them and they run side by side.
proc bench_hd3 {} {
    lassign [ladder::search_code] code table hints
    ladder::say "HD3 and two-tone transients at code $code"
    set hint [ladder::hint $hints $code]
    set decks [list [ladder::write_deck hd3 [ladder::compose hd3 $code "" {} $hint]] [im3_deck $code $hint]]
    ladder::run_spice_all $decks
    figure code $code
    hd3_figures [file join [ladder::run_dir] hd3.data]
    im3_figures [file join [ladder::run_dir] im3.data]
}

# HD3 figures from the written output and input
proc hd3_figures {data} {
    lassign [ladder::read_wrdata $data 2] times output input
    set gain [expr {[lindex [ladder::fourier $times $output 2e6 1 1e-6 2] 0] / [lindex [ladder::fourier $times $input 2e6 1 1e-6 2] 0]}]
    figure hd3_dbc [ladder::hd3_dbc $times $output 2e6 1e-6 2]
    figure gain_2mhz_db [expr {20 * log10($gain)}]
}

# Two-tone deck, its tones scaled where tone_vpp is given
proc im3_deck {code hint {tone_vpp ""}} {
    set text [ladder::compose im3 $code "" {} $hint]
    if {$tone_vpp ne ""} {
        set line ".param tone1_vpp=0.2 tone1_hz=17e6 tone2_vpp=0.2 tone2_hz=18e6"
        if {[string first $line $text] < 0} {
            error "the im3 deck has no tone line to scale"
        }
        set text [string map [list $line ".param tone1_vpp=$tone_vpp tone1_hz=17e6 tone2_vpp=$tone_vpp tone2_hz=18e6"] $text]
    }
    return [ladder::write_deck im3 $text]
}

# IM3 figures from the written output and input
# The tones are whole multiples of their 1 MHz spacing, so one period of the spacing holds whole
# periods of both tones and of both products.
proc im3_figures {data} {
    lassign [ladder::read_wrdata $data 2] times output input
    lassign [ladder::im3_dbc $times $output 17e6 18e6 1e-6 1] worst lower upper
    set gain [expr {[lindex [ladder::fourier $times $output 1e6 17 1e-6 1] 0] / [lindex [ladder::fourier $times $input 1e6 17 1e-6 1] 0]}]
    figure im3_lower_dbc $lower
    figure im3_upper_dbc $upper
    figure im3_dbc $worst
    figure gain_17mhz_db [expr {20 * log10($gain)}]
}

# Band-edge IM3 alone
proc bench_im3 {{tone_vpp ""}} {
    lassign [ladder::search_code] code table hints
    ladder::say "two-tone transient at code $code"
    ladder::run_spice [im3_deck $code [ladder::hint $hints $code] $tone_vpp]
    figure code $code
    im3_figures [file join [ladder::run_dir] im3.data]
}

# Floor of the two-tone figure
# Tones ten times smaller should lower the products by 40 dB; what is left is the numerical floor.
proc bench_im3_floor {} {
    bench_im3 0.02
}

# Supply rejection at the trimmed code
proc bench_psrr {} {
    lassign [ladder::search_code] code table hints
    ladder::say "PSRR at code $code"
    set deck [ladder::write_deck psrr [ladder::compose psrr $code "" {} [ladder::hint $hints $code]]]
    set values [ladder::values [ladder::run_spice $deck]]
    figure code $code
    figure psrr_db [ladder::need $values psrr_db]
}

# Output noise at the trimmed code
proc bench_noise {} {
    lassign [ladder::search_code] code table hints
    ladder::say "noise at code $code"
    set text [ladder::compose noise $code "" {} [ladder::hint $hints $code]]

    # Keep the output density for plots
    if {[string first "setplot noise2" $text] < 0} {
        error "the noise deck has no 'setplot noise2' line to write its density before"
    }
    set density [file join [ladder::run_dir] noise_density.data]
    set text [string map [list "setplot noise2" "setplot noise1\nwrdata $density onoise_spectrum\nsetplot noise2"] $text]
    set deck [ladder::write_deck noise $text]
    set values [ladder::values [ladder::run_spice $deck]]

    # Refuse a figure from silent resistors
    set ratio [ladder::thermal_ratio [ladder::need $values rppd_noise_density] [ladder::need $values rppd_ohm] $::env(SIGNOFF_TEMP)]
    if {$ratio < 0.8 || $ratio > 1.25} {
        error "a lone rppd gives [format %.3g $ratio] of its thermal noise, so the noise figure cannot be trusted"
    }
    figure code $code
    figure rppd_noise_ratio $ratio
    figure vout_uvrms [ladder::need $values vout_uvrms]
}

# Power at the trimmed code and the two codes above it
# A tuned code can land one or two codes above the tester's, and the current grows with the code,
# so the three runs side by side give the figure at each.
proc bench_power {} {
    lassign [ladder::search_code] code table hints
    set codes [list $code]
    foreach offset {1 2} {
        lappend codes [expr {min($code + $offset, $ladder::codes - 1)}]
    }
    ladder::say "power at codes [join $codes {, }]"
    set decks {}
    foreach setting $codes label {trimmed plus1 plus2} {
        lappend decks [ladder::write_deck power_$label [ladder::compose power $setting "" {} [ladder::hint $hints $code $setting]]]
    }
    set powers {}
    foreach log [ladder::run_spice_all $decks] {
        lappend powers [ladder::need [ladder::values $log] power_mw]
    }
    figure code $code
    figure power_mw [lindex $powers 0]
    figure power_plus1_mw [lindex $powers 1]
    figure power_plus2_mw [lindex $powers 2]
}

# Settling from the supply ramp
proc bench_startup {} {
    lassign [ladder::search_code] code table hints
    ladder::say "start-up at code $code"
    set worst [startup_settling $code $hints]
    figure code $code
    figure settle_us [expr {$worst * 1e6}]
}

# Start-up against a steady run of the same deck
# Both decks run side by side. The steady one starts from the code's operating point with the
# supplies already up, and its core current over its last 0.5 us is the value the start must reach.
# changes maps lines of both decks, idle supplies inlined, to the case's own. Returns the latest
# settling time.
proc startup_settling {code hints {changes {}} {name startup}} {
    set decks {}
    foreach {deck hint} [list startup "" startup_steady [ladder::hint $hints $code]] {
        set text [ladder::compose $deck $code "" {} $hint]
        set idle [file join $ladder::root benches idle.inc]
        set text [string map [list ".include $idle" [ladder::slurp $idle]] $text]
        foreach {from to} $changes {
            if {[string first $from $text] < 0} {
                error "the $deck deck has no line '$from'"
            }
        }
        set text [string map [concat $changes [list @core@ $ladder::core_current]] $text]
        lappend decks [ladder::write_deck [string map [list startup $name] $deck] $text]
    }
    ladder::run_spice_all $decks
    return [tcl::mathfunc::max {*}[dict values [settled_against_steady startup.data]]]
}

# Settling times of a start-up's data against the steady run's, both in the run folder
proc settled_against_steady {data} {
    set dir [ladder::run_dir]
    lassign [ladder::read_wrdata [file join $dir startup_steady.data] 7] times core
    if {[ladder::tail_span $times $core 0.5e-6] > 0.001 * abs([lindex $core end])} {
        error "the steady run's core current moves by more than 0.1 % over its last 0.5 us"
    }
    set steady [ladder::window_mean $times $core [expr {[lindex $times end] - 0.5e-6}] 0.5e-6]
    set columns [ladder::read_wrdata [file join $dir $data] 7]
    lassign $columns times core reference
    set settled [ladder::startup_settle $times $core $reference [lrange $columns 3 end] $steady]
    ladder::say [format "steady core current %.2f uA" [expr {$steady * 1e6}]]
    dict for {signal time} $settled {
        ladder::say [format "%s settled at %.3f us" $signal [expr {$time * 1e6}]]
    }
    return $settled
}

# Power-down current and wake-up
# pd rises on steady supplies, the supply current is the mean over 0.5 us from 2 us later, and pd
# falls at the end of that window. The wake-up is judged as a start-up, against a steady run.
proc bench_power_down {} {
    set rise 0.1e-6
    set measure [expr {$rise + 2e-6}]
    set fall [expr {$measure + 0.5e-6}]
    set stop [expr {$fall + 3e-6}]
    lassign [ladder::search_code] code table hints
    ladder::say [format "power-down from %.1f us to %.1f us at code %d" [expr {$rise * 1e6}] [expr {$fall * 1e6}] $code]

    # Run the power-down and the steady reference side by side
    set level $::env(SIGNOFF_VDDL)
    set pd [list 0 0 $rise 0 [expr {$rise + 1e-9}] $level $fall $level [expr {$fall + 1e-9}] 0]
    set hint [ladder::hint $hints $code]
    set marks [list @stop@ $stop @core@ $ladder::core_current]
    set down [with_power_down [string map $marks [ladder::compose power_down $code "" {} $hint]] $pd]
    set steady [string map $marks [ladder::compose startup_steady $code "" {} $hint]]
    set logs [ladder::run_spice_all [list [ladder::write_deck power_down $down] [ladder::write_deck startup_steady $steady]]]
    foreach log $logs {
        foreach line [ladder::op_fallbacks $log] {
            ladder::say "operating point not found directly from the hint: $line"
        }
    }

    # Take the supply currents
    set columns [ladder::read_wrdata [file join [ladder::run_dir] power_down_supply.data] 2]
    lassign $columns times analog logic
    set analog [ladder::window_mean $times $analog $measure 0.5e-6]
    set logic [ladder::window_mean $times $logic $measure 0.5e-6]
    ladder::say [format "vdda %.4f uA, vddl %.4f uA" [expr {$analog * 1e6}] [expr {$logic * 1e6}]]

    # Judge the wake-up against the steady run
    set settled [settled_against_steady power_down.data]
    set wake [expr {[tcl::mathfunc::max {*}[dict values $settled]] - $fall}]
    figure code $code
    figure vdda_ua [expr {$analog * 1e6}]
    figure vddl_ua [expr {$logic * 1e6}]
    figure current_ua [expr {($analog + $logic) * 1e6}]
    figure wake_us [expr {$wake * 1e6}]
}

# Start-up with vddl 5 us behind vdda
# While vddl is absent every level shifter must rest off: no select enable, trim bit or power-down
# driven up, no inverted output pulled down from vdda, and the bus left open. The enables are
# judged from the start of the vdda ramp. The inverted outputs are judged once vdda is up, because
# below a PMOS threshold of vdda nothing can hold them at vdda. Once vddl has come, the trim outputs
# must hold the code, every select must be off, and the filter must settle against the same steady
# run as the ordinary start-up.
proc bench_vddl_late {} {
    set ramp 1e-6
    set arrival 6e-6
    set stop 9e-6
    lassign [ladder::search_code] code table hints
    ladder::say [format "start-up at code %d with vddl from %.1f us" $code [expr {$arrival * 1e6}]]

    # Run the late start and the steady reference side by side
    set marks [list @arrival@ $arrival @arrived@ [expr {$arrival + $ramp}] @stop@ $stop @core@ $ladder::core_current]
    set late [string map $marks [ladder::compose vddl_late $code]]
    set steady [string map $marks [ladder::compose startup_steady $code "" {} [ladder::hint $hints $code]]]
    ladder::run_spice_all [list [ladder::write_deck vddl_late $late] [ladder::write_deck vddl_late_steady $steady]]
    late_figures $code $ramp $arrival
}

# Figures of the late start from the data in the run folder
proc late_figures {code ramp arrival} {
    set settled [settled_against_steady vddl_late.data]
    set settle [expr {max(0.0, [tcl::mathfunc::max {*}[dict values $settled]] - $arrival)}]

    # Read every shifter output and both bus wires
    set names {vdda atb_p atb_n en0 en1 en2 en3 en4 en5 enb0 enb1 enb2 enb3 enb4 enb5}
    lappend names trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 pd_hv pd_hv_b
    set columns [ladder::read_wrdata [file join [ladder::run_dir] vddl_late_gates.data] [llength $names]]
    set times [lindex $columns 0]
    foreach name $names column [lrange $columns 1 end] {
        set wave($name) $column
    }

    # Turn inverted outputs into their drop from vdda, and the bus into magnitudes
    set enables {}
    set enables_b {}
    set trims {}
    set trims_b {}
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set enables en$bit $wave(en$bit)
        dict set enables_b enb$bit [lmap supply $wave(vdda) level $wave(enb$bit) {expr {$supply - $level}}]
    }
    dict set enables pd_hv $wave(pd_hv)
    dict set enables_b pd_hv_b [lmap supply $wave(vdda) level $wave(pd_hv_b) {expr {$supply - $level}}]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set trims trim$bit $wave(trim$bit)
        dict set trims_b trimb$bit [lmap supply $wave(vdda) level $wave(trimb$bit) {expr {$supply - $level}}]
    }
    set bus [dict create]
    foreach wire {atb_p atb_n} {
        dict set bus $wire [lmap level $wave($wire) {expr {abs($level)}}]
    }

    # Take the worst of each group while vdda ramps and once it is up
    set figures [dict create]
    foreach {label group start} [list \
        ramp_en_max_v $enables 0 ramp_trim_max_v $trims 0 \
        en_max_v $enables $ramp enb_drop_max_v $enables_b $ramp \
        trim_max_v $trims $ramp trimb_drop_max_v $trims_b $ramp] {
        lassign [ladder::peak_within $times $group $start $arrival] where value
        ladder::say [format "%s %.3f V at %s" $label $value $where]
        dict set figures $label $value
    }
    lassign [ladder::peak_within $times $bus 0 $arrival] where bus_max
    ladder::say [format "bus %.3f mV at %s" [expr {$bus_max * 1e3}] $where]

    # Check the code and the selects once vddl is up
    set supply [lindex $wave(vdda) end]
    set held [ladder::code_from_levels [lmap bit {0 1 2 3 4} {lindex $wave(trim$bit) end}] $supply]
    if {$held != $code} {
        error "the trim outputs hold code $held after vddl came, not $code"
    }
    set selected [ladder::code_from_levels [lmap bit {0 1 2 3 4 5} {lindex $wave(en$bit) end}] $supply]
    if {$selected != 0} {
        error "selects [format %06b $selected] are on after vddl came, with the register at reset"
    }

    figure code $code
    dict for {label value} $figures {
        figure $label $value
    }
    figure drive_max_v [tcl::mathfunc::max {*}[dict values [dict filter $figures key en_* enb_* trim_* trimb_*]]]
    figure bus_max_mv [expr {$bus_max * 1e3}]
    figure settle_us [expr {$settle * 1e6}]
}

# Start-up with the register never reset
# The register's shadow comes up selecting node 3, so its gates join node 3 to the 2 pF bus wires
# from the start. The cutoff at the trimmed code is then taken again with that load.
proc bench_reset_high {} {
    lassign [ladder::search_code] code rows hints
    set select "esel2 sel_drive2 0 vddl 0 1"
    ladder::say "start-up at code $code with node 3 on the bus"
    set worst [startup_settling $code $hints [list "vsel2 sel_drive2 0 0" $select] reset_high]

    # Cutoff with node 3 on the bus
    set idle [ladder::slurp [file join $ladder::root benches idle.inc]]
    set idle [string map [list "vsel2 sel_drive2 0 0" $select] $idle]
    set dir [ladder::run_dir]
    set text [ladder::compose sweep $code "" {} [ladder::hint $hints $code]]
    set text [string map [list ".include [file join $ladder::root benches idle.inc]" $idle @operating_point@ "" @response_out@ [file join $dir selected.data]] $text]
    if {[string first $select $text] < 0} {
        error "the sweep deck has no select source for node 3"
    }
    set values [ladder::values [ladder::run_spice [ladder::write_deck selected $text]]]
    set loaded [expr {[ladder::need $values sweep_f3db] / 1e6}]
    set free [expr {[lindex [dict get $rows $code] 0] / 1e6}]
    figure code $code
    figure settle_us [expr {$worst * 1e6}]
    figure f3db_free_mhz $free
    figure f3db_node3_on_bus_mhz $loaded
    figure detune_pct [expr {100.0 * ($loaded - $free) / $free}]
}

# CMFB phase margin in every loop
# Each code runs in its own deck, which starts from the trimmed code's node voltages. The deck
# gives every node's common mode, a common-mode step on every node, and every loop's gain with
# that loop broken alone and the other four closed.
proc bench_cmfb {} {
    set nets $ladder::node_nets
    set start 0.3e-6
    set spacing 0.5e-6
    set current 5e-6
    set least 50e-6
    set stop [expr {$start + [llength $nets] * $spacing}]
    lassign [ladder::search_code] code table hints

    # Probe every loop and step every node
    set swaps [ladder::probe_swaps]
    set params {}
    for {set node 1} {$node <= 5} {incr node} {
        lappend params "tian_v_$node=0 tian_i_$node=0"
    }
    set steps [ladder::step_sources $nets $start $spacing $current]

    set margins {}
    set errors {}
    set faults {}
    set decks {}
    set settings [list $code 0 31]
    set labels {trimmed code0 code31}
    foreach setting $settings label $labels {
        set data [file join [ladder::run_dir] step_$label.data]
        set error_lines {}
        set step_lines {}
        set node 1
        foreach pair $nets {
            lassign $pair plus minus
            lappend error_lines "let cm_error_$node = 1000 * ((v($plus) + v($minus)) / 2 - v(vcm))"
            lappend error_lines "echo \"cm_error_mv_node${node}_$label = \$&cm_error_$node\""
            lappend step_lines "let cm$node = (v($plus) + v($minus)) / 2"
            incr node
        }
        lappend step_lines "wrdata $data cm1 cm2 cm3 cm4 cm5"
        set control {}
        for {set node 1} {$node <= 5} {incr node} {
            lappend control [ladder::tian_control $node xdut.xnode$node.vcmfb_drive xdut.xnode$node.vcmfb v.xdut.xnode$node.vtian node${node}_$label]
            if {$label eq "trimmed"} {
                lappend control "wrdata [file join [ladder::run_dir] loop_node$node.data] loop_mag loop_phase"
            }
        }
        set text [ladder::compose cmfb $setting ".param [join $params { }]" $swaps [ladder::hint $hints $code $setting]]
        set text [string map [list \
            "* step sources" $steps \
            "* common-mode errors" [join $error_lines \n] \
            "* step data" [join $step_lines \n] \
            "* tian control" [join $control \n] \
            @stop@ $stop] $text]
        lappend decks [ladder::write_deck cmfb_$label $text]
    }

    # The three codes run side by side
    ladder::say "common modes, steps and five CMFB loops at codes [join $settings {, }]"
    foreach setting $settings label $labels log [ladder::run_spice_all $decks] {
        set data [file join [ladder::run_dir] step_$label.data]
        set values [ladder::values $log]
        foreach line [ladder::op_fallbacks $log] {
            ladder::say "operating point at code $setting not found directly from the hint: $line"
        }

        # Read the common-mode errors
        for {set node 1} {$node <= 5} {incr node} {
            set name cm_error_mv_node${node}_$label
            dict set errors $name [ladder::need $values $name]
            figure $name [dict get $errors $name]
        }

        # Judge each node's own step
        set columns [ladder::read_wrdata $data 5]
        set times [lindex $columns 0]
        for {set node 1} {$node <= 5} {incr node} {
            set from [expr {$start + ($node - 1) * $spacing}]
            set response [ladder::step_response $times [lindex $columns $node] $from [expr {$from + $spacing}]]
            set name node${node}_$label
            figure step_mv_$name [expr {1e3 * [dict get $response step]}]
            figure step_overshoot_pct_$name [dict get $response overshoot_pct]
            figure step_decay_$name [dict get $response decay]
            figure step_ripple_pct_$name [dict get $response ripple_pct]
            set fault [ladder::step_fault $response 1 $least]
            if {$fault ne ""} {
                ladder::say "node $node at code $setting does not settle: $fault"
                lappend faults $name
            }
        }

        # Read every loop's margin at crossover
        for {set node 1} {$node <= 5} {incr node} {
            set name node${node}_$label
            set margin [ladder::phase_diff [ladder::need $values pm_$name] 0]
            dict set margins $name $margin
            figure pm_$name $margin
            figure dc_gain_$name [ladder::need $values dc_gain_$name]
            figure dc_phase_$name [ladder::need $values dc_phase_$name]
        }
    }

    lassign [ladder::worst_abs $errors] where error
    ladder::say "largest common-mode error at $where"
    figure cm_error_max_mv [expr {abs($error)}]
    if {[llength $faults]} {
        error "the common-mode step does not settle at [join $faults {, }], so no phase margin is given"
    }
    lassign [ladder::worst_min $margins] where worst
    ladder::say "worst loop $where"
    figure code $code
    figure pm_min_deg $worst
}

# Whole circuit with its register in the loop
# Each selection is shifted in, given time to settle, and then compared over whole periods of the
# 18 MHz tone, where the five nodes differ in amplitude and phase.
proc bench_system {} {
    set code [lindex [ladder::search_code] 0]
    set period 100e-9
    set step 0.93e-6
    set first 2.2e-6
    set release 1.5e-6
    set wake 1.6e-6
    set words {0x90 0xA0 0xB0 0xC0 0xD0 0xE0 0x00}
    set labels {node1 node2 node3 node4 node5 bias off}

    # Shift each word while the previous selection is measured
    # A selection takes effect when sle falls, 0.925 us after its word starts, and is measured
    # from 0.3 us to 0.8 us later, before the next word's sle. After node 3's window pd is high for
    # 0.8 us, and node 3 is measured again once the filter has had 1.6 us to wake.
    set starts {}
    set windows {}
    set start $first
    foreach word $words label $labels {
        lappend starts $start
        set window [expr {$start + 1.225e-6}]
        lappend windows $window
        set next [expr {$window + $step - 1.225e-6}]
        if {$label eq "node3"} {
            set pd_rise [expr {$window + 0.55e-6}]
            set pd_fall [expr {$pd_rise + 0.8e-6}]
            set awake [expr {$pd_fall + $wake}]
            set next [expr {$awake + $step - 1.225e-6}]
        }
        set start $next
    }
    set stop [expr {[lindex $windows end] + 0.5e-6}]
    set relay_on [expr {[lindex $starts 5] + 0.8e-6}]
    set relay_off [expr {[lindex $windows 5] + 0.51e-6}]
    set level $::env(SIGNOFF_VDDL)
    set waves [ladder::serial_pwl $words $starts $period $level]
    set stimulus [list \
        [ladder::pwl_line vsclk sclk_drive [dict get $waves sclk]] \
        [ladder::pwl_line vsdi sdi_drive [dict get $waves sdi]] \
        [ladder::pwl_line vsle sle_drive [dict get $waves sle]] \
        [ladder::pwl_line vrst rst_drive [list 0 0 $release 0 [expr {$release + 1e-9}] $level]] \
        [ladder::pwl_line vtester_control tester_control [list 0 0 $relay_on 0 [expr {$relay_on + 1e-9}] 1 $relay_off 1 [expr {$relay_off + 1e-9}] 0]]]
    set pd [list 0 0 $pd_rise 0 [expr {$pd_rise + 1e-9}] $level $pd_fall $level [expr {$pd_fall + 1e-9}] 0]
    set text [with_power_down [ladder::compose system $code] $pd]
    set text [string map [list "* register stimulus" [join $stimulus \n] @stop@ $stop @core@ $ladder::core_current] $text]
    ladder::say "system transient to [format %.1f [expr {$stop * 1e6}]] us at code $code"
    set deck [ladder::write_deck system $text]
    ladder::run_spice $deck
    system_figures $code [concat $labels node3_awake] [concat $windows $awake] $pd_rise $pd_fall
}

# Figures of the whole-circuit run from the data in the run folder
proc system_figures {code labels windows pd_rise pd_fall} {
    set columns [ladder::read_wrdata [file join [ladder::run_dir] system.data] 11]
    lassign $columns times output input bus node1 node2 node3 node4 bus_current core_current enable enable_b
    set node5 $output
    set node3_awake $node3
    set failures 0

    # Check the passband gain with the bus off
    set in_amp [lindex [ladder::fourier $times $input 2e6 1 2e-6 2] 0]
    set out_amp [lindex [ladder::fourier $times $output 2e6 1 2e-6 2] 0]
    set gain [expr {20 * log10($out_amp / $in_amp)}]
    figure passband_gain_db $gain
    if {abs($gain) > 1.0} {
        ladder::say "passband gain [format %.2f $gain] dB is outside 0 +/- 1 dB"
        incr failures
    }

    # Check every selection
    foreach label [concat off_reset $labels] window [concat 2e-6 $windows] {
        set reference [lindex [ladder::fourier $times $node3 18e6 1 $window 9] 0]
        lassign [ladder::fourier $times $bus 18e6 1 $window 9] bus_amp bus_phase
        if {$label eq "bias"} {
            set measured [ladder::window_mean $times $bus_current $window 0.5e-6]
            set expected [expr {$ladder::mirror_ratio * [ladder::window_mean $times $core_current $window 0.5e-6]}]
            set error [expr {100.0 * ($measured - $expected) / $expected}]
            figure bus_current_ua [expr {$measured * 1e6}]
            figure core_current_ua [expr {$expected * 1e6}]
            figure bus_current_error_pct $error
            if {abs($error) > 10} {
                ladder::say "bias copy on the bus is [format %.1f $error] % off the core current"
                incr failures
            }
            continue
        }
        if {$label in {off off_reset}} {
            set isolation [expr {20 * log10(max($bus_amp, 1e-12) / $reference)}]
            figure ${label}_isolation_db $isolation
            if {$isolation > -20} {
                ladder::say "bus is not isolated when off: [format %.1f $isolation] dB against node 3"
                incr failures
            }
            continue
        }
        lassign [ladder::fourier $times [set $label] 18e6 1 $window 9] node_amp node_phase
        set ratio [expr {20 * log10($bus_amp / $node_amp)}]
        set shift [ladder::phase_diff $bus_phase $node_phase]
        figure ${label}_bus_db $ratio
        figure ${label}_bus_deg $shift
        if {abs($ratio) > 1.0 || abs($shift) > 20} {
            ladder::say "bus does not follow $label: [format %.2f $ratio] dB, [format %.1f $shift] degrees"
            incr failures
        }
    }

    # Check the bus off in power-down with node 3 selected
    # Node 3 itself is still in power-down, so the bus is held against node 3 before pd rose, and
    # node 3's gates must be driven off over the whole time.
    set selected [lindex $windows [lsearch $labels node3]]
    set reference [lindex [ladder::fourier $times $node3 18e6 1 $selected 9] 0]
    set bus_amp [lindex [ladder::fourier $times $bus 18e6 1 [expr {$pd_rise + 0.25e-6}] 9] 0]
    set isolation [expr {20 * log10(max($bus_amp, 1e-12) / $reference)}]
    set supply $::env(SIGNOFF_VDD)
    set drives [dict create en2 $enable enb2 [lmap level $enable_b {expr {$supply - $level}}]]
    lassign [ladder::peak_within $times $drives [expr {$pd_rise + 20e-9}] $pd_fall] where drive
    figure power_down_isolation_db $isolation
    figure power_down_gate_drive_v $drive
    if {$isolation > -20 || $drive > 0.3} {
        ladder::say [format "bus is not off in power-down: %.1f dB against node 3, %.3f V of gate drive at %s" $isolation $drive $where]
        incr failures
    }
    figure code $code
    figure failures $failures
}

# Inline the fixture with pd driven by the given points
proc with_power_down {text points} {
    set fixture [file join $ladder::root benches fixture.inc]
    set text [string map [list ".include $fixture" [ladder::slurp $fixture]] $text]
    if {[string first "vpd pd_drive 0 0\n" $text] < 0} {
        error "the deck has no line 'vpd pd_drive 0 0'"
    }
    return [string map [list "vpd pd_drive 0 0\n" "[ladder::pwl_line vpd pd_drive $points]\n"] $text]
}

# Model cutoff against the transistors
# The model takes its Gm, go and node capacitances from block simulations at the trimmed code.
proc bench_model {} {
    lassign [ladder::search_code] code rows hints
    set transistors [expr {[lindex [dict get $rows $code] 0] / 1e6}]
    ladder::say "block measurements at code $code"
    set params [ladder::model_blocks $code [ladder::hint $hints $code]]
    ladder::say [format "unit OTA Gm %.2f uS, go %.3f uS, delay %.1f ps" [expr {[dict get $params gm] * 1e6}] [expr {[dict get $params go] * 1e6}] [expr {[dict get $params gm_delay] * 1e12}]]
    ladder::say "model tones"
    set model [expr {[ladder::model_cutoff $params] / 1e6}]
    ladder::say [format "model cutoff %.3f MHz, transistors %.3f MHz" $model $transistors]
    ladder::say "group delay at code $code"
    lassign [ladder::group_delay $code [ladder::hint $hints $code] [expr {$transistors * 1e6}]] delay delay_max
    figure code $code
    figure gm_us [expr {[dict get $params gm] * 1e6}]
    figure go_us [expr {[dict get $params go] * 1e6}]
    figure gm_delay_ps [expr {[dict get $params gm_delay] * 1e12}]
    figure c_input_ff [expr {[dict get $params c_input] * 1e15}]
    for {set node 1} {$node <= 5} {incr node} {
        figure c${node}_pf [expr {[dict get $params c$node] * 1e12}]
    }
    for {set node 1} {$node <= 5} {incr node} {
        figure g${node}_us [expr {[dict get $params g$node] * 1e6}]
    }
    for {set node 1} {$node <= 5} {incr node} {
        figure lead${node}_ps [expr {[dict get $params lead$node] * 1e12}]
    }
    figure f3db_model_mhz $model
    figure f3db_transistor_mhz $transistors
    figure f3db_error_pct [ladder::model_error_pct $model $transistors]
    figure group_delay_ns [expr {$delay * 1e9}]
    figure group_delay_max_ns [expr {$delay_max * 1e9}]
}

# Drawn node 1 alone, next node as its load
# Newton and gmin stepping take minutes on the extracted cell from a cold guess, so the final state of
# a supply ramp starts Newton, as a hint only.
proc bench_node1 {} {
    set dir [ladder::run_dir]
    set raw [file join $dir start.ic]
    ladder::say "supply ramp of node 1 for its hint"
    ladder::run_spice [ladder::write_deck node1_start [string map [list @hint_out@ $raw] [ladder::compose integrator1_start 16]]]
    set hint [ladder::nodeset_file $raw [file join $dir start.nodeset]]
    ladder::say "response of node 1 at code 16"
    set log [ladder::run_spice [ladder::write_deck node1 [ladder::compose integrator1 16 "" {} $hint]]]
    foreach line [ladder::op_fallbacks $log] {
        ladder::say "operating point not found directly from the hint: $line"
    }
    set values [ladder::values $log]
    figure gain_db [ladder::need $values gain_db]
    figure pole_mhz [ladder::need $values pole_mhz]
}

# Run the bench named on the command line
set bench [lindex $argv 0]
if {[info commands bench_$bench] eq ""} {
    puts stderr "usage: bench.tcl trim|hd3|im3|im3_floor|psrr|noise|power|startup|vddl_late|cmfb|system|model|reset_high|node1"
    exit 2
}
if {[catch {bench_$bench} message]} {
    puts stderr "bench $bench failed: $message"
    exit 1
}
