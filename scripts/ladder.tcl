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

# Load the parts
source [file join [file dirname [info script]] spice_run.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] trim_search.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loop_probe.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] model_params.tcl]
