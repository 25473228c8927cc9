# Decks and operating-point hints

# Compose a deck from a bench file
# The bench's first line is its title, and $ROOT and the trim code are filled in here. The output
# load per side is 1 pF unless the run's header sets cload.
# A level named in swaps is read from the path given there in place of spice/, and a hint file
# of node voltages starts the operating point search.
proc ladder::compose {bench code {extra ""} {swaps {}} {hint ""}} {
    variable root
    set text [ladder::slurp [file join $root benches $bench.sp]]
    set lines [split [string trimright $text] \n]
    set title [lindex $lines 0]
    set body [join [lrange $lines 1 end] \n]
    regsub {\n\.end\s*$} $body {} body
    set body [string map [list {$ROOT} $root] $body]
    set includes {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
        if {[dict exists $swaps $name]} {
            lappend includes ".include [dict get $swaps $name]"
        } else {
            lappend includes ".include $::env($name)"
        }
    }
    lappend includes ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    set extracted [ladder::netlist_levels]
    foreach level [lsort [glob [file join $root spice *.spice]]] {
        set name [file tail $level]
        if {[file rootname $name] in $extracted} {
            continue
        }
        if {[dict exists $swaps $name]} {
            set level [dict get $swaps $name]
        }
        lappend includes ".include $level"
    }
    if {$hint ne ""} {
        lappend includes ".include $hint"
    }
    # Set the default load ahead of the header, whose own cload (signoff's --at) then wins
    return "$title\n.param cload=1p\n[join $includes \n]\n.param code=$code\n$extra\n$body\n.end\n"
}

# Levels that the sign-off netlist already holds
# A drawn level comes extracted in $SIGNOFF_NETLIST, so its hand-written text is left out.
proc ladder::netlist_levels {} {
    variable root
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set: run this bench through signoff"
    }
    set levels {}
    set names [lmap path [glob -nocomplain [file join $root spice *.spice]] {file rootname [file tail $path]}]
    foreach line [split [ladder::slurp $::env(SIGNOFF_NETLIST)] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name in $names} {
            lappend levels $name
        }
    }
    return $levels
}

# Levels that the sign-off netlist holds flat, as extracted
# A level that still instantiates an OTA is a schematic, whose nets keep their hierarchy.
proc ladder::flat_levels {} {
    set levels [ladder::netlist_levels]
    set text [ladder::slurp $::env(SIGNOFF_NETLIST)]
    regsub -all {\n\+} $text { } text
    set flat {}
    set inside ""
    set hierarchical {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside in $levels && [string match x* $first] && [lindex $words end] eq "ota"} {
            lappend hierarchical $inside
        }
    }
    foreach level $levels {
        if {$level ni $hierarchical} {
            lappend flat $level
        }
    }
    return $flat
}

# Write a deck into the run folder
proc ladder::write_deck {name text} {
    set deck [file join [ladder::run_dir] $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# Node voltages of .ic lines, by node
proc ladder::ic_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.ic v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            dict set values $node $value
        }
    }
    return $values
}

