# CMFB loop probes

# Break one CMFB loop for a loop-gain probe
# The node's CMFB output is renamed vcmfb_drive, and a series voltage source and a shunt current source
# at the load gates join it to them again, with AC magnitudes set by tian_v_<tag> and tian_i_<tag>.
proc ladder::tian_probe {text subckt tag} {
    set out {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            if {!$done} {
                error "no CMFB instance in subcircuit $subckt"
            }
            lappend out "vtian vcmfb vcmfb_drive dc 0 ac {tian_v_$tag}"
            lappend out "itian 0 vcmfb dc 0 ac {tian_i_$tag}"
            set inside 0
        } elseif {$inside && [regexp -nocase {^xcmfb} [lindex $words 0]]} {
            if {[lindex $words 4] ne "vcmfb" || [lindex $words end] ne "cmfb"} {
                error "CMFB instance of $subckt does not read 'xcmfb senp senn vcm vcmfb ... cmfb'"
            }
            set line [join [lreplace $words 4 4 vcmfb_drive] " "]
            set done 1
        }
        lappend out $line
    }
    if {!$done} {
        error "no subcircuit $subckt with a CMFB instance"
    }
    return [join $out \n]
}

# Control lines for one loop-gain measurement
# Middlebrook's double injection: with the series source on, Tv = -v(drive)/v(load); with the
# current source on at the load side, Ti = -i/(i + 1) from the current i that the probe carries
# from the drive side. The loop gain is (Tv Ti - 1)/(Tv + Ti + 2), which holds for a loop with
# reverse transmission through the break as well.
proc ladder::tian_control {tag drive load source name} {
    # Twenty points a decade read every margin within 0.04 degrees of forty, in half the time.
    set analysis "ac dec 20 1e4 1e10"
    return [join [list \
        "alterparam tian_v_$tag = 1" \
        "alterparam tian_i_$tag = 0" \
        "reset" \
        $analysis \
        "let tian_tv = -v($drive)/v($load)" \
        "set tian_first = \"\$curplot\"" \
        "alterparam tian_v_$tag = 0" \
        "alterparam tian_i_$tag = 1" \
        "reset" \
        $analysis \
        "let tian_returned = -i($source)" \
        "let tian_ti = -tian_returned/(tian_returned + 1)" \
        "let tv = {\$tian_first}.tian_tv" \
        "let loop = (tv*tian_ti - 1)/(tv + tian_ti + 2)" \
        "let loop_mag = abs(loop)" \
        "let loop_phase = 180/pi*cph(loop)" \
        "let loop_dc = loop_mag\[0\]" \
        "let phase_dc = loop_phase\[0\]" \
        "meas ac tian_fc when loop_mag=1 fall=1" \
        "meas ac tian_phase find loop_phase at=tian_fc" \
        "let tian_pm = 180 + tian_phase" \
        "echo \"pm_$name = \$&tian_pm\"" \
        "echo \"dc_gain_$name = \$&loop_dc\"" \
        "echo \"dc_phase_$name = \$&phase_dc\"" \
        "alterparam tian_i_$tag = 0"] \n]
}

# Probed copies of the five ladder levels
# Returns a dict from each level's file name to a copy with a loop-gain probe in its CMFB loop. Every
# reading of integrator text for the probe happens here.
proc ladder::probe_swaps {} {
    variable root
    set swaps [dict create]
    set held [ladder::netlist_levels]
    set extracted [ladder::flat_levels]
    set netlist [ladder::slurp $::env(SIGNOFF_NETLIST)]
    for {set node 1} {$node <= 5} {incr node} {
        set path [file join $root spice integrator$node.spice]
        if {"integrator$node" in $extracted} {
            set otas [ladder::level_otas [ladder::slurp $path]]
            set netlist [ladder::tian_probe_flat $netlist integrator$node $node $otas]
            continue
        }

        # Probe a schematic level where the netlist holds it
        if {"integrator$node" in $held} {
            set netlist [ladder::tian_probe $netlist integrator$node $node]
            continue
        }
        set probed [ladder::tian_probe [ladder::slurp $path] integrator$node $node]
        dict set swaps integrator$node.spice [ladder::write_deck integrator${node}_probed $probed]
    }
    if {[llength $held]} {
        dict set swaps SIGNOFF_NETLIST [ladder::write_deck cells_probed $netlist]
    }
    return $swaps
}

