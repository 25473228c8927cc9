# Flow report readers

namespace eval flow {}

# Take one "name = number" figure from a tool's output
proc flow::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# Read the detailed router's violation count from a route report
proc flow::route_errors {json} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)\s*[,\}]} $json -> count]} {
        error "no detailed-route count in the route report"
    }
    return $count
}

# Read the arrival window of one clock edge from report_arrival
# A line reads "(sle ^) r 50.24:50.27 f ---:---", early:late for each output edge.
proc flow::arrivals {text clock edge} {
    set key [regsub -all {\W} "($clock $edge)" {\\&}]
    set pattern "^$key r (\\S+):(\\S+) f (\\S+):(\\S+)\\s*\$"
    if {![regexp -line $pattern $text -> rise_min rise_max fall_min fall_max]} {
        error "no arrival for $clock $edge"
    }
    set early {}
    set late {}
    foreach {low high} [list $rise_min $rise_max $fall_min $fall_max] {
        if {$low eq "---" && $high eq "---"} {
            continue
        }
        if {![string is double -strict $low] || ![string is double -strict $high]} {
            error "garbled arrival $low:$high for $clock $edge"
        }
        lappend early $low
        lappend late $high
    }
    if {![llength $early]} {
        error "no arrival for $clock $edge"
    }
    return [list [tcl::mathfunc::min {*}$early] [tcl::mathfunc::max {*}$late]]
}
