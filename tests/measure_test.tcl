#!/usr/bin/env tclsh
# Tests of the THD, ripple, control linearity, loop margin, polynomial fit and loop settling measurements on
# cases with a known answer.
# A case named in misses.txt that fails is reported as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts thd.tcl]
source [file join $root scripts ripple.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts margins.tcl]
source [file join $root scripts settling.tcl]

set misses {}
if {[file exists [file join $here misses.txt]]} {
    foreach line [split [read [set handle [open [file join $here misses.txt]]]] \n] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {lappend misses $name}
    }
    close $handle
}

set passed 0
set failed 0
set missed {}

proc check {name script} {
    global passed failed misses missed
    if {[catch {uplevel 1 $script} message]} {
        if {$name in $misses} {
            lappend missed $name
            puts "MISS $name (listed): $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

proc case {name} {
    global here
    return [file join $here cases $name]
}

# THD
check thd_known_mix {
    lassign [thd::percent [waveform::signal [case thd_known.txt]] 1e4] value fundamental
    near $value 1.118 0.003
    near $fundamental 100e-6 0.1e-6
}
check thd_pure_sine {
    lassign [thd::percent [waveform::signal [case thd_pure.txt]] 1e4] value
    near $value 0.0 0.001
}
check thd_high_orders {
    lassign [thd::percent [waveform::signal [case thd_high_order.txt]] 1e4] value
    near $value 2.236 0.005
}
check thd_shorter_than_period {
    fails {thd::percent [waveform::signal [case thd_short.txt]] 1e4} "*shorter than one period*"
}
check thd_garbled_line {
    fails {waveform::signal [case thd_garbled.txt]} "*not a number*"
}
check thd_missing_file {
    fails {waveform::signal [case no_such_waveform.txt]} "*cannot read*"
}
check thd_command_line_fails {
    set script [file join $root scripts thd.tcl]
    if {![catch {exec tclsh $script thd_pct [case thd_garbled.txt] 1e4} output]} {
        error "exit 0 on a garbled file: $output"
    }
    set output [exec tclsh $script thd_pct [case thd_known.txt] 1e4]
    if {![regexp {thd_pct = ([0-9.eE+-]+)} $output -> value]} {error "no figure in: $output"}
    near $value 1.118 0.003
}

# ripple
check ripple_known {
    near [expr {1e6 * [ripple::magnitude [case ripple_positive.txt] 1e6]}] 3.0 1e-6
}
check ripple_swapped_polarity {
    set positive [ripple::magnitude [case ripple_positive.txt] 1e6]
    set negative [ripple::magnitude [case ripple_negative.txt] 1e6]
    near [expr {1e6 * $negative}] [expr {1e6 * $positive}] 1e-9
    near [expr {1e6 * $negative}] 3.0 1e-6
}
check ripple_between_points {
    near [expr {1e6 * [ripple::magnitude [case ripple_positive.txt] 1.05e6]}] 3.15 1e-6
}
check ripple_out_of_range {
    fails {ripple::magnitude [case ripple_short.txt] 1e6} "*outside*"
}
check ripple_garbled {
    fails {ripple::magnitude [case ripple_garbled.txt] 1e6} "*not a number*"
}
check ripple_missing_file {
    fails {ripple::magnitude [case no_such_response.txt] 1e6} "*cannot read*"
}

# control linearity
proc pairs_of {name} {
    return [waveform::read [case $name]]
}
check linearity_straight_line {
    near [linearity::percent [pairs_of linearity_straight.txt]] 0.0 1e-9
}
check linearity_bow {
    near [linearity::percent [pairs_of linearity_bow.txt]] 6.4516 0.001
}
check linearity_bow_reversed_order {
    near [linearity::percent [pairs_of linearity_bow_reversed.txt]] 6.4516 0.001
}
check linearity_two_points {
    fails {linearity::percent [pairs_of linearity_two_points.txt]} "*at least three*"
}
check linearity_garbled {
    fails {pairs_of linearity_garbled.txt} "*not a number*"
}

# loop gain margin
proc margin_of {name} {
    return [margins::gain_margin [margins::response [case $name]]]
}
proc margins_command {args} {
    global root
    return [exec tclsh [file join $root scripts margins.tcl] {*}$args]
}
check margin_three_poles {
    near [margin_of loop_6db.txt] 6.0206 0.05
}
check margin_three_poles_half_gain {
    near [margin_of loop_12db.txt] 12.041 0.05
}
check margin_climbs_back_above_unity {
    set margin [margin_of loop_shelf.txt]
    if {$margin > -5.5 || $margin < -6.5} {error "got $margin, expected about -6 dB"}
}
check margin_worst_of_files {
    set text [margins_command gm [case loop_12db.txt] [case loop_6db.txt]]
    if {![regexp {(?n)^gm = (\S+)$} $text -> worst]} {error "no worst line in: $text"}
    near $worst 6.0206 0.05
}
check margin_worst_of_files_reversed {
    set text [margins_command gm [case loop_6db.txt] [case loop_12db.txt]]
    if {![regexp {(?n)^gm = (\S+)$} $text -> worst]} {error "no worst line in: $text"}
    near $worst 6.0206 0.05
}
check margin_garbled {
    fails {margin_of loop_garbled.txt} "*not a number*"
}
check margin_missing_file {
    fails {margin_of no_such_loop.txt} "*cannot read*"
}
check margin_command_line_fails {
    fails {margins_command gm [case loop_garbled.txt]} "*not a number*"
}
check margin_below_unity_from_the_start {
    fails {margins::gain_margin {{1e3 -3.0 0} {1e4 -6.0 -90}}} "*below 0 dB*"
}

# polynomial fit of the model's block transfers
proc cubic_pairs {c0 c1 c2 c3} {
    set pairs {}
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {25e-6 * $k}]
        lappend pairs [list $x [expr {$c0 + $c1 * $x + $c2 * $x * $x + $c3 * $x * $x * $x}]]
    }
    return $pairs
}
check fit_known_cubic {
    lassign [fit::polynomial [cubic_pairs 7e-9 0.5 5.8 51000] 3] c0 c1 c2 c3
    near $c0 7e-9 1e-12
    near $c1 0.5 1e-9
    near $c2 5.8 1e-4
    near $c3 51000 1
}
check fit_reversed_order {
    lassign [fit::polynomial [lreverse [cubic_pairs 0 -2.0 0 0]] 3] c0 c1
    near $c1 -2.0 1e-9
}
check fit_too_few_points {
    fails {fit::polynomial {{0 0} {1 1} {2 4} {3 9}} 3} "*at least 5 points*"
}
check fit_garbled_pair {
    fails {fit::polynomial {{0 0} {1 x} {2 4} {3 9} {4 16}} 3} "*not a pair of numbers*"
}
check fit_all_at_zero {
    fails {fit::polynomial {{0 0} {0 1} {0 2} {0 3} {0 4}} 3} "*x = 0*"
}

# settling of the amplitude loop
proc settling_of {name} {
    return [settling::summary [case $name] 1e4 0.5 0.01]
}
check settling_known_periods {
    lassign [settling_of settling_known.txt] first second third
    near [dict get $first periods] 6 0
    near [dict get $second periods] 6 0
    near [dict get $third periods] 20 0
}
check settling_known_errors {
    lassign [settling_of settling_known.txt] first second third
    near [dict get $first error_pct] 0.039 0.001
    near [dict get $second error_pct] 0.3 0.001
    near [dict get $third error_pct] 2.0 0.001
}
check settling_amplitude_through_drift {
    set phase [lindex [settling::phases [case settling_known.txt]] 0]
    set amplitudes [settling::amplitudes [dict get $phase rows] 1e4]
    near [llength $amplitudes] 20 0
    near [lindex $amplitudes 0] 0.7 1e-9
    near [lindex $amplitudes end] [expr {0.5 * (1.0 + 0.4 * 0.5 ** 19)}] 1e-9
}
check settling_end_state_and_ranges {
    set summary [settling_of settling_known.txt]
    lassign $summary first second third
    near [dict get $first range] 1 0
    near [dict get $third range] 0 0
    near [dict get $second ictrl] 2.4e-6 1e-12
    near [dict get $second capacitance] 1.2e-10 1e-16
    near [dict get $second kind] 1 0
    near [dict get $first changes] 3 0
    set changes [settling::case_changes $summary]
    near [dict get $changes 0] 3 0
    near [dict get $changes 1] 0 0
}
check settling_garbled {
    fails {settling_of settling_garbled.txt} "*not a number*"
}
check settling_uneven_samples {
    fails {settling_of settling_uneven.txt} "*uneven samples*"
}
check settling_part_of_a_period {
    fails {settling_of settling_partial.txt} "*periods*"
}
check settling_missing_file {
    fails {settling_of no_such_listing.txt} "*cannot read*"
}

puts ""
if {[llength $missed]} {puts "listed misses: [join $missed {, }]"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
