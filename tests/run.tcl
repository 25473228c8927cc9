#!/usr/bin/env tclsh
# Measurement tests

source [file join [file dirname [info script]] .. scripts ladder.tcl]
source [file join [file dirname [info script]] .. scripts flow_read.tcl]

source [file join [file dirname [info script]] .. scripts plot_data.tcl]
source [file join [file dirname [info script]] .. scripts reduce_extracted.tcl]
source [file join [file dirname [info script]] .. scripts load_table.tcl]

set passed 0
set failed 0
set misses {}
set cases [file join [file dirname [file normalize [info script]]] cases]

# Run one check
proc check {name script expected {tolerance 0}} {
    global passed failed
    set status [catch {uplevel 1 $script} result]
    if {$expected eq "error"} {
        set ok [expr {$status == 1}]
    } elseif {$status} {
        set ok 0
    } elseif {$tolerance > 0} {
        set ok [expr {[string is double -strict $result] && abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: got '$result', expected '$expected'"
    }
}

# Sample a signal at uneven times
proc sampled {stop step harmonics} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        set value 0.0
        foreach {frequency amplitude phase} $harmonics {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $frequency * $time + $phase * acos(-1) / 180)}]
        }
        lappend times $time
        lappend values $value
        set time [expr {$time + $step * (0.6 + 0.8 * (($index * 7919) % 13) / 12.0)}]
        incr index
    }
    return [list $times $values]
}

puts "values"
check "reads name = number" {dict get [ladder::values "f3db = 2.0e7\nother text\nstep_max_pct = 2.5"] step_max_pct} 2.5
check "skips a garbled value" {dict exists [ladder::values "f3db = 2.0e7x"] f3db} 0
check "missing value fails" {ladder::need [ladder::values "a = 1"] b} error
check "finds an ngspice error" {llength [ladder::spice_errors "x\nError: no such vector foo\ny"]} 1
check "finds a time-step stall" {llength [ladder::spice_errors "doAnalyses: TRAN:  Timestep too small"]} 1
check "clean log has no error" {llength [ladder::spice_errors "No. of Data Rows : 101\npm = 61.2"]} 0
check "finds gmin stepping" {llength [ladder::op_fallbacks "Initial Transient Solution\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping"]} 2
check "direct operating point has no fallback" {llength [ladder::op_fallbacks "Initial Transient Solution\nNo. of Data Rows : 1"]} 0

puts "trim code and span"
check "nearest code" {ladder::nearest_code {15.0 17.5 19.1 20.6 22.0} 20.0} 3
check "nearest code, rising from above" {ladder::nearest_code {19.0 20.8 21.5} 20.0} 1
check "tie goes to the lower code" {ladder::nearest_code {19.0 21.0} 20.0} 0
check "garbled cutoff fails" {ladder::nearest_code {19.0 nan? 21.0} 20.0} error
check "no cutoffs fails" {ladder::nearest_code {} 20.0} error
check "span of 10 to 20" {ladder::span_pct {10 12 15 20}} 33.3333 0.001
check "span in reverse order" {ladder::span_pct {20 15 12 10}} 33.3333 0.001
check "span of 10 to 40 is not halved" {ladder::span_pct {10 40}} 60.0 0.001
check "span of one code fails" {ladder::span_pct {10}} error
check "largest step, rising" {ladder::step_max_pct {10.0 10.2 10.5 10.6}} 2.9412 0.001
check "largest step, falling order" {ladder::step_max_pct {10.6 10.5 10.2 10.0}} 2.9412 0.001
check "largest step first" {ladder::step_max_pct {10.0 11.0 11.1}} 10.0 0.001
check "steps of one code fail" {ladder::step_max_pct {10}} error
check "monotonic" {ladder::monotonic {1 2 3}} 1
check "not monotonic" {ladder::monotonic {1 3 2}} 0

puts "trim search"
# Table lookup standing in for the filter, counting its calls
proc table_cutoff {table code} {
    incr ::table_calls
    return [lindex $table $code]
}
set rising {}
set falling {}
set bit3 {}
for {set code 0} {$code < 32} {incr code} {
    lappend rising [expr {15.0 * pow(1.022, $code)}]
    lappend falling [expr {27.0 * pow(1.022, -$code)}]
    lappend bit3 [expr {15.0 * pow(1.022, $code ^ 8)}]
}
set table_calls 0
lassign [ladder::secant_search [list table_cutoff $rising] 20.0 1.5 32] code seen trusted
check "search finds the code nearest 20 MHz" {set code} [ladder::nearest_code $rising 20.0]
check "search is trusted on a rising table" {set trusted} 1
check "search starts at the middle code" {lindex [dict keys $seen] 0} 16
check "search measures four codes at most" {expr {$table_calls <= 4}} 1
check "search brackets the target" {expr {[dict exists $seen [expr {$code - 1}]] || [dict exists $seen [expr {$code + 1}]]}} 1
foreach target {16.3 18.05 21.9 24.4 25.0} {
    lassign [ladder::secant_search [list table_cutoff $rising] $target 1.5 32] code seen trusted
    check "search finds the nearest code to $target MHz" {list $code $trusted} [list [ladder::nearest_code $rising $target] 1]
}
set steep {}
for {set code 0} {$code < 32} {incr code} {
    lappend steep [expr {12.0 * pow(1.04, $code)}]
}
lassign [ladder::secant_search [list table_cutoff $steep] 20.0 1.5 32] code seen trusted
check "search on twice the nominal step" {list $code $trusted} [list [ladder::nearest_code $steep 20.0] 1]
lassign [ladder::secant_search [list table_cutoff $rising] 14.0 1.5 32] code seen trusted
check "target below code 0 gives code 0" {set code} 0
check "target below code 0 is not trusted" {set trusted} 0
lassign [ladder::secant_search [list table_cutoff $rising] 40.0 1.5 32] code seen trusted
check "target above code 31 gives code 31" {set code} 31
check "target above code 31 is not trusted" {set trusted} 0
lassign [ladder::secant_search [list table_cutoff $bit3] 20.0 1.5 32] code seen trusted
check "inverted bit 3 search lands on code 5 beside the carry" {list $code $trusted} {5 1}
check "inverted bit 3 sweep finds code 5" {ladder::nearest_code $bit3 20.0} 5
lassign [ladder::secant_search [list table_cutoff $falling] 20.0 1.5 32] code seen trusted
check "falling table is not trusted" {set trusted} 0
set dip $rising
lset dip 14 [lindex $rising 10]
lassign [ladder::secant_search [list table_cutoff $dip] 20.0 1.5 32] code seen trusted
check "a point out of order is not trusted" {set trusted} 0
set garbled $rising
lset garbled 13 nan?
check "garbled cutoff fails the search" {ladder::secant_search [list table_cutoff $garbled] 20.0 1.5 32} error
check "zero cutoff fails the search" {ladder::secant_search [list table_cutoff [lreplace $rising 16 16 0.0]] 20.0 1.5 32} error
check "too few codes fail" {ladder::secant_search [list table_cutoff $rising] 20.0 1.5 3} error
check "code held within the range" {list [ladder::clamp_code -3 32] [ladder::clamp_code 40 32] [ladder::clamp_code 7 32]} {0 31 7}
check "nearest found code" {ladder::nearest_found {16 a 8 b 12 c} 10} 8
check "nearest found code, other order" {ladder::nearest_found {12 c 8 b 16 a} 13} 12
check "nearest of none fails" {ladder::nearest_found {} 10} error

