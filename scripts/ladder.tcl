# Filter bench library

namespace eval ladder {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target_mhz 20.0
    variable codes 32
    variable hint_reach 8

    # Core current probe and the bias copy's mirror ratio
    variable core_current "@n.xdut.xbias.xm1.nsg13_hv_nmos\[ids\]"
    variable mirror_ratio 1.0

    # Both sides of every ladder node, node 1 first
    variable node_nets {{xdut.n1p xdut.n1n} {xdut.n2p xdut.n2n} {xdut.n3p xdut.n3n} {xdut.n4p xdut.n4n} {outp outn}}
}

# Report progress on stderr
# Standard output carries only figures, because every "name = value" line there is read as one.
proc ladder::say {message} {
    puts stderr "\[[clock format [clock seconds] -format %H:%M:%S]\] $message"
}

# Parse name = number lines
proc ladder::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Fetch one value or fail
proc ladder::need {values name {where ""}} {
    if {![dict exists $values $name]} {
        error "no value for $name$where"
    }
    return [dict get $values $name]
}

# Find errors in an ngspice log
proc ladder::spice_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter|too (few|many) parameters|failed!} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Find operating-point fallbacks in an ngspice log
# Returns the lines where direct Newton iteration failed and ngspice stepped gmin or the sources.
proc ladder::op_fallbacks {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {gmin stepping|source stepping|transient op} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run folder
proc ladder::run_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $ladder::root build runs [pid]]
    }
    file mkdir $dir
    return $dir
}

