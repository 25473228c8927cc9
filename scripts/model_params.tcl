# Model parameters and records

# Control lines for the model's block measurements
# Each source pair in model_blocks is driven alone with 1 V differential at the probe frequency,
# and the current it returns is kept as real and imaginary parts. Gm is the short-circuit
# current of the OTA with its outputs held, and the others are the admittances of the held
# outputs, the input pins and each node. Every value is echoed after the last analysis, because
# ngspice's notes on stderr can split a line of stdout written between analyses.
proc ladder::block_control {probe_hz} {
    set lines {}
    set echoes {}
    foreach {name parameter plus minus sign} {
        gm gm_ac vota_outp vota_outn 1
        go go_ac vota_outp vota_outn -1
        input in_ac vinp vinn -1
        node1 node1_ac vnode1p vnode1n -1
        node2 node2_ac vnode2p vnode2n -1
        node3 node3_ac vnode3p vnode3n -1
        node4 node4_ac vnode4p vnode4n -1
        node5 node5_ac vnode5p vnode5n -1
    } {
        lappend lines "alterparam $parameter = 1" "reset" "ac lin 1 $probe_hz $probe_hz"
        lappend lines "let admittance = $sign * (i($plus) - i($minus))"
        lappend lines "let part = real(admittance)" "set ${name}_re = \$&part"
        lappend lines "let part = imag(admittance)" "set ${name}_im = \$&part"
        lappend lines "alterparam $parameter = 0"
        lappend echoes "echo \"${name}_re = \$${name}_re\"" "echo \"${name}_im = \$${name}_im\""
    }
    return [join [concat $lines $echoes] \n]
}

# Model parameters from the block measurements
# Gm and go are real parts, and Gm's phase lag over the angular frequency is its delay. Each
# capacitance is an imaginary part over the angular frequency, less the share of Gm where a
# terminating OTA reads its own node (nodes 1 and 5), because the model adds that OTA's Gm with
# its delay. Returns SI values by name, with each node's conductance as g1 to g5.
proc ladder::block_params {values probe_hz} {
    if {![string is double -strict $probe_hz] || $probe_hz <= 0} {
        error "probe frequency '$probe_hz' is not a positive number"
    }
    set omega [expr {2 * acos(-1) * $probe_hz}]
    set gm [ladder::need $values gm_re]
    set gm_im [ladder::need $values gm_im]
    set params [dict create gm $gm go [ladder::need $values go_re]]
    if {$gm <= 0} {
        error "block measurement gives Gm = $gm, not a positive value"
    }
    dict set params gm_delay [expr {-atan2($gm_im, $gm) / $omega}]
    dict set params c_input [expr {[ladder::need $values input_im] / $omega}]
    foreach node {1 2 3 4 5} terminated {1 0 0 0 1} {
        set imag [expr {[ladder::need $values node${node}_im] - $terminated * $gm_im}]
        dict set params c$node [expr {$imag / $omega}]
        dict set params g$node [ladder::need $values node${node}_re]
    }
    foreach name {c_input c1 c2 c3 c4 c5} {
        if {[dict get $params $name] <= 0} {
            error "block measurement gives $name = [dict get $params $name], not a positive value"
        }
    }
    if {[dict get $params go] < 0} {
        error "block measurement gives a negative output conductance [dict get $params go]"
    }
    return $params
}

# Measure the model's parameters at a code
proc ladder::model_blocks {code {hint ""}} {
    set probe_hz 20e6
    if {$hint ne ""} {
        set hint [ladder::block_deck_hint $hint [file join [ladder::run_dir] model_blocks.nodeset]]
    }
    set text [ladder::compose model_blocks $code "" {} $hint]
    set text [string map [list "* measurements" [ladder::block_control $probe_hz]] $text]
    set values [ladder::values [ladder::run_spice [ladder::write_deck model_blocks $text]]]
    set params [ladder::node_leads [ladder::block_params $values $probe_hz] $probe_hz]
    dict set params vcm [ladder::need $values vcm_block]
    return $params
}