# Nets of a flat level joined to load gates through resistors alone
# A load is a PMOS from vdda; its gate net and every net that resistors join to it, short of vcmfb,
# are returned.
proc ladder::slow_gate_nets {text subckt} {
    set edges {}
    set gates {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^(rppd|rhigh|rsil)$} [lindex $words 4]]} {
            lappend edges [lindex $words 1] [lindex $words 2]
        } elseif {$inside && [string match -nocase {*pmos*} [lindex $words 5]]
                && "vdda" in [list [lindex $words 1] [lindex $words 3]] && [lindex $words 2] ne "vcmfb"} {
            lappend gates [lindex $words 2]
        }
    }

    # Spread from the gates along resistors
    set reached $gates
    set grown 1
    while {$grown} {
        set grown 0
        foreach {one two} $edges {
            foreach {near far} [list $one $two $two $one] {
                if {$near in $reached && $far ni $reached && $far ne "vcmfb"} {
                    lappend reached $far
                    set grown 1
                }
            }
        }
    }
    return $reached
}

# OTA instances of a hand-written level
proc ladder::level_otas {text} {
    regsub -all {\n\+} $text { } text
    set otas {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s.*\sota\s*$} $line -> ota]} {
            lappend otas $ota
        }
    }
    return $otas
}

# Break one CMFB loop in an extracted level
# The flat netlist has no CMFB instance, so the OTA loads are found by their drains: a MOS gated by
# vcmfb whose drain lies inside one of the OTAs, or a PMOS from vdda whose drain the extraction left
# unnamed, keeps vcmfb, and every other terminal on vcmfb
# (the CMFB's own output and diode, and the wiring capacitance) moves to vcmfb_drive.
proc ladder::tian_probe_flat {text subckt tag otas} {
    set out {}
    set inside 0
    set loads 0
    set found 0
    set slow [ladder::slow_gate_nets $text $subckt]
    set unnamed [ladder::unnamed_loads $text $subckt]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set found 1
            if {"vcmfb" in [lrange $words 2 end]} {
                error "vcmfb is a port of $subckt, so its loop cannot be broken inside it"
            }
        } elseif {$inside && $first eq ".ends"} {
            if {!$loads} {
                error "no OTA load gated by vcmfb in $subckt"
            }
            lappend out "vtian vcmfb vcmfb_drive dc 0 ac {tian_v_$tag}"
            lappend out "itian 0 vcmfb dc 0 ac {tian_i_$tag}"
            set inside 0
        } elseif {$inside && "vcmfb" in $words} {
            set load 0
            if {[string match -nocase {*mos*} [join $words]] && [lindex $words 2] eq "vcmfb"} {
                foreach ota $otas {
                    if {[string first ${ota}_ [lindex $words 1]] == 0} {
                        set load 1
                    }
                }
                if {[lindex $words 1] in $unnamed || [lindex $words 3] in $unnamed} {
                    set load 1
                }
            }
            # A resistor that feeds load gates through a low-pass stays with the loads
            set far [lindex [lsearch -all -inline -not -exact [lrange $words 1 2] vcmfb] 0]
            if {!$load && [regexp -nocase {^(rppd|rhigh|rsil)$} [lindex $words 4]] && $far in $slow} {
                lappend out $line
                continue
            }
            if {$load} {
                incr loads
            } else {
                set words [lmap word $words {expr {$word eq "vcmfb" ? "vcmfb_drive" : $word}}]
                set line [join $words " "]
            }
        }
        lappend out $line
    }
    if {!$found} {
        error "no subcircuit $subckt in the netlist"
    }
    return [join $out \n]
}