# Turn written node voltages into nodesets, as they are
# Returns the file written. Thermal nodes and nets inside the trim DACs are left out, as in every hint.
proc ladder::nodeset_file {raw clean} {
    if {![file exists $raw]} {
        error "no node voltages were written to $raw"
    }
    set values [ladder::ic_values [ladder::slurp $raw]]
    if {[dict size $values] < 10} {
        error "only [dict size $values] node voltages in $raw"
    }
    set lines {}
    dict for {node value} $values {
        if {![ladder::needs_no_hint $node]} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    set handle [open $clean w]
    puts $handle [join $lines \n]
    close $handle
    return $clean
}

# Turn written node voltages into an operating-point hint
# The voltages were found at code from, and the hint is for code. Where a trim bit differs, the
# two nets of each pair in its path swap their values, so the level shifter's latch starts in its
# new state whichever way the pair is wired. Voltages with no trim path get it from the code.
# The thermal nodes of resistors and the nets inside the trim DACs' strings are left out: ngspice
# spends time on every nodeset at every iteration while nodesets hold, and Newton finds those nets
# at once from the rest.
proc ladder::hint_clean {raw clean from code vdd vddl} {
    if {![file exists $raw]} {
        error "no node voltages were written to $raw"
    }
    set values [ladder::ic_values [ladder::slurp $raw]]
    if {[dict size $values] < 10} {
        error "only [dict size $values] node voltages in $raw"
    }
    set changed [expr {$from ^ $code}]
    set kept {}
    set trim_found 0
    dict for {node value} $values {
        if {[regexp {^(trim_in|trim_drive)[0-9]$} $node] || [ladder::needs_no_hint $node]} {
            continue
        }
        set partner [ladder::trim_partner $node]
        if {$partner ne ""} {
            set trim_found 1
            set bit [lindex $partner 1]
            if {($changed >> $bit) & 1} {
                if {![dict exists $values [lindex $partner 0]]} {
                    error "$raw has $node but not [lindex $partner 0]"
                }
                set value [dict get $values [lindex $partner 0]]
            }
        }
        lappend kept ".nodeset v($node)=$value"
    }
    if {!$trim_found} {
        set kept [concat $kept [ladder::trim_nodes $code $vdd $vddl]]
    }
    set handle [open $clean w]
    puts $handle [join $kept \n]
    close $handle
    return $clean
}

# Whether a net is left out of a hint: a resistor's thermal node or a net inside a trim DAC
# (xrdeg in every OTA, xrb in the bias core), by hierarchical or flattened name
proc ladder::needs_no_hint {node} {
    return [expr {[regexp {(^|[._])dt$} $node] || [regexp {(^|[._])xr(deg|b)[._]} $node]}]
}

# The other net of a trim path pair, and its bit
proc ladder::trim_partner {node} {
    foreach {pattern one other} {
        {^xdut\.trim([0-9])$} xdut.trim xdut.trimb
        {^xdut\.trimb([0-9])$} xdut.trimb xdut.trim
        {^xdut\.trim_low([0-9])$} xdut.trim_low xdut.trim_low_b
        {^xdut\.trim_low_b([0-9])$} xdut.trim_low_b xdut.trim_low
    } {
        if {[regexp $pattern $node -> bit]} {
            return [list $other$bit $bit]
        }
    }
    if {[regexp {^xdut\.xtrim_shift([0-9])\.latch(_b)?$} $node -> bit inverse]} {
        set other [expr {$inverse eq "" ? "latch_b" : "latch"}]
        return [list xdut.xtrim_shift$bit.$other $bit]
    }
    return ""
}

# Operating-point hint for a code from the node voltages found at another
proc ladder::hint {raws from {code ""}} {
    if {$code eq ""} {
        set code $from
    }
    if {![dict exists $raws $from]} {
        set from [ladder::nearest_found $raws $from]
    }
    set clean [file join [ladder::run_dir] hint${from}_$code.nodeset]
    return [ladder::hint_clean [dict get $raws $from] $clean $from $code $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDL)]
}

# Trim path nets at one code
proc ladder::trim_nodes {code vdd vddl} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set on [expr {($code >> $bit) & 1}]
        set off [expr {1 - $on}]
        lappend lines ".nodeset v(xdut.trim_low$bit)=[expr {$on * $vddl}] v(xdut.trim_low_b$bit)=[expr {$off * $vddl}]"
        lappend lines ".nodeset v(xdut.xtrim_shift$bit.latch)=[expr {$on * $vdd}] v(xdut.xtrim_shift$bit.latch_b)=[expr {$off * $vdd}]"
        lappend lines ".nodeset v(xdut.trim$bit)=[expr {$on * $vdd}] v(xdut.trimb$bit)=[expr {$off * $vdd}]"
    }
    return $lines
}

# First operating-point hint
# Newton, gmin and source stepping all fail on the whole filter from a cold start, and the transient
# operating point takes minutes. The bias cells, one OTA and one CMFB are solved alone with the node
# held at VCM, and their node voltages are copied to every OTA, CMFB and ladder node of the filter.
proc ladder::first_hint {code} {
    set dir [ladder::run_dir]
    set raw [file join $dir block.ic]
    set text [string map [list @hint_out@ $raw] [ladder::compose block_hint $code]]
    set values [ladder::values [ladder::run_spice [ladder::write_deck block_hint $text]]]
    set guess [ladder::need $values vcm_guess]
    ladder::say [format "VCM from the bias cells at code %d: %.4f V" $code $guess]
    set lines [ladder::block_nodes [ladder::slurp $raw] [ladder::ota_paths] $guess $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDL) [ladder::flat_instances]]
    set load [ladder::need [ladder::ic_values [ladder::slurp $raw]] xota.outn_load " in the block hint"]
    lappend lines {*}[ladder::unnamed_load_nodes [ladder::slurp $::env(SIGNOFF_NETLIST)] $load]
    set expanded [file join $dir block_expanded.ic]
    set handle [open $expanded w]
    puts $handle [join $lines \n]
    close $handle
    return [ladder::hint_clean $expanded [file join $dir block.nodeset] $code $code $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDL)]
}

# Every OTA instance of the ladder, by its path
proc ladder::ota_paths {} {
    variable root
    set nodes {}
    set top [ladder::slurp [file join $root spice ladder_filter.spice]]
    regsub -all {\n\+} $top { } top
    foreach line [split $top \n] {
        if {[regexp {^(xnode[0-9]+)\s.*\s(integrator[0-9]+)\s*$} $line -> instance cell]} {
            dict set nodes $cell $instance
        }
    }
    set paths {}
    dict for {cell instance} $nodes {
        set text [ladder::slurp [file join $root spice $cell.spice]]
        regsub -all {\n\+} $text { } text
        foreach line [split $text \n] {
            if {[regexp {^(x\S+)\s.*\sota\s*$} $line -> ota]} {
                lappend paths xdut.$instance.$ota
            }
        }
    }
    if {[llength $paths] != 13} {
        error "found [llength $paths] OTAs in the ladder, not 13"
    }
    return $paths
}