puts "operating-point hints"
set folder [file join [ladder::run_dir] tests]
file mkdir $folder
set handle [open [file join $folder nodes.ic] w]
puts $handle "* Intermediate Transient Solution"
for {set index 0} {$index < 12} {incr index} {
    puts $handle ".ic v(xdut.n${index}p) = 1.7$index"
}
puts $handle ".ic v(xdut.trim0) = 3.3\n.ic v(xdut.trimb0) = 0\n.ic v(xdut.trim2) = 3.3\n.ic v(xdut.trimb2) = 0"
puts $handle ".ic v(xdut.xtrim_shift0.latch) = 3.3\n.ic v(xdut.xtrim_shift0.latch_b) = 0"
puts $handle ".ic v(xdut.trim_low0) = 1.2\n.ic v(xdut.trim_low_b0) = 0\n.ic v(trim_in0) = 1.2"
puts $handle ".ic v(xdut.en3) = 0"
puts $handle ".ic v(xdut.xnode2.xforward.xrdeg.a_main_bit1) = 0.6\n.ic v(xdut.xbias.xrb.xrmain_fixed_a_1\[3\].dt) = 0"
puts $handle ".ic v(xdut.xnode1.xin_xrdeg_a_main_bit1) = 0.6\n.ic v(xdut.xnode1.xin_source_p) = 0.8\n.ic v(xdut.xnode2.xforward.source_p) = 0.8"
close $handle
set hint [ladder::slurp [ladder::hint_clean [file join $folder nodes.ic] [file join $folder nodes.nodeset] 5 4 3.3 1.2]]
check "node voltages become nodesets" {lindex [split $hint \n] 3} ".nodeset v(xdut.n3p)=1.73"
check "a changed bit swaps its pair" {regexp {v\(xdut.trim0\)=0\n.*v\(xdut.trimb0\)=3.3} $hint} 1
check "a changed bit swaps its latch" {regexp {xtrim_shift0.latch\)=0\n.*xtrim_shift0.latch_b\)=3.3} $hint} 1
check "a changed bit swaps its low side" {regexp {trim_low0\)=0\n.*trim_low_b0\)=1.2} $hint} 1
check "an unchanged bit keeps its pair" {regexp {v\(xdut.trim2\)=3.3\n.*v\(xdut.trimb2\)=0} $hint} 1
check "pin drives are left out" {regexp {trim_in0} $hint} 0
check "select nets are kept" {regexp {v\(xdut.en3\)=0} $hint} 1
check "every node is kept" {llength [regexp -all -inline {n[0-9]+p\)} $hint]} 12
check "DAC string nets are left out" {regexp {xrdeg} $hint} 0
check "thermal nodes are left out" {regexp {dt\)} $hint} 0
check "OTA source nodes are kept, flat and hierarchical" {llength [regexp -all -inline {source_p\)} $hint]} 2
check "bias core nodes are kept" {ladder::needs_no_hint xdut.xbias.n1} 0
check "a name merely holding dt is kept" {ladder::needs_no_hint xdut.width} 0
set handle [open [file join $folder plain.ic] w]
for {set index 0} {$index < 12} {incr index} {
    puts $handle ".ic v(xdut.n${index}p) = 1.7"
}
close $handle
set plain [ladder::slurp [ladder::hint_clean [file join $folder plain.ic] [file join $folder plain.nodeset] 5 5 3.3 1.2]]
check "trim path from the code where none was found" {regexp {v\(xdut.trim0\)=3.3 v\(xdut.trimb0\)=0} $plain} 1
check "bit 1 of code 5 from the code is clear" {regexp {v\(xdut.xtrim_shift1.latch\)=0.0 v\(xdut.xtrim_shift1.latch_b\)=3.3} $plain} 1
check "missing voltages fail" {ladder::hint_clean [file join $folder none.ic] [file join $folder none.nodeset] 5 5 3.3 1.2} error
check "first code keeps its hint" {ladder::keeps_hint {} 16} 1
check "code within reach reuses a hint" {ladder::keeps_hint {16 a} 23} 0
check "code at reach keeps its hint" {ladder::keeps_hint {16 a} 8} 1
check "nearest kept code decides, other order" {list [ladder::keeps_hint {24 b 16 a} 31] [ladder::keeps_hint {16 a 24 b} 4]} {0 1}
set env(SIGNOFF_VDD) 3.3
set env(SIGNOFF_VDDL) 1.2
set reused [ladder::slurp [ladder::hint [dict create 4 [file join $folder plain.ic]] 6 7]]
check "code without a hint starts from the nearest kept one" {regexp {v\(xdut.xtrim_shift1.latch\)=3.3} $reused} 1
check "no kept hint fails" {ladder::hint {} 6 7} error
set paths {}
catch {set paths [ladder::ota_paths]}
check "thirteen OTAs in the ladder" {llength $paths} 13
check "node 4 has two forward OTAs" {llength [lsearch -all $paths xdut.xnode4.xforward*]} 2
set block [ladder::block_nodes ".ic v(xota.source_p) = 0.81\n.ic v(xcmfb.ref_mid) = 2.9\n.ic v(vcmfb) = 2.2\n.ic v(xbias.n1) = 0.87\n.ic v(vbn) = 0.93\n.ic v(eoutp#branch) = 1" $paths 1.66 3.3 1.2]
check "OTA node copied to every OTA" {llength [lsearch -all $block "*source_p) = 0.81"]} 13
check "CMFB node copied to every ladder node" {llength [lsearch -all $block "*xcmfb.ref_mid) = 2.9"]} 5
check "bias node keeps its path" {lsearch $block ".ic v(xdut.xbias.n1) = 0.87"} [lsearch $block "*xbias.n1*"]
check "ladder nodes at VCM" {lsearch -inline $block "*xdut.n3n*"} ".ic v(xdut.n3n) = 1.66"
check "select path off" {lsearch -inline $block "*xsel_shift2.latch_b*"} ".ic v(xdut.xsel_shift2.latch_b) = 3.3"
check "block sources are left out" {llength [lsearch -all $block "*eoutp*"]} 0
check "a short file fails" {ladder::hint_clean [file join $folder short.ic] [file join $folder short.nodeset] 5 5 3.3 1.2} error

puts "Fourier"
lassign [sampled 5e-6 2e-9 {2e6 0.2 0 6e6 0.002 30}] times values
check "HD3 of -40 dBc" {ladder::hd3_dbc $times $values 2e6 2e-6 5} -40.0 0.05
lassign [sampled 5e-6 2e-9 {2e6 0.1 0 6e6 0.002 -75}] times values
check "HD3 of -34 dBc" {ladder::hd3_dbc $times $values 2e6 2e-6 5} -33.98 0.05
lassign [sampled 5e-6 2e-9 {2e6 0.2 0 4e6 0.02 0 6e6 0.0002 0}] times values
check "second harmonic is not the third" {ladder::hd3_dbc $times $values 2e6 2e-6 5} -60.0 0.1
check "amplitude" {lindex [ladder::fourier $times $values 2e6 1 2e-6 5] 0} 0.2 0.0005
lassign [sampled 3e-6 2e-9 {18e6 0.1 60}] times values
check "phase of a sine" {lindex [ladder::fourier $times $values 18e6 1 1e-6 18] 1} -30.0 0.5
check "window past the samples fails" {ladder::hd3_dbc $times $values 2e6 2e-6 5} error
check "no fundamental fails" {ladder::hd3_dbc {0 1e-6 2e-6 3e-6} {0 0 0 0} 1e6 0 2} error
check "phase folding" {ladder::phase_diff 350 10} -20.0 1e-9
check "phase folding, other order" {ladder::phase_diff 10 350} 20.0 1e-9

puts "two-tone IM3"
lassign [sampled 3.1e-6 0.1e-9 {17e6 0.1 0 18e6 0.1 40 16e6 0.0003 10 19e6 0.0001 -70}] times values
check "IM3 of -50.46 dBc, lower product worse" {lindex [ladder::im3_dbc $times $values 17e6 18e6 2e-6 1] 0} -50.46 0.1
check "upper product of -60 dBc" {lindex [ladder::im3_dbc $times $values 17e6 18e6 2e-6 1] 2} -60.0 0.1
lassign [sampled 3.1e-6 0.1e-9 {17e6 0.1 0 18e6 0.1 40 16e6 0.0001 10 19e6 0.0003 -70}] times values
check "upper product worse" {lindex [ladder::im3_dbc $times $values 17e6 18e6 2e-6 1] 0} -50.46 0.1
check "lower product of -60 dBc" {lindex [ladder::im3_dbc $times $values 17e6 18e6 2e-6 1] 1} -60.0 0.1
lassign [sampled 3.1e-6 0.1e-9 {17e6 0.1 0 18e6 0.05 0 16e6 0.0001 0 19e6 0.0005 0}] times values
check "each product against its own tone" {lindex [ladder::im3_dbc $times $values 17e6 18e6 2e-6 1] 0} -40.0 0.1
lassign [sampled 3.1e-6 0.1e-9 {17e6 0.1 0 18e6 0.1 0 15e6 0.01 0 20e6 0.01 0 16e6 0.0001 0}] times values
check "products at 15 and 20 MHz are not IM3" {lindex [ladder::im3_dbc $times $values 17e6 18e6 2e-6 1] 0} -60.0 0.1
check "tones not on the spacing fail" {ladder::im3_dbc $times $values 17e6 18.5e6 2e-6 1} error
check "tones in the wrong order fail" {ladder::im3_dbc $times $values 18e6 17e6 2e-6 1} error
check "window past the samples fails" {ladder::im3_dbc $times $values 17e6 18e6 2.5e-6 1} error
check "no samples fail" {ladder::im3_dbc {} {} 17e6 18e6 2e-6 1} error
check "a garbled sample fails" {ladder::im3_dbc {0 1e-6 2e-6 3e-6} {0 0.1 nan? 0} 17e6 18e6 0 1} error
check "unmatched samples fail" {ladder::im3_dbc {0 1e-6 2e-6 3e-6} {0 0.1 0} 17e6 18e6 0 1} error
check "no tones fail" {ladder::im3_dbc {0 1e-6 2e-6 3e-6} {0 0 0 0} 17e6 18e6 0 1} error

puts "settling"
set times {}
set values {}
for {set index 0} {$index <= 1000} {incr index} {
    set time [expr {$index * 5e-9}]
    lappend times $time
    lappend values [expr {1.7 - exp(-$time / 200e-9)}]
}
check "exponential to 10 mV" {ladder::settle_time $times $values 0.010} [expr {200e-9 * log(100)}] 5e-9
check "relative 1 %" {ladder::settle_time $times $values 0.01 1} [expr {200e-9 * log(1 / 0.017)}] 5e-9
lset values 800 1.8
check "late glitch counts" {ladder::settle_time $times $values 0.010} 4e-6 1e-12
check "unmatched lengths fail" {ladder::settle_time {0 1 2} {1 2}} error

