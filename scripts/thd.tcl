#!/usr/bin/env tclsh
# Total harmonic distortion of the last whole period of a transient
#
# tclsh scripts/thd.tcl NAME FILE FREQUENCY [NAME FILE FREQUENCY ...]
# prints NAME = THD in percent, and NAME_fundamental = peak of the fundamental

source [file join [file dirname [info script]] waveform.tcl]

namespace eval thd {
    variable points 1024
    variable harmonics 9
}

# Fourier amplitude of harmonic k over one period ending at the signal's last sample.
proc thd::amplitudes {pairs frequency} {
    variable points
    variable harmonics
    set period [expr {1.0 / $frequency}]
    set stop [lindex $pairs end 0]
    set start [expr {$stop - $period}]
    if {$start < [lindex $pairs 0 0] - 1e-9 * $period} {
        error "the signal is shorter than one period of $frequency Hz"
    }
    if {[llength $pairs] < 2 * $harmonics + 2} {
        error "too few samples for $harmonics harmonics"
    }

    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        lappend samples [waveform::at $pairs [expr {$start + $period * $n / $points}]]
    }

    set result {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach y $samples {
            set angle [expr {2.0 * $pi * $k * $n / $points}]
            set real [expr {$real + $y * cos($angle)}]
            set imaginary [expr {$imaginary + $y * sin($angle)}]
            incr n
        }
        lappend result [expr {2.0 * hypot($real, $imaginary) / $points}]
    }
    return $result
}

proc thd::percent {pairs frequency} {
    set amplitudes [thd::amplitudes $pairs $frequency]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0.0} {
        error "no fundamental at $frequency Hz"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [list [expr {100.0 * sqrt($sum) / $fundamental}] $fundamental]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0 || [llength $argv] % 3 != 0} {
        puts stderr "usage: tclsh thd.tcl NAME FILE FREQUENCY \[NAME FILE FREQUENCY ...\]"
        exit 2
    }
    foreach {name path frequency} $argv {
        if {[catch {thd::percent [waveform::signal [waveform::locate $path]] $frequency} result]} {
            puts stderr "thd: $name: $result"
            exit 1
        }
        lassign $result value fundamental
        puts [format "%s = %.5g" $name $value]
        puts [format "%s_fundamental = %.5g" $name $fundamental]
    }
}