# Cutoff of the model from tones
# The model and its tone bench are compiled once into the run folder with the parameters set,
# and the bench bisects for the -3 dB point against 100 kHz. Returns the cutoff in Hz.
proc ladder::model_cutoff {params {step 1e-9}} {
    variable root
    set dir [ladder::run_dir]
    set image [file join $dir model_tones.vvp]
    set command [list iverilog -g2012 -o $image]
    foreach name {gm go gm_delay c1 c2 c3 c4 c5 lead1 lead2 lead3 lead4 lead5 c_input vcm} {
        set value [ladder::need $params $name " among the model parameters"]
        if {![string is double -strict $value]} {
            error "model parameter $name is '$value', not a number"
        }
        lappend command [format "-Pmodel_tones.%s=%.9g" $name $value]
    }
    lappend command [format "-Pmodel_tones.step=%.9g" $step]
    lappend command [file join $root model ladder_model.sv] [file join $root benches model_tones.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "the model does not compile: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set values [ladder::values $output]
    if {$status || [string match "*error:*" $output]} {
        error "the model's tone bench failed: [string trim $output]"
    }
    return [ladder::need $values model_f3db " from the model's tone bench"]
}

# Model cutoff error against the transistors, percent of the latter
proc ladder::model_error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value <= 0} {
            error "cutoff '$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Control lines for the group delay from inp, inn to outp, outn
proc ladder::delay_control {f3db} {
    return [join [list \
        "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))" \
        "let delay = group_delay(response)" \
        "meas ac delay_low find delay at=1e5" \
        "meas ac delay_max max delay from=1e5 to=$f3db" \
        "echo \"delay_low = \$&delay_low\"" \
        "echo \"delay_max = \$&delay_max\""] \n]
}

# In-band group delay of the filter at a code
# Returns the delay at 100 kHz and the largest delay from there to the cutoff, in seconds.
proc ladder::group_delay {code hint f3db} {
    if {![string is double -strict $f3db] || $f3db <= 1e5} {
        error "cutoff '$f3db' does not bound a passband above 100 kHz"
    }
    set text [string map [list "* delay measurement" [ladder::delay_control $f3db]] [ladder::compose model_delay $code "" {} $hint]]
    set values [ladder::values [ladder::run_spice [ladder::write_deck model_delay $text]]]
    set low [ladder::need $values delay_low]
    set high [ladder::need $values delay_max]
    if {$low <= 0 || $high < $low} {
        error "group delay of $low s at 100 kHz and $high s at most is not a delay"
    }
    return [list $low $high]
}

# Model records from the runs of one folder
# Each corner's runs lie in FOLDER/CORNER/spec/model/RUN, where a run swept in temperature is
# named RUN_temp_T and any other is at the corner's own temperature. Returns rows of corner,
# temperature and the model bench's figures, sorted by corner and temperature.
proc ladder::records_rows {folder corners temperatures} {
    set names {code f3db_transistor_mhz f3db_model_mhz f3db_error_pct group_delay_ns group_delay_max_ns}
    set rows {}
    foreach corner $corners {
        set logs [glob -nocomplain [file join $folder $corner spec model * command.log]]
        if {![llength $logs]} {
            error "no model runs for $corner under $folder"
        }
        set found {}
        foreach log $logs {
            set run [file tail [file dirname $log]]
            if {![regexp {_temp_(-?[0-9.]+)$} $run -> temp]} {
                if {![dict exists $temperatures $run]} {
                    error "run $run of $corner has no temperature"
                }
                set temp [dict get $temperatures $run]
            }
            set values [ladder::values [ladder::slurp $log]]
            set row [list $corner $temp]
            foreach name $names {
                lappend row [ladder::need $values $name " in $log"]
            }
            lappend found $row
        }
        lappend rows {*}[lsort -real -index 1 $found]
    }
    return $rows
}

# Write the model records as a table
# A note, where given, follows the first paragraph.
proc ladder::records_table {rows path command {note ""}} {
    set lines [list "# Model and trim records" ""]
    lappend lines "These records were made by \`$command\` with the drawn integrator1 extracted in node 1 and the schematics of the other levels and cells, as in CI. Each row is one run of the model bench: the trimmed code found by the search, the filter's cutoff there, the model's cutoff from block simulations at the same corner, temperature and code, and the filter's group delay at 100 kHz and its largest value up to the cutoff. The corners are typical (tt, 3.3 V, 27 C) and, swept in temperature, records_tt (tt, 3.3 V), records_ss (ss with wcs passives, 3.0 V) and records_ff (ff with bcs passives, 3.6 V)." ""
    if {$note ne ""} {
        lappend lines $note ""
    }
    lappend lines "| Corner | Temperature (C) | Code | Cutoff (MHz) | Model cutoff (MHz) | Model error (%) | Group delay at 100 kHz (ns) | Largest in-band group delay (ns) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row corner temp code cutoff model error delay largest
        lappend lines [format "| %s | %g | %d | %.3f | %.3f | %.2f | %.2f | %.2f |" $corner $temp [expr {int($code)}] $cutoff $model $error $delay $largest]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [llength $rows]
}

# Node leads from the block measurements
# A resistor in series with a node's capacitor turns part of the node admittance real, rising as
# the square of frequency. What is left of each node's conductance after its OTAs' output
# conductance and, at nodes 1 and 5, the terminating Gm is taken as that lead, R C = G / (omega^2 C).
# Returns the parameters with lead1 to lead5 added, in seconds.
proc ladder::node_leads {params probe_hz} {
    if {![string is double -strict $probe_hz] || $probe_hz <= 0} {
        error "probe frequency '$probe_hz' is not a positive number"
    }
    set omega [expr {2 * acos(-1) * $probe_hz}]
    set gm [ladder::need $params gm]
    set go [ladder::need $params go]
    foreach node {1 2 3 4 5} terminated {1 0 0 0 1} outputs {3 2 2 3 3} {
        set conductance [ladder::need $params g$node]
        set capacitance [ladder::need $params c$node]
        foreach value [list $conductance $capacitance] {
            if {![string is double -strict $value]} {
                error "node $node has '$value' among its block values, not a number"
            }
        }
        if {$capacitance <= 0} {
            error "node $node has a capacitance of $capacitance"
        }
        set lead [expr {($conductance - $terminated * $gm - $outputs * $go) / ($omega * $omega * $capacitance)}]
        if {abs($omega * $lead) > 0.5} {
            error "node $node leads by [format %.3g [expr {$lead * 1e12}]] ps, too far for a first-order model"
        }
        dict set params lead$node $lead
    }
    return $params
}

# Filter hint renamed for the block deck
# The block deck holds the five levels, the bias cells and one more OTA with its CMFB at the top
# level, so the filter's nets lose their xdut prefix and node 2's forward OTA and CMFB lend their
# voltages to the lone pair. Without it the deck's operating points fell back to a transient one
# at fast. Returns the file written.
proc ladder::block_deck_hint {nodeset clean} {
    set lines {}
    foreach line [split [ladder::slurp $nodeset] \n] {
        if {![regexp {^\.nodeset v\(xdut\.([^)]+)\)=(\S+)$} $line -> node value]} {
            continue
        }
        lappend lines ".nodeset v($node)=$value"
        foreach {from to} {xnode2.xforward. xota. xnode2.xcmfb. xota_cmfb.} {
            if {[string first $from $node] == 0} {
                lappend lines ".nodeset v($to[string range $node [string length $from] end])=$value"
            }
        }
        if {$node eq "xnode2.vcmfb"} {
            lappend lines ".nodeset v(ota_vcmfb)=$value"
        }
    }
    if {[llength $lines] < 10} {
        error "only [llength $lines] filter nets in $nodeset"
    }
    set handle [open $clean w]
    puts $handle [join $lines \n]
    close $handle
    return $clean
}