puts "start-up against a steady run"
set times {}
set core {}
set reference {}
set early {}
set late {}
for {set index 0} {$index <= 800} {incr index} {
    set time [expr {$index * 5e-9}]
    lappend times $time
    lappend core [expr {$time < 0.5e-6 ? 0.0 : 40e-6 * (1 - exp(-($time - 0.5e-6) / 200e-9))}]
    lappend reference [expr {1.7 + 0.02 * min($time / 1e-6, 1.0)}]
    lappend early [expr {1.72 + 0.3 * exp(-$time / 300e-9)}]
    lappend late [expr {1.72 - 0.3 * exp(-$time / 600e-9)}]
}
set core_time [expr {0.5e-6 + 200e-9 * log(100)}]
check "core within 1 % of its steady value" {dict get [ladder::startup_settle $times $core $reference [list $early] 40e-6] core} $core_time 5e-9
check "node within 10 mV of vcm" {dict get [ladder::startup_settle $times $core $reference [list $early] 40e-6] node1} [expr {300e-9 * log(30)}] 5e-9
check "latest of core first, node later" {tcl::mathfunc::max {*}[dict values [ladder::startup_settle $times $core $reference [list $early $late] 40e-6]]} [expr {600e-9 * log(30)}] 5e-9
check "latest of node first, core later" {tcl::mathfunc::max {*}[dict values [ladder::startup_settle $times $core $reference [list $early] 40e-6]]} $core_time 5e-9
check "vcm is followed sample by sample" {dict get [ladder::startup_settle $times $core $reference [list $reference] 40e-6] node1} 0.0 1e-12
check "steady value twice the core's fails" {ladder::startup_settle $times $core $reference [list $early] 80e-6} error
set parked [lmap value $core {expr {0.6 * $value}}]
check "core parked quietly low fails" {ladder::startup_settle $times $parked $reference [list $early] 40e-6} error
set offset [lmap value $reference {expr {$value + 0.03}}]
check "node parked 30 mV off vcm fails" {ladder::startup_settle $times $core $reference [list $early $offset] 40e-6} error
set creeping [lmap time $times value $core {expr {$value * (1 + 0.004 * max($time - 3.5e-6, 0) / 0.5e-6)}}]
check "core creeping 0.4 % in the last 0.5 us fails" {ladder::startup_settle $times $creeping $reference [list $early] 40e-6} error
check "steady value not a number fails" {ladder::startup_settle $times $core $reference [list $early] nan} error
check "no nodes fails" {ladder::startup_settle $times $core $reference {} 40e-6} error
check "unmatched reference fails" {ladder::startup_settle $times $core {1.7 1.7} [list $early] 40e-6} error
check "garbled sample fails" {ladder::startup_settle $times [lreplace $core 100 100 x] $reference [list $early] 40e-6} error
check "span of the last stretch" {ladder::tail_span {0 1 2 3 4} {5 1 2 4 3} 2.0} 2 1e-12
check "span past the samples fails" {ladder::tail_span {0 1 2} {1 1 1} 3.0} error

check "mean of a ramp" {ladder::window_mean {0 1 2 3 4} {0 1 2 3 4} 1 2} 2.0 1e-12
check "mean over part of a sample" {ladder::window_mean {0 1 2} {1 1 3} 0.5 1.0} 1.25 1e-12
check "mean past the samples fails" {ladder::window_mean {0 1 2} {1 1 1} 1.5 1.0} error

check "thermal noise of 1 kOhm at 27 C" {ladder::thermal_ratio 4.0732e-9 1000 27} 1.0 0.001
check "a factor of 2 in density shows" {ladder::thermal_ratio 8.1464e-9 1000 27} 2.0 0.002
check "a temperature below absolute zero fails" {ladder::thermal_ratio 4.0732e-9 1000 -280} error
check "temperature is taken in Celsius" {ladder::thermal_ratio 4.0732e-9 1000 300} 0.7235 0.001

puts "level shifter rest"
set instants {0 1e-6 2e-6 3e-6 4e-6}
check "peak of one signal" {ladder::peak_within $instants {en0 {0 0.1 0.25 0.2 3.0}} 0 3e-6} {en0 0.25}
check "later peak is outside the window" {lindex [ladder::peak_within $instants {en0 {0 0.1 0.25 0.2 3.0}} 0 4e-6] 1} 3.0
check "earlier peak is outside the window" {ladder::peak_within $instants {en0 {0.9 0.1 0.25 0.2 3.0}} 1e-6 3e-6} {en0 0.25}
check "worst of two, higher second" {ladder::peak_within $instants {en0 {0 0.1 0.1 0 0} en5 {0 0.3 0 0 0}} 0 3e-6} {en5 0.3}
check "worst of two, higher first" {ladder::peak_within $instants {en5 {0 0.3 0 0 0} en0 {0 0.1 0.1 0 0}} 0 3e-6} {en5 0.3}
check "a negative peak stays negative" {lindex [ladder::peak_within $instants {atb {-0.4 -0.2 -0.3 -0.5 -0.6}} 0 3e-6] 1} -0.2 1e-12
check "no signals fail" {ladder::peak_within $instants {} 0 3e-6} error
check "a garbled sample fails" {ladder::peak_within $instants {en0 {0 0.1 nan? 0 0}} 0 3e-6} error
check "a short signal fails" {ladder::peak_within $instants {en0 {0 0.1 0}} 0 3e-6} error
check "a window before the samples fails" {ladder::peak_within {1e-6 2e-6} {en0 {0 0}} 0 0.5e-6} error
check "a window between samples fails" {ladder::peak_within $instants {en0 {0 0 0 0 0}} 1.2e-6 1.8e-6} error
check "a reversed window fails" {ladder::peak_within $instants {en0 {0 0 0 0 0}} 3e-6 1e-6} error
check "code 16 from its levels" {ladder::code_from_levels {0.01 0 0.02 0 3.29} 3.3} 16
check "bit 0 is the first level" {ladder::code_from_levels {3.3 0 0 0 0} 3.3} 1
check "code 0 and code 31" {list [ladder::code_from_levels {0 0 0 0 0} 3.0] [ladder::code_from_levels {3 3 3 3 3} 3.0]} {0 31}
check "a level between fails" {ladder::code_from_levels {0 1.6 0 0 0} 3.3} error
check "a garbled level fails" {ladder::code_from_levels {0 0 x 0 0} 3.3} error
check "no levels fail" {ladder::code_from_levels {} 3.3} error
check "a missing supply fails" {ladder::code_from_levels {0 0} {}} error

puts "worst of figures"
check "worst margin" {ladder::worst_min {node1 62.0 node2 48.5 node3 70.1}} {node2 48.5}
check "worst margin, other order" {ladder::worst_min {node3 70.1 node2 48.5 node1 62.0}} {node2 48.5}
check "garbled margin fails" {ladder::worst_min {node1 62.0 node2 none}} error
check "no margins fail" {ladder::worst_min {}} error


puts "data files"
set handle [open [file join $folder good.data] w]
puts $handle " 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5"
close $handle
set handle [open [file join $folder bad.data] w]
puts $handle " 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9"
close $handle
check "two vectors" {lindex [ladder::read_wrdata [file join $folder good.data] 2] 2 1} 2.5
check "short row fails" {ladder::read_wrdata [file join $folder bad.data] 2} error
check "missing file fails" {ladder::read_wrdata [file join $folder none.data] 2} error

puts "Tian probe"
set probed [ladder::tian_probe [ladder::slurp [file join $cases integrator_probe.spice]] integrator9 9]
check "CMFB output renamed" {regexp {xcmfb outp outn vcm vcmfb_drive vbn vbpc pd pd_b vdda vss cmfb} $probed} 1
check "probe inside its subcircuit" {regexp {vtian vcmfb vcmfb_drive dc 0 ac \{tian_v_9\}\nitian 0 vcmfb dc 0 ac \{tian_i_9\}\n\.ends integrator9} $probed} 1
check "other subcircuit untouched" {regexp {\.subckt other.*vcmfb_drive} $probed} 0
check "missing subcircuit fails" {ladder::tian_probe [ladder::slurp [file join $cases integrator_probe.spice]] integrator7 7} error
set deck [ladder::slurp [file join $cases tian_loop.sp]]
set deck [string map [list "* tian control" [ladder::tian_control case x y vtian loop]] $deck]
set path [file join $folder tian_loop.sp]
set handle [open $path w]
puts -nonewline $handle $deck
close $handle
set margin {}
catch {set margin [dict get [ladder::values [ladder::run_spice $path]] pm_loop]}
check "phase margin of a known loop" {set margin} 19.93 0.3
catch {set dc [dict get [ladder::values [ladder::slurp [file rootname $path].log]] dc_gain_loop]}
check "loop gain of a known loop at 10 kHz" {set dc} [expr {99 / hypot(1, 0.1)}] 0.05

puts "common-mode steps"
set env(SIGNOFF_NETLIST) [file join $cases integrator_probe.spice]
set probes [ladder::probe_swaps]
check "five levels probed" {dict size $probes} 5
check "node 3 probe in its own copy" {regexp {vtian vcmfb vcmfb_drive dc 0 ac \{tian_v_3\}} [ladder::slurp [dict get $probes integrator3.spice]]} 1
check "no extracted level in a schematic netlist" {ladder::netlist_levels} {}