# Write a start-up file where none is given
# Outside signoff the kit's OSDI models and one solver thread must still be set.
proc ladder::spice_init {dir} {
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        return
    }
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    if {[info exists ::env(PDK_ROOT)]} {
        foreach model [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
            lappend lines "osdi $model"
        }
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# Run one deck and return its log
proc ladder::run_spice {deck} {
    return [lindex [ladder::run_spice_all [list $deck]] 0]
}

# Run decks side by side, one ngspice process each, and return their logs in order
# Every process is started before the first is waited for; a failure of any deck is an error
# once all have ended.
proc ladder::run_spice_all {decks} {
    set here [pwd]
    set pipes {}
    foreach deck $decks {
        set dir [file dirname $deck]
        ladder::spice_init $dir
        cd $dir
        # Its output goes to the log, so the pipe is opened for writing and only waited on.
        set status [catch {open |[list ngspice -b [file tail $deck] >& [file rootname $deck].log] w} pipe]
        cd $here
        if {$status} {
            foreach started $pipes {
                catch {close $started}
            }
            error "ngspice could not be started on [file tail $deck]: $pipe"
        }
        lappend pipes $pipe
    }
    set texts {}
    set problems {}
    foreach deck $decks pipe $pipes {
        set log [file rootname $deck].log
        set status [catch {close $pipe} message]
        set handle [open $log]
        set text [read $handle]
        close $handle
        set bad [ladder::spice_errors $text]
        if {$status && ![llength $bad]} {
            lappend bad "ngspice exited with an error: [lindex [split $message \n] 0]"
        }
        if {[llength $bad]} {
            lappend problems "ngspice failed on [file tail $deck]: [join [lrange $bad 0 2] {; }] (log $log)"
        }
        lappend texts $text
    }
    if {[llength $problems]} {
        error [join $problems "\n"]
    }
    return $texts
}

# Read a file whole
proc ladder::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Compose a deck from a bench file
# The bench's first line is its title, and $ROOT and the trim code are filled in here.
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
    return "$title\n[join $includes \n]\n.param code=$code\n$extra\n$body\n.end\n"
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

# Write a deck into the run folder
proc ladder::write_deck {name text} {
    set deck [file join [ladder::run_dir] $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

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
    set values [dict create]
    foreach line [split [ladder::slurp $raw] \n] {
        if {[regexp {^\.ic v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            dict set values $node $value
        }
    }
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
# the select path off.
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
    variable root
    set extracted [ladder::netlist_levels]
    set top [ladder::slurp [file join $root spice ladder_filter.spice]]
    regsub -all {\n\+} $top { } top
    set flat {}
    foreach line [split $top \n] {
        if {[regexp {^(xnode[0-9]+)\s.*\s(integrator[0-9]+)\s*$} $line -> instance cell] && $cell in $extracted} {
            lappend flat xdut.$instance
        }
    }
    return $flat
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

# Successive-approximation search for the trimmed code
# measure is a command prefix that returns the cutoff in MHz at a code. Bits are set from the top
# while the cutoff stays at or below the target, and the result's two neighbours are measured too.
# Returns the chosen code, the cutoffs by code in the order measured, and whether the search can be
# trusted: its points rise with the code and the chosen cutoff lies within tolerance of the target.
proc ladder::sar_search {measure target tolerance_pct codes} {
    set bits [expr {int(round(log($codes) / log(2)))}]
    if {$codes < 4 || (1 << $bits) != $codes} {
        error "a search needs a power of two of at least 4 codes, not $codes"
    }
    set seen [dict create]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set cutoff [ladder::search_measure $measure $trial seen]
        if {$cutoff <= $target} {
            set code $trial
        }
    }

    # Measure both neighbours and take the nearest of the three
    set candidates {}
    foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour < $codes} {
            ladder::search_measure $measure $neighbour seen
            lappend candidates $neighbour
        }
    }
    set chosen [lindex $candidates 0]
    foreach candidate $candidates {
        if {abs([dict get $seen $candidate] - $target) < abs([dict get $seen $chosen] - $target)} {
            set chosen $candidate
        }
    }

    # Trust only a rising set of points and a cutoff near the target
    set ordered {}
    foreach visited [lsort -integer [dict keys $seen]] {
        lappend ordered [dict get $seen $visited]
    }
    set error_pct [expr {100.0 * abs([dict get $seen $chosen] - $target) / $target}]
    set trusted [expr {[ladder::monotonic $ordered] && $error_pct <= $tolerance_pct}]
    return [list $chosen $seen $trusted]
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
    lassign [ladder::sar_search ladder::search_point $target_mhz 1.5 $codes] code seen trusted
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
    set analysis "ac dec 40 1e4 1e10"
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

# One PWL source, wrapped
proc ladder::pwl_line {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.6g %.6g" $time $value]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Measured noise density over a resistor's thermal noise
proc ladder::thermal_ratio {density ohms celsius} {
    if {$ohms <= 0 || $celsius < -273.15} {
        error "a thermal noise needs a positive resistance and temperature"
    }
    return [expr {$density / sqrt(4 * 1.380649e-23 * ($celsius + 273.15) * $ohms)}]
}

# Probed copies of the five ladder levels
# Returns a dict from each level's file name to a copy with a loop-gain probe in its CMFB loop. Every
# reading of integrator text for the probe happens here.
proc ladder::probe_swaps {} {
    variable root
    set swaps [dict create]
    set extracted [ladder::netlist_levels]
    set netlist [ladder::slurp $::env(SIGNOFF_NETLIST)]
    for {set node 1} {$node <= 5} {incr node} {
        set path [file join $root spice integrator$node.spice]
        if {"integrator$node" in $extracted} {
            set otas [ladder::level_otas [ladder::slurp $path]]
            set netlist [ladder::tian_probe_flat $netlist integrator$node $node $otas]
            continue
        }
        set probed [ladder::tian_probe [ladder::slurp $path] integrator$node $node]
        dict set swaps integrator$node.spice [ladder::write_deck integrator${node}_probed $probed]
    }
    if {[llength $extracted]} {
        dict set swaps SIGNOFF_NETLIST [ladder::write_deck cells_probed $netlist]
    }
    return $swaps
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
                # Magic leaves a load's drain unnamed where the match cannot tell the two sides
                # apart; such a PMOS from vdda, gated by vcmfb, is a load too.
                set ends [lsort [list [lindex $words 1] [lindex $words 3]]]
                if {[string match -nocase {*pmos*} [join $words]] && [lindex $ends 1] eq "vdda"
                        && [regexp {^net_[0-9_]+$} [lindex $ends 0]]} {
                    set load 1
                }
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
proc ladder::model_blocks {code} {
    set probe_hz 20e6
    set text [ladder::compose model_blocks $code]
    set text [string map [list "* measurements" [ladder::block_control $probe_hz]] $text]
    set values [ladder::values [ladder::run_spice [ladder::write_deck model_blocks $text]]]
    set params [ladder::block_params $values $probe_hz]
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
    foreach name {gm go gm_delay c1 c2 c3 c4 c5 c_input vcm} {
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