# Copy block node voltages onto the filter
# Returns .ic lines for the filter from the block deck's own, with every ladder node at VCM and
# the select and power-down paths off.
proc ladder::block_nodes {text otas vcm vdd vddl {flat {}}} {
    set lines {}
    set cmfb_nodes [lsort -unique [lmap path $otas {file rootname $path}]]
    foreach line [split $text \n] {
        if {![regexp {^\.ic v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            continue
        }
        if {[regexp {^xota\.(.+)$} $node -> inner]} {
            foreach path $otas {
                lappend lines ".ic v([ladder::inner_net $path $inner $flat]) = $value"
            }
        } elseif {[regexp {^xcmfb\.(.+)$} $node -> inner]} {
            foreach path $cmfb_nodes {
                lappend lines ".ic v([ladder::inner_net $path.xcmfb $inner $flat]) = $value"
            }
        } elseif {$node eq "vcmfb"} {
            foreach path $cmfb_nodes {
                lappend lines ".ic v($path.vcmfb) = $value"
            }
        } elseif {[regexp {^(xbias|xvcm)\.} $node] || $node in {vbn vbnc vbpc}} {
            lappend lines ".ic v(xdut.$node) = $value"
        }
    }
    foreach node {inp inn outp outn vcm xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n} {
        lappend lines ".ic v($node) = $vcm"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines ".ic v(xdut.sel_low$bit) = 0" ".ic v(xdut.sel_low_b$bit) = $vddl"
        lappend lines ".ic v(xdut.xsel_shift$bit.latch) = 0" ".ic v(xdut.xsel_shift$bit.latch_b) = $vdd"
        lappend lines ".ic v(xdut.en$bit) = 0" ".ic v(xdut.enb$bit) = $vdd"
    }
    lappend lines ".ic v(xdut.pd_low) = 0" ".ic v(xdut.pd_low_b) = $vddl"
    lappend lines ".ic v(xdut.xpd_shift.latch) = 0" ".ic v(xdut.xpd_shift.latch_b) = $vdd"
    lappend lines ".ic v(xdut.pd_hv) = 0" ".ic v(xdut.pd_hv_b) = $vdd"
    return $lines
}

# Name of a net inside an instance
# Inside an extracted level the hierarchy is flat, and x1/n is named x1_n.
proc ladder::inner_net {path inner flat} {
    foreach level $flat {
        if {[string first "$level." $path] == 0} {
            set below [string range $path [string length $level.] end]
            return "$level.[string map {. _} $below.$inner]"
        }
    }
    return "$path.$inner"
}

# Ladder instances whose level is extracted
proc ladder::flat_instances {} {
    return [dict keys [ladder::flat_cells]]
}

# Ladder instances whose level is extracted, each with its level
proc ladder::flat_cells {} {
    variable root
    set extracted [ladder::flat_levels]
    set top [ladder::slurp [file join $root spice ladder_filter.spice]]
    regsub -all {\n\+} $top { } top
    set flat {}
    foreach line [split $top \n] {
        if {[regexp {^(xnode[0-9]+)\s.*\s(integrator[0-9]+)\s*$} $line -> instance cell] && $cell in $extracted} {
            dict set flat xdut.$instance $cell
        }
    }
    return $flat
}

# Load drains that a flat level leaves unnamed
# The match cannot tell a mirrored pair of load drains apart, so they keep generated names. Each is
# the far end of a PMOS gated by vcmfb from vdda, or from a net that an rppd ties to vdda (the
# load's degeneration).
proc ladder::unnamed_loads {text subckt} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend lines $words
        }
    }

    # Collect the degenerated load sources
    set sources {vdda}
    foreach words $lines {
        if {[string match -nocase rppd [lindex $words 4]]} {
            set ends [lrange $words 1 2]
            if {"vdda" in $ends} {
                lappend sources [lindex [lsearch -all -inline -not -exact $ends vdda] 0]
            }
        }
    }

    # Take the far end of each load
    set drains {}
    foreach words $lines {
        if {[string match -nocase {*pmos*} [lindex $words 5]] && [lindex $words 2] eq "vcmfb"} {
            foreach {source drain} [list [lindex $words 3] [lindex $words 1] [lindex $words 1] [lindex $words 3]] {
                if {$source in $sources && $drain ni $sources && [regexp {^net_[0-9_]+$} $drain]} {
                    lappend drains $drain
                }
            }
        }
    }
    return [lsort -unique $drains]
}

# Hints for the unnamed load drains of the flat levels, at the block's load drain voltage
proc ladder::unnamed_load_nodes {netlist value} {
    set lines {}
    dict for {path cell} [ladder::flat_cells] {
        foreach net [ladder::unnamed_loads $netlist $cell] {
            lappend lines ".ic v($path.$net) = $value"
        }
    }
    return $lines
}