puts "extracted levels"
set env(SIGNOFF_NETLIST) [file join $cases cells_flat.spice]
check "extracted level found" {ladder::netlist_levels} integrator1
check "extracted instance in the ladder" {ladder::flat_instances} xdut.xnode1
set probes [ladder::probe_swaps]
check "extracted level probed in a netlist copy" {lsort [dict keys $probes]} {SIGNOFF_NETLIST integrator2.spice integrator3.spice integrator4.spice integrator5.spice}
set flat [ladder::slurp [dict get $probes SIGNOFF_NETLIST]]
check "OTA loads keep vcmfb" {regexp {X2 xterm_outn_load vcmfb vdda} $flat} 1
check "CMFB diode moves to the drive side" {regexp {X3 xcmfb_ref_mid vcmfb_drive vdda} $flat} 1
check "CMFB output moves to the drive side" {regexp {X5 vcmfb_drive vcm} $flat} 1
check "wiring capacitance moves to the drive side" {regexp {C0 vcmfb_drive vss} $flat} 1
check "probe closes the extracted level" {regexp {itian 0 vcmfb dc 0 ac \{tian_i_1\}\n\.ends} $flat} 1
check "other level untouched" {regexp {X0 xforward_outn_load vcmfb vdda} $flat} 1
check "extracted level held flat" {ladder::flat_levels} integrator1

puts "extracted level with a low-pass to its load gates"
set text [ladder::slurp [file join $cases cells_flat_slow.spice]]
check "nets behind the low-pass" {lsort [ladder::slow_gate_nets $text integrator1]} {slow_mid vcmfb_slow xcmfb_sense_top}
set lowpass [ladder::tian_probe_flat $text integrator1 1 {xin xterm}]
check "low-pass stays with the loads" {regexp {X2 vcmfb slow_mid vss rppd} $lowpass} 1
check "load beside the low-pass keeps vcmfb" {regexp {X0 xin_outn_load vcmfb vdda} $lowpass} 1
check "CMFB output moves beside a low-pass" {regexp {X5 vcmfb_drive vcm} $lowpass} 1
check "other resistor on vcmfb moves to the drive side" {regexp {X6 xin_xrdeg_a vcmfb_drive vss rppd} $lowpass} 1
check "no low-pass in a level without one" {ladder::slow_gate_nets $text integrator9} {}

puts "schematic levels in the netlist"
set env(SIGNOFF_NETLIST) [file join $cases cells_schematic.spice]
check "schematic level held" {ladder::netlist_levels} integrator1
check "schematic level not flat" {ladder::flat_levels} {}
check "no flat instance on schematic" {ladder::flat_instances} {}
set probes [ladder::probe_swaps]
check "schematic level probed in a netlist copy" {lsort [dict keys $probes]} {SIGNOFF_NETLIST integrator2.spice integrator3.spice integrator4.spice integrator5.spice}
set held [ladder::slurp [dict get $probes SIGNOFF_NETLIST]]
check "CMFB output moves to the drive side" {regexp {xcmfb outp outn vcm vcmfb_drive vbn} $held} 1
check "OTA keeps vcmfb" {regexp {xin inp inn outp outn vcmfb vbn} $held} 1
check "probe closes the schematic level" {regexp {itian 0 vcmfb dc 0 ac \{tian_i_1\}\n\.ends integrator1} $held} 1
set unnamed [ladder::tian_probe_flat ".subckt integrator1 a b\nX0 net_135_21_325_82 vcmfb vdda vdda sg13_hv_pmos w=8u l=1u\nX1 vdda vcmfb net_38_2 vdda sg13_hv_pmos w=8u l=1u\nX2 vdda vcmfb xcmfb_ref_mid vdda sg13_hv_pmos w=8u l=1u\nX3 net_7 vcmfb vss vss sg13_hv_nmos w=8u l=1u\n.ends" integrator1 1 {xin}]
check "load with an unnamed drain keeps vcmfb" {regexp {X0 net_135_21_325_82 vcmfb vdda} $unnamed} 1
check "load with its ends swapped keeps vcmfb" {regexp {X1 vdda vcmfb net_38_2} $unnamed} 1
check "CMFB diode beside unnamed loads moves" {regexp {X2 vdda vcmfb_drive xcmfb_ref_mid} $unnamed} 1
check "unnamed NMOS on vcmfb is no load" {regexp {X3 net_7 vcmfb_drive vss} $unnamed} 1

puts "nodesets from a start-up state"
set raw [file join $folder start.ic]
set lines {}
for {set index 0} {$index < 10} {incr index} {
    lappend lines ".ic v(xdut.net$index) = 1.$index"
}
lappend lines ".ic v(xdut.xload.dt) = 0" ".ic v(xdut.xin_xrdeg_a_main_bit3) = 0.2" ".ic v(outp) = 1.75"
set handle [open $raw w]
puts $handle [join $lines \n]
close $handle
set written [ladder::slurp [ladder::nodeset_file $raw [file join $folder start.nodeset]]]
check "node voltage kept as a nodeset" {regexp {\.nodeset v\(outp\)=1\.75\n} $written} 1
check "every plain net kept" {llength [regexp -all -inline {\.nodeset} $written]} 11
check "thermal node left out" {string first xload.dt $written} -1
check "net inside a trim DAC left out" {string first xrdeg $written} -1
set handle [open $raw w]
puts $handle ".ic v(outp) = 1.75\n.ic v(outn) 1.74"
close $handle
check "a few or garbled voltages fail" {ladder::nodeset_file $raw [file join $folder start.nodeset]} error
check "missing state fails" {ladder::nodeset_file [file join $folder none.ic] [file join $folder start.nodeset]} error

puts "block deck hint from the filter's"
set lines {".nodeset v(outp)=1.7" ".nodeset v(xdut.vbn)=0.8" ".nodeset v(xdut.xnode2.xforward.outn_load)=2.9" ".nodeset v(xdut.xnode2.xcmfb.tail)=0.3" ".nodeset v(xdut.xnode2.vcmfb)=2.2"}
for {set index 0} {$index < 8} {incr index} {
    lappend lines ".nodeset v(xdut.xnode1.net_$index)=1.$index"
}
set handle [open [file join $folder filter.nodeset] w]
puts $handle [join $lines \n]
close $handle
set written [ladder::slurp [ladder::block_deck_hint [file join $folder filter.nodeset] [file join $folder block.nodeset]]]
check "filter net loses its prefix" {regexp {\.nodeset v\(vbn\)=0\.8} $written} 1
check "top-level fixture net left out" {regexp {v\(outp\)} $written} 0
check "node 2's OTA lends the lone OTA its voltage" {regexp {\.nodeset v\(xota\.outn_load\)=2\.9} $written} 1
check "node 2's CMFB lends the lone CMFB its voltage" {regexp {\.nodeset v\(xota_cmfb\.tail\)=0\.3} $written} 1
check "node 2's vcmfb lends the lone OTA's" {regexp {\.nodeset v\(ota_vcmfb\)=2\.2} $written} 1
set handle [open [file join $folder filter.nodeset] w]
puts $handle ".nodeset v(outp)=1.7\n.nodeset v(xdut.vbn) 0.8"
close $handle
check "a hint with no filter nets fails" {ladder::block_deck_hint [file join $folder filter.nodeset] [file join $folder block.nodeset]} error

puts "hints for unnamed load drains"
set env(SIGNOFF_NETLIST) [file join $cases cells_flat_unnamed.spice]
set text [ladder::slurp $env(SIGNOFF_NETLIST)]
check "unnamed load drains found, either way round" {ladder::unnamed_loads $text integrator1} {net_135_21_325_82 net_38_2}
check "no unnamed loads in another level" {ladder::unnamed_loads $text integrator9} {}
set degenerated ".subckt integrator1 a b\nX0 net_1_2 vcmfb net_3_4 vdda sg13_hv_pmos w=8u l=1u\nX1 net_3_4 vdda vss rppd l=9u w=1u m=4\nX2 net_5 vcmfb net_6 vdda sg13_hv_pmos w=8u l=1u\nX3 vdda net_5 vss rppd l=9u w=1u m=4\nX4 net_7 vcmfb net_8 vdda sg13_hv_pmos w=8u l=1u\n.ends"
check "degenerated load drains found, either way round" {ladder::unnamed_loads $degenerated integrator1} {net_1_2 net_6}
check "degenerated load keeps vcmfb" {regexp {X0 net_1_2 vcmfb net_3_4} [ladder::tian_probe_flat $degenerated integrator1 1 {xin}]} 1
check "PMOS with neither end on vdda is no load" {regexp {X4 net_7 vcmfb_drive net_8} [ladder::tian_probe_flat $degenerated integrator1 1 {xin}]} 1
check "unnamed drains hinted in node 1" {ladder::unnamed_load_nodes $text 2.87} {{.ic v(xdut.xnode1.net_135_21_325_82) = 2.87} {.ic v(xdut.xnode1.net_38_2) = 2.87}}
check "load drain voltage read from a block hint" {dict get [ladder::ic_values ".ic v(xota.outn_load) = 2.8793\n.ic v(xota.outp_load) = 2.88"] xota.outn_load} 2.8793
check "garbled hint line is skipped" {dict size [ladder::ic_values ".ic v(xota.outn_load) 2.8793\n.ic v(a) = 1"]} 1
set env(SIGNOFF_NETLIST) [file join $cases cells_schematic.spice]
check "no unnamed drains hinted on schematic" {ladder::unnamed_load_nodes [ladder::slurp $env(SIGNOFF_NETLIST)] 2.87} {}
check "no loads fails" {ladder::tian_probe_flat [ladder::slurp [file join $cases cells_flat.spice]] integrator1 1 {xfeedback}} error
check "missing level fails" {ladder::tian_probe_flat [ladder::slurp [file join $cases cells_flat.spice]] integrator7 7 {xin}} error
check "net inside an extracted level" {ladder::inner_net xdut.xnode1.xin xrdeg.a_main_bit3 {xdut.xnode1}} xdut.xnode1.xin_xrdeg_a_main_bit3
check "net inside a hand-written level" {ladder::inner_net xdut.xnode2.xin xrdeg.mid {xdut.xnode1}} xdut.xnode2.xin.xrdeg.mid
check "CMFB net inside an extracted level" {ladder::inner_net xdut.xnode1.xcmfb ref_mid {xdut.xnode1}} xdut.xnode1.xcmfb_ref_mid
set env(SIGNOFF_NETLIST) [file join $cases integrator_probe.spice]
set sources [split [ladder::step_sources {{xdut.n1p xdut.n1n} {outp outn}} 0.3e-6 0.5e-6 5e-6] \n]
check "two sides of two nodes" {llength $sources} 4
check "first node steps at the start" {lindex $sources 1} "istep1n 0 xdut.n1n dc 0 pwl(0 0 3e-07 0 3.01e-07 5e-06)"
check "second node one spacing later" {lindex $sources 2} "istep2p 0 outp dc 0 pwl(0 0 8e-07 0 8.01e-07 5e-06)"
check "spacing shorter than the edge fails" {ladder::step_sources {{a b}} 0.3e-6 0.5e-9 5e-6} error

# Second-order step of 10 mV from 1.7 V at 0.1 us, 20 MHz natural frequency
proc stepped {zeta {size 0.01} {extra {}}} {
    set times {}
    set values {}
    set omega [expr {2 * acos(-1) * 20e6}]
    for {set index 0} {$index <= 1200} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set value 1.7
        if {$time > 0.1e-6} {
            set t [expr {$time - 0.1e-6}]
            if {$zeta >= 1} {
                set response [expr {1 - exp(-$omega * $t) * (1 + $omega * $t)}]
            } else {
                set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
                set response [expr {1 - exp(-$zeta * $omega * $t) * (cos($damped * $t) + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $t))}]
            }
            set value [expr {1.7 + $size * $response}]
            foreach {amplitude rate} $extra {
                set value [expr {$value + $size * $amplitude * exp($rate * $t) * sin(2 * acos(-1) * 9e6 * $t)}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
lassign [stepped 1.0] times values
set response [ladder::step_response $times $values 0.1e-6 0.6e-6]
check "step of a critically damped node" {dict get $response step} 0.01 1e-5
check "no overshoot when critically damped" {dict get $response overshoot_pct} 0.0 0.1
check "critically damped node settles" {ladder::step_fault $response 1 50e-6} ""
lassign [stepped 0.2] times values
set response [ladder::step_response $times $values 0.1e-6 0.6e-6]
check "overshoot at a damping of 0.2" {dict get $response overshoot_pct} [expr {100 * exp(-acos(-1) * 0.2 / sqrt(1 - 0.04))}] 1.0
check "decay at a damping of 0.2" {dict get $response decay} [expr {exp(-acos(-1) * 0.2 / sqrt(1 - 0.04))}] 0.01
check "damping of 0.2 fails" {string match "*poorly damped*" [ladder::step_fault $response 1 50e-6]} 1
lassign [stepped 0.35] times values
check "damping of 0.35 fails" {string match "*poorly damped*" [ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6]} 1
lassign [stepped 0.45] times values
check "damping of 0.45 settles" {ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6} ""
lassign [stepped 0.6] times values
check "damping of 0.6 settles" {ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6} ""

# Real poles and a zero: 45 % overshoot and no swing back
set times {}
set values {}
for {set index 0} {$index <= 1200} {incr index} {
    set time [expr {$index * 0.5e-9}]
    set x [expr {max(0.0, $time - 0.1e-6) * 2 * acos(-1) * 20e6}]
    lappend times $time
    lappend values [expr {1.7 + ($time > 0.1e-6 ? 0.01 * (1 + exp(-$x) * (2 * $x - 1)) : 0)}]
}
set response [ladder::step_response $times $values 0.1e-6 0.6e-6]
check "overshoot of real poles and a zero" {dict get $response overshoot_pct} [expr {200 * exp(-1.5)}] 0.5
check "real poles and a zero settle" {ladder::step_fault $response 1 50e-6} ""
lassign [stepped 0.6 -0.01] times values
set response [ladder::step_response $times $values 0.1e-6 0.6e-6]
check "falling step" {dict get $response step} -0.01 1e-5
check "falling step against the current fails" {string match "*against*" [ladder::step_fault $response 1 50e-6]} 1
check "falling step with the current settles" {ladder::step_fault $response -1 50e-6} ""
lassign [stepped 1.0 0.01 {0.2 0}] times values
check "sustained oscillation fails" {string match "*not settled*" [ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6]} 1
lassign [stepped 1.0 0.01 {0.008 0}] times values
check "small sustained oscillation fails" {string match "*not settled*" [ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6]} 1
lassign [stepped 1.0 0.01 {0.01 1e7}] times values
check "growing oscillation fails" {string match "*not settled*" [ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6]} 1
lassign [stepped 1.0 20e-6] times values
check "a step too small to read fails" {string match "*too small*" [ladder::step_fault [ladder::step_response $times $values 0.1e-6 0.6e-6] 1 50e-6]} 1
check "window past the samples fails" {ladder::step_response $times $values 0.1e-6 0.7e-6} error
check "window from the first sample fails" {ladder::step_response $times $values 0 0.5e-6} error
check "garbled response fails" {ladder::step_fault {step 0.01 overshoot_pct 3 decay none ripple_pct 1} 1 50e-6} error
check "response without decay fails" {ladder::step_fault {step 0.01 overshoot_pct 3 ripple_pct 1} 1 50e-6} error
check "largest error" {ladder::worst_abs {node1 3.0 node2 -12.5 node3 5.0}} {node2 -12.5}
check "largest error, other order" {ladder::worst_abs {node3 5.0 node2 -12.5 node1 3.0}} {node2 -12.5}
check "garbled error fails" {ladder::worst_abs {node1 3.0 node2 nan?}} error

puts "register waveforms"
check "PWL source lines" {ladder::pwl_line vsle sle_drive {0 0 1e-6 1.2}} "vsle sle_drive 0 pwl(\n+ 0 0\n+ 1e-06 1.2\n+ )"
set waves [ladder::serial_pwl {0xB0 0x00 0xE0} {1e-6 3e-6 5e-6} 100e-9 1.2]
check "words read back" {ladder::serial_words $waves 1.2} {{176 8} {0 8} {224 8}}
check "MSB goes first" {ladder::pwl_value [dict get $waves sdi] 1.06e-6} 1.2
check "LSB goes last" {ladder::pwl_value [dict get $waves sdi] 1.76e-6} 0 1e-9
check "strobe after the eighth clock" {expr {[lindex [dict get $waves sle] 2] > 1.75e-6 && [lindex [dict get $waves sle] 2] < 1.9e-6}} 1
set swapped [ladder::serial_pwl {0x0B} {1e-6} 100e-9 1.2]
check "nibbles are not swapped" {lindex [ladder::serial_words $swapped 1.2] 0 0} 11
check "overlapping words fail" {ladder::serial_pwl {0x80 0x90} {1e-6 1.5e-6} 100e-9 1.2} error
check "a word over a byte fails" {ladder::serial_pwl {256} {1e-6} 100e-9 1.2} error

puts "register flow reports"
set session "flow: timing\nsetup_slack_slow_ns = 29.4606\nhold_slack_slow_ns = -0.0120\n"
check "reads a slack" {flow::figure $session setup_slack_slow_ns} 29.4606 1e-9
check "keeps the sign of a slack" {flow::figure $session hold_slack_slow_ns} -0.012 1e-9
check "missing slack fails" {flow::figure $session setup_slack_fast_ns} error
check "garbled slack fails" {flow::figure "hold_slack_fast_ns = INF?\n" hold_slack_fast_ns} error
check "route count" {flow::route_errors "\{\"detailedroute__route__wirelength\": 912, \"detailedroute__route__drc_errors\": 3, \"x\": 1\}"} 3
check "final route count, not an iteration's" {flow::route_errors "\{\"detailedroute__route__drc_errors__iter:0\": 22,\n\"detailedroute__route__drc_errors\": 0,\n\"x\": 1\}"} 0
check "route count at the end" {flow::route_errors "\{\"detailedroute__route__drc_errors\": 0\}"} 0
check "route report without the count fails" {flow::route_errors "\{\"globalroute__antenna_diodes_count\": 0\}"} error
check "garbled route count fails" {flow::route_errors "\{\"detailedroute__route__drc_errors\": 3x\}"} error
set arrivals "(sle ^) r 50.24:50.27 f ---:---\n(sle v) r ---:--- f 100.24:100.27\n"
check "rising edge of the clock, late" {lindex [flow::arrivals $arrivals sle ^] 1} 50.27 1e-9
check "falling edge of the clock, early" {lindex [flow::arrivals $arrivals sle v] 0} 100.24 1e-9
set both "(sle ^) r 50.89:50.98 f 50.43:50.91\n"
check "earliest of both output edges" {lindex [flow::arrivals $both sle ^] 0} 50.43 1e-9
check "latest of both output edges" {lindex [flow::arrivals $both sle ^] 1} 50.98 1e-9
set both "(sle ^) r 50.43:50.91 f 50.89:50.98\n"
check "earliest of both output edges, other order" {lindex [flow::arrivals $both sle ^] 0} 50.43 1e-9
check "latest of both output edges, other order" {lindex [flow::arrivals $both sle ^] 1} 50.98 1e-9
check "other clock is not read" {flow::arrivals "(sclk ^) r 0.24:0.27 f ---:---\n" sle ^} error
check "edge with no arrival fails" {flow::arrivals "(sle ^) r ---:--- f ---:---\n" sle ^} error
check "garbled arrival fails" {flow::arrivals "(sle ^) r 50.2:abc f ---:---\n" sle ^} error

puts "model"
set omega [expr {2 * acos(-1) * 20e6}]
set blocks [dict create gm_re 400e-6 gm_im -4e-6 go_re 1e-6 go_im 0 input_im [expr {$omega * 50e-15}] \
    node1_re 403e-6 node1_im [expr {$omega * 2e-12 - 4e-6}] node2_re 2e-6 node2_im [expr {$omega * 5e-12}] \
    node3_re 2e-6 node3_im [expr {$omega * 6e-12}] node4_re 3e-6 node4_im [expr {$omega * 10e-12}] \
    node5_re 403e-6 node5_im [expr {$omega * 1e-12 - 4e-6}]]
set params [ladder::block_params $blocks 20e6]
check "Gm is the real part" {dict get $params gm} 400e-6 1e-12
check "go is the real part" {dict get $params go} 1e-6 1e-12
check "Gm lag as a delay" {expr {[dict get $params gm_delay] * 1e12}} 79.577 0.01
check "node 2 capacitance from its admittance" {expr {[dict get $params c2] * 1e12}} 5.0 1e-6
check "node 4 capacitance from its admittance" {expr {[dict get $params c4] * 1e12}} 10.0 1e-6
check "node 1 capacitance without its terminating Gm" {expr {[dict get $params c1] * 1e12}} 2.0 1e-6
check "node 5 capacitance without its terminating Gm" {expr {[dict get $params c5] * 1e12}} 1.0 1e-6
check "input capacitance" {expr {[dict get $params c_input] * 1e15}} 50.0 1e-6
check "probe frequency scales the capacitance" {expr {[dict get [ladder::block_params $blocks 10e6] c3] * 1e12}} 12.0 1e-6
check "missing node admittance fails" {ladder::block_params [dict remove $blocks node3_im] 20e6} error
check "garbled admittance fails" {ladder::block_params [dict replace $blocks node2_im nan?] 20e6} error
check "negative capacitance fails" {ladder::block_params [dict replace $blocks node4_im -1e-3] 20e6} error
check "negative Gm fails" {ladder::block_params [dict replace $blocks gm_re -400e-6] 20e6} error
check "negative go fails" {ladder::block_params [dict replace $blocks go_re -1e-6] 20e6} error
check "zero probe frequency fails" {ladder::block_params $blocks 0} error
set leads [ladder::node_leads [dict create gm 400e-6 go 1e-6 c1 2e-12 c2 5e-12 c3 6e-12 c4 10e-12 c5 2e-12 \
    g1 [expr {403e-6 + $omega * $omega * 2e-12 * 20e-12}] g2 [expr {2e-6 + $omega * $omega * 5e-12 * 150e-12}] \
    g3 2e-6 g4 [expr {3e-6 + $omega * $omega * 10e-12 * 100e-12}] g5 403e-6] 20e6]
check "lead of a series resistor at node 2" {expr {[dict get $leads lead2] * 1e12}} 150.0 1e-6
check "lead at node 4 after three output conductances" {expr {[dict get $leads lead4] * 1e12}} 100.0 1e-6
check "lead at node 1 after its terminating Gm" {expr {[dict get $leads lead1] * 1e12}} 20.0 1e-6
check "no lead where only the outputs load the node" {expr {[dict get $leads lead3] * 1e12}} 0.0 1e-6
check "terminated node without a resistor" {expr {[dict get $leads lead5] * 1e12}} 0.0 1e-6
check "node lead at another probe frequency" {expr {[dict get [ladder::node_leads [dict replace $leads g3 [expr {2e-6 + 1e-6}]] 10e6] lead3] * 1e12}} [expr {1e-6 / (pow(2 * acos(-1) * 10e6, 2) * 6e-12) * 1e12}] 1e-6
check "missing node conductance fails" {ladder::node_leads [dict remove $leads g2] 20e6} error
check "garbled node conductance fails" {ladder::node_leads [dict replace $leads g3 nan?] 20e6} error
check "lead too large for the model fails" {ladder::node_leads [dict replace $leads g2 1e-3] 20e6} error
check "zero probe frequency fails the leads" {ladder::node_leads $leads 0} error
set control [ladder::block_control 20e6]
check "eight block measurements" {llength [regexp -all -inline {ac lin 1 20e6 20e6} $control]} 8
check "Gm from the held outputs" {regexp {alterparam gm_ac = 1\nreset\nac lin 1 20e6 20e6\nlet admittance = 1 \* \(i\(vota_outp\) - i\(vota_outn\)\)} $control} 1
check "node current drawn from its source" {regexp {let admittance = -1 \* \(i\(vnode3p\) - i\(vnode3n\)\)} $control} 1

# Run the block measurements on resistors and capacitors of known value
set env(SIGNOFF_DIR) [file join $ladder::root build tests blocks]
set deck [ladder::write_deck block_control [join [list "* block control" \
    ".param gm_ac=0 go_ac=0 in_ac=0 node1_ac=0 node2_ac=0 node3_ac=0 node4_ac=0 node5_ac=0" \
    "vota_outp a 0 dc 0 ac {go_ac/2}" "vota_outn b 0 dc 0 ac {go_ac/2} 180" "ra a 0 1k" "rb b 0 1k" \
    "vinp c 0 dc 0 ac {in_ac/2}" "vinn d 0 dc 0 ac {in_ac/2} 180" "cc c 0 1p" "cd d 0 1p" \
    "vnode1p e 0 dc 0 ac {node1_ac/2}" "vnode1n f 0 dc 0 ac {node1_ac/2} 180" "re e 0 2k" "rf f 0 2k" \
    "vnode2p g 0 0" "vnode2n h 0 0" "vnode3p i 0 0" "vnode3n j 0 0" "vnode4p k 0 0" "vnode4n l 0 0" \
    "vnode5p m 0 0" "vnode5n n 0 0" ".control" [ladder::block_control 20e6] ".endc" ".end"] \n]]
set measured [ladder::values [ladder::run_spice $deck]]
check "output conductance of 1 kOhm per side" {dict get $measured go_re} 1e-3 1e-9
check "input admittance of 1 pF per side" {expr {[dict get $measured input_im] / $omega * 1e12}} 1.0 1e-4
check "node conductance of 2 kOhm per side" {dict get $measured node1_re} 0.5e-3 1e-9
check "every block value is echoed" {dict size $measured} 16
unset env(SIGNOFF_DIR)
check "model error" {ladder::model_error_pct 19.0 20.0} 5.0 1e-9
check "model error, other order" {ladder::model_error_pct 20.0 19.0} 5.26316 1e-4
check "garbled cutoff fails the error" {ladder::model_error_pct 19.0 nan?} error
check "zero cutoff fails the error" {ladder::model_error_pct 19.0 0} error

# Run the model on the ideal ladder of the architecture
set env(SIGNOFF_DIR) [file join $ladder::root build tests model]
set ideal [dict create gm 400e-6 go 0 gm_delay 0 c1 1.97e-12 c2 5.15e-12 c3 6.37e-12 c4 10.30e-12 c5 0.97e-12 c_input 1e-15 vcm 1.7 \
    lead1 0 lead2 0 lead3 0 lead4 0 lead5 0]
check "ideal ladder has a 20 MHz cutoff" {expr {[ladder::model_cutoff $ideal 1e-9] / 1e6}} 20.0 0.05
set doubled $ideal
foreach name {c1 c2 c3 c4} {
    dict set doubled $name [expr {2 * [dict get $ideal $name]}]
}
dict set doubled c5 [expr {2 * 1.97e-12 - 1e-12}]
check "doubled capacitance halves the cutoff" {expr {[ladder::model_cutoff $doubled 1e-9] / 1e6}} 10.0 0.05
check "Gm delay raises the cutoff" {expr {[ladder::model_cutoff [dict replace $ideal gm_delay 100e-12] 1e-9] > 20.2e6}} 1
set cancelled [dict replace $ideal gm_delay 100e-12]
foreach node {1 2 3 4 5} {
    dict set cancelled lead$node 100e-12
}
check "node leads cancel an equal Gm delay" {expr {[ladder::model_cutoff $cancelled 1e-9] / 1e6}} 20.0 0.05
check "leads at nodes 2 to 4 lower the cutoff" {expr {[ladder::model_cutoff [dict replace $ideal lead2 150e-12 lead3 150e-12 lead4 150e-12] 1e-9] < 19.8e6}} 1
check "missing node lead fails" {ladder::model_cutoff [dict remove $ideal lead4] 1e-9} error
check "inverted Gm fails the tone bench" {ladder::model_cutoff [dict replace $ideal gm -400e-6] 1e-9} error
check "missing model parameter fails" {ladder::model_cutoff [dict remove $ideal c3] 1e-9} error

# Measure the delay of two 1 ns RC sections
set deck [ladder::write_deck delay_rc [join [list "* RC delay" \
    "vinp inp 0 dc 0 ac 0.5" "vinn inn 0 dc 0 ac 0.5 180" \
    "rp inp outp 1k" "cp outp 0 1p" "rn inn outn 1k" "cn outn 0 1p" \
    ".control" "ac dec 40 1e5 1e8" [ladder::delay_control 2e7] ".endc" ".end"] \n]]
set delays [ladder::values [ladder::run_spice $deck]]
check "RC delay at 100 kHz" {expr {[dict get $delays delay_low] * 1e9}} 1.0 0.01
check "RC delay is largest at 100 kHz" {expr {[dict get $delays delay_max] * 1e9}} 1.0 0.01
check "garbled cutoff fails the group delay" {ladder::group_delay 16 "" nan?} error
check "cutoff below 100 kHz fails the group delay" {ladder::group_delay 16 "" 5e4} error
unset env(SIGNOFF_DIR)

puts "records"
set records [file join $ladder::root build tests records]
file delete -force $records
proc record_run {folder corner run text} {
    set dir [file join $folder $corner spec model $run]
    file mkdir $dir
    set handle [open [file join $dir command.log] w]
    puts $handle $text
    close $handle
}
set figures "f3db_transistor_mhz = 20.1\nf3db_model_mhz = 20.2\nf3db_error_pct = 0.5\ngroup_delay_ns = 26.1\ngroup_delay_max_ns = 42.3"
record_run $records records_tt records_tt_temp_10.0 "code = 15\n$figures"
record_run $records records_tt records_tt_temp_-5.0 "code = 13\n$figures"
record_run $records typical typical "\[16:00:00\] progress\ncode = 16\n$figures"
set rows [ladder::records_rows $records {typical records_tt} {typical 27}]
check "records in corner order" {lmap row $rows {lindex $row 0}} {typical records_tt records_tt}
check "records sorted by temperature" {lmap row $rows {lindex $row 1}} {27 -5.0 10.0}
check "code read per run" {lmap row $rows {lindex $row 2}} {16 13 15}
check "corner without runs fails" {ladder::records_rows $records {records_ss} {}} error
check "run without a temperature fails" {ladder::records_rows $records {typical} {}} error
record_run $records records_ff records_ff_temp_0.0 "code = 4\nf3db_transistor_mhz = 20.1"
check "run missing a figure fails" {ladder::records_rows $records {records_ff} {}} error
set table [file join $records table.md]
ladder::records_table $rows $table "make model-records"
check "record table row" {lindex [split [ladder::slurp $table] \n] 7} "| records_tt | -5 | 13 | 20.100 | 20.200 | 0.50 | 26.10 | 42.30 |"

puts "plot data"
set scratch [file join [ladder::run_dir] plot_tests]
file mkdir $scratch

# Write a file of lines as given
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

set rows [plot::cutoff_rows {{16.2e6 41.0} {16.6e6 42.5} {17.0e6 44.0}}]
check "cutoff of code 1 in MHz" {lindex $rows 1 1} 16.6 1e-9
check "codes count from 0" {lmap row $rows {lindex $row 0}} {0 1 2}
check "attenuation kept" {lindex $rows 2 2} 44.0 1e-9
check "zero cutoff fails" {plot::cutoff_rows {{16.2e6 41.0} {0 40.0}}} error
check "garbled cutoff fails" {plot::cutoff_rows {{16.2e6 41.0} {nan? 40.0}}} error
set table [plot::write_table [file join $scratch cutoff.data] $rows "code, cutoff, attenuation"]
check "table reads back" {lindex [plot::read_table $table 3] 2 1} 17.0 1e-9
check "table skips its header" {llength [plot::read_table $table 3]} 3
check "table of the wrong width fails" {plot::read_table $table 2} error
check "ragged rows fail" {plot::write_table [file join $scratch ragged.data] {{1 2} {3}}} error
check "garbled row fails" {plot::write_table [file join $scratch garbled.data] {{1 2} {3 x}}} error
check "no rows fail" {plot::write_table [file join $scratch empty.data] {}} error
check "missing table fails" {plot::read_table [file join $scratch absent.data] 2} error

puts "passband peaking"
set bump [scratch_file bump.data "1e5 -0.05\n1e6 -0.05\n1e7 0.10\n1.2e7 0.12\n1.5e7 0.07\n2e7 -3.05\n3e7 -10.0"]
check "bump above the 100 kHz gain" {ladder::peaking_db $bump 2e7} 0.17 1e-9
set flat [scratch_file flat.data "1e5 -0.05\n1e6 -0.05\n1e7 -0.05\n2e7 -3.05\n3e7 -10.0"]
check "flat passband has no peaking" {ladder::peaking_db $flat 2e7} 0.0 1e-12
set dip [scratch_file dip.data "1e5 -0.05\n1e6 -0.08\n1e7 -0.30\n2e7 -3.05\n3e7 -10.0"]
check "dip below the reference is not peaking" {ladder::peaking_db $dip 2e7} 0.0 1e-12
set late [scratch_file late.data "1e5 -0.05\n1e7 -0.05\n2e7 -3.05\n3e7 0.45\n4e7 -20.0"]
check "bump above the cutoff is not counted" {ladder::peaking_db $late 2e7} 0.0 1e-12
check "the same bump below a higher cutoff" {ladder::peaking_db $late 3.5e7} 0.5 1e-9
check "missing response fails" {ladder::peaking_db [file join $scratch absent.data] 2e7} error
check "garbled gain fails" {ladder::peaking_db [scratch_file garbled_gain.data "1e5 -0.05\n1e7 0.1x\n3e7 -10.0"] 2e7} error
check "row without a gain fails" {ladder::peaking_db [scratch_file short_row.data "1e5 -0.05\n1e7\n3e7 -10.0"] 2e7} error
check "garbled cutoff fails the peaking" {ladder::peaking_db $bump nan?} error
check "response not starting at 100 kHz fails" {ladder::peaking_db [scratch_file late_start.data "1e6 -0.05\n1e7 0.1\n3e7 -10.0"] 2e7} error
check "response ending below the cutoff fails" {ladder::peaking_db [scratch_file short.data "1e5 -0.05\n1e7 0.1\n1.5e7 -1.0"] 2e7} error
check "falling frequencies fail" {ladder::peaking_db [scratch_file unsorted.data "1e5 -0.05\n1e7 0.1\n5e6 0.3\n3e7 -10.0"] 2e7} error

set loop [scratch_file loop.data "1e4 100 1e4 -178\n1e6 10 1e6 -95\n1e7 0.1 1e7 -150"]
set rows [plot::loop_rows $loop]
check "loop gain of 100 is 40 dB" {lindex $rows 0 1} 40.0 1e-9
check "loop gain of 0.1 is -20 dB" {lindex $rows 2 1} -20.0 1e-9
check "loop phase kept with its sign" {lindex $rows 1 2} -95.0 1e-9
check "loop frequency kept" {lindex $rows 1 0} 1e6 1e-3
check "loop lines out of step fail" {plot::loop_rows [scratch_file skew.data "1e4 100 1e4 -178\n1e6 10 2e6 -95"]} error
check "zero loop gain fails" {plot::loop_rows [scratch_file zero.data "1e4 100 1e4 -178\n1e6 0 1e6 -95"]} error
check "loop of the wrong width fails" {plot::loop_rows [scratch_file narrow.data "1e4 100\n1e6 10"]} error

set rows [plot::density_rows [scratch_file density.data "1e3 2.5e-8\n1e6 4e-9"]]
check "density in nV per root hertz" {lindex $rows 1 1} 4.0 1e-9
check "density of the first point" {lindex $rows 0 1} 25.0 1e-9
check "negative density fails" {plot::density_rows [scratch_file negative.data "1e3 2.5e-8\n1e6 -4e-9"]} error
check "garbled density fails" {plot::density_rows [scratch_file bad.data "1e3 2.5e-8\n1e6 nan?"]} error
check "one row of density fails" {plot::density_rows [scratch_file short.data "1e3 2.5e-8"]} error
check "missing run folder fails" {plot::corner_dir $scratch trim typical} error

puts "sweep order and side-by-side runs"
set steps [ladder::sweep_steps 16 32]
check "sweep starts at the middle code" {lindex $steps 0} 16
check "upwards and downwards side by side" {lindex $steps 1} {17 15}
check "last step is code 0 alone" {lindex $steps end} 0
check "every code once" {lsort -integer [concat {*}$steps]} [lsort -integer [lsearch -all [lrepeat 32 x] x]]
check "middle out of range fails" {ladder::sweep_steps 32 32} error
set divider "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 @R@\n.control\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end\n"
set decks {}
foreach ohms {3k 1k} name {quarter half} {
    set deck [file join $scratch $name.sp]
    set handle [open $deck w]
    puts $handle [string map [list @R@ $ohms] $divider]
    close $handle
    lappend decks $deck
}
set logs {}
catch {set logs [ladder::run_spice_all $decks]}
check "first of two decks side by side" {ladder::need [ladder::values [lindex $logs 0]] vb} 0.75 1e-6
check "second of two decks side by side" {ladder::need [ladder::values [lindex $logs 1]] vb} 0.5 1e-6
set broken [file join $scratch broken.sp]
set handle [open $broken w]
puts $handle "* broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nlet vb = v(nowhere)\necho \"vb = \$&vb\"\n.endc\n.end"
close $handle
check "a failing deck beside a good one fails" {ladder::run_spice_all [list [lindex $decks 0] $broken]} error
check "a missing deck fails" {ladder::run_spice_all [list [file join $scratch absent.sp]]} error

puts "output load of a composed deck"
set saved [array get ::env SIGNOFF_*]
foreach {name text} [list header.spice "* header\n" load_header.spice "* header\n.param cload=0.8p\n" netlist.spice "* cells\n"] {
    set handle [open [file join $scratch $name] w]
    puts -nonewline $handle $text
    close $handle
}
set ::env(SIGNOFF_HEADER) [file join $scratch header.spice]
set ::env(SIGNOFF_NETLIST) [file join $scratch netlist.spice]
set composed [ladder::compose power 15]
check "default load comes before the header" {expr {[string first ".param cload=1p" $composed] < [string first "header.spice" $composed]}} 1
check "the fixture takes the load as a parameter" {regexp {cloadp outp 0 \{cload\}} [ladder::slurp [file join $ladder::root benches fixture.inc]]} 1
# Run the same order in ngspice, with and without a load in the header
set loads {}
foreach {name header} {plain header.spice at load_header.spice} {
    set deck [file join $scratch load_$name.sp]
    set handle [open $deck w]
    puts $handle "* load\n.param cload=1p\n.include [file join $scratch $header]\nc1 outp 0 {cload}\nv1 outp 0 1\n.control\nop\nlet load = @c1\[capacitance\]\necho \"load = \$&load\"\n.endc\n.end"
    close $handle
    lappend loads $deck
}
set logs {}
catch {set logs [ladder::run_spice_all $loads]}
check "load is 1 pF by default" {ladder::need [ladder::values [lindex $logs 0]] load} 1e-12 1e-18
check "the header's load wins" {ladder::need [ladder::values [lindex $logs 1]] load} 0.8e-12 1e-18
array unset ::env SIGNOFF_*
array set ::env $saved

puts "load range table"
set log [file join $scratch load_run.log]
set handle [open $log w]
puts $handle "\[20:00:00\] trim search\ncode = 15\nf3db_mhz = 20.045\natten60_db = 46.9"
close $handle
check "figures of a run" {dict get [lindex [load::run_figures $log {code f3db_mhz}] 1] f3db_mhz} 20.045
check "a missing figure marks the run failed" {lindex [load::run_figures $log {code span_pct}] 0} failed
set handle [open $log a]
puts $handle "bench trim failed: ngspice failed on sweep16.sp"
close $handle
check "a failed run gives the bench's message" {load::run_figures $log {span_pct}} {failed {bench trim failed: ngspice failed on sweep16.sp}}
check "a missing log marks the run failed" {lindex [load::run_figures [file join $scratch none.log] {code}] 0} failed
check "shift of a lighter load" {load::shift_pct {19.0 20.8 21.5} {18.5 20.0 21.0} 1} 4.0 1e-9
check "shift of a heavier load is negative" {load::shift_pct {18.5 20.0 21.0} {19.0 20.8 21.5} 1} -3.8462 1e-3
check "a code outside the tables fails" {load::shift_pct {19.0 20.8} {18.5 20.0} 2} error
check "a garbled cutoff fails" {load::shift_pct {19.0 x} {18.5 20.0} 1} error
check "CMFB5's worst, code 0 lowest" {load::node5_margin {pm_node5_trimmed 70.1 pm_node5_code0 61.2 pm_node5_code31 66.0}} 61.2
check "CMFB5's worst, code 31 lowest" {load::node5_margin {pm_node5_code31 58.4 pm_node5_trimmed 70.1 pm_node5_code0 61.2}} 58.4
check "CMFB5 without code 31 fails" {load::node5_margin {pm_node5_trimmed 70.1 pm_node5_code0 61.2}} error
check "a garbled margin fails" {load::node5_margin {pm_node5_trimmed 70.1 pm_node5_code0 x pm_node5_code31 66.0}} error

puts "reducing an extraction"
# A device line of the reduced text by its first field
proc reduced_line {text name} {
    foreach line [split $text \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $name} {
            return $line
        }
    }
    error "no line $name"
}
# A parameter of a line as a number
proc param_of {line key} {
    if {![regexp "\\s$key=(\\S+)" $line -> value]} {
        error "no $key in '$line'"
    }
    return [merge::number $value]
}
check "number with a scale letter" {merge::number 0.95p} 0.95e-12 1e-18
check "number with meg" {merge::number 2meg} 2e6 1e-6
check "garbled number fails" {merge::number 1.2x} error
set fingers ".subckt c a b g vss\nX1 a g b vss sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=0.45u pre_layout=0\nX2 b g a vss sg13_hv_nmos ad=10p pd=10u as=20p ps=20u w=5u l=0.45u pre_layout=0\nX3 a b a vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.45u pre_layout=0\nX4 vss vss vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.45u pre_layout=0\n.ends c"
set merged [merge::netlist $fingers test]
check "two fingers become one device" {merge::count [split $merged \n]} 2
check "merged width is the sum" {param_of [reduced_line $merged X1] w} 10e-6 1e-12
check "merged fingers count in ng" {param_of [reduced_line $merged X1] ng} 2 1e-9
check "drain area follows a swapped finger" {param_of [reduced_line $merged X1] ad} 21e-12 1e-18
check "source area follows a swapped finger" {param_of [reduced_line $merged X1] as} 12e-12 1e-18
check "drain perimeter follows a swapped finger" {param_of [reduced_line $merged X1] pd} 21e-6 1e-12
check "another gate is another device" {param_of [reduced_line $merged X3] w} 5e-6 1e-12
check "shorted dummy dropped" {reduced_line $merged X4} error
set reversed [merge::netlist ".subckt c a b g vss\nX2 b g a vss sg13_hv_nmos ad=10p pd=10u as=20p ps=20u w=5u l=0.45u\nX1 a g b vss sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=0.45u\n.ends c" test]
check "areas follow in the other order" {list [param_of [reduced_line $reversed X2] ad] [param_of [reduced_line $reversed X2] as]} {2.1e-11 1.2e-11}
check "another length is another device" {merge::count [split [merge::netlist ".subckt c a b g vss\nX1 a g b vss sg13_hv_nmos w=5u l=0.45u\nX2 a g b vss sg13_hv_nmos w=5u l=1u\n.ends c" test] \n]} 2
set units [merge::netlist ".subckt c a b vss\nX1 a b vss rppd l=1.8u w=2u\nX2 b a vss rppd l=1.8u w=2u\nX3 a b vss rppd l=1.8u w=2u m=2\nX4 a b vss rppd l=3.6u w=2u\nX5 a b a vss sg13_hv_nmos w=1u l=1u\n.ends c" test]
check "parallel resistor units counted in m" {param_of [reduced_line $units X1] m} 4 1e-9
check "a longer resistor stays apart" {param_of [reduced_line $units X4] m} 1 1e-9
check "a garbled parameter fails" {merge::netlist ".subckt c a b vss\nX1 a b a vss sg13_hv_nmos w=1u l\n.ends c" test} error
check "a fractional m fails" {merge::netlist ".subckt c a b vss\nX1 a b vss rppd w=1u l=1u m=1.5\n.ends c" test} error
check "a netlist with no MOSFET fails" {merge::netlist ".subckt c a b\nC1 a b 1f\n.ends c" test} error
check "a missing .ends fails" {merge::netlist "X1 a g b vss sg13_hv_nmos w=1u l=1u" test} error
# Star-mesh: 1 fF to a and 3 fF to b leave 0.75 fF between a and b.
set star [merge::floating "* a\n* b\n* c\n.subckt c a b\nC1 f a 1f\nC2 b f 3f\nRfloat0 f 0 1e15\n.ends c"]
check "floating net leaves a series capacitor" {lindex [regexp -all -inline {\S+} [lsearch -inline [split $star \n] Cstar*]] 3} 0.75e-15 1e-21
check "floating net and its resistor go" {regexp {\mf\M|Rfloat} [lrange [split $star \n] 4 end]} 0
set star [merge::floating "* a\n* b\n* c\n.subckt c a b\nC1 f a 3f\nC2 b f 1f\nRfloat0 f 0 1e15\n.ends c"]
check "series capacitor in the other order" {lindex [regexp -all -inline {\S+} [lsearch -inline [split $star \n] Cstar*]] 3} 0.75e-15 1e-21
set chain [merge::floating "* a\n* b\n* c\n.subckt c a b\nC1 a f1 1f\nC2 f1 f2 1f\nC3 f2 b 1f\nRfloat0 f1 0 1e15\nRfloat1 f2 0 1e15\n.ends c"]
check "two floating nets in a chain" {lindex [regexp -all -inline {\S+} [lsearch -inline [split $chain \n] Cstar*]] 3} [expr {1e-15 / 3}] 1e-21
set kept [merge::floating "* a\n* b\n* c\n.subckt c a b\nC1 f a 1f\nX1 f a b vss sg13_hv_nmos w=1u l=1u\nRfloat0 f 0 1e15\n.ends c"]
check "a net that a device touches stays" {llength [lsearch -all [split $kept \n] {C1 f a 1f}]} 1

puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
