#!/usr/bin/env tclsh
# Magnitude of a small-signal response at one frequency, from an ngspice wrdata file of an AC run
# (columns: frequency, real, imaginary, as wrdata writes a complex vector; the first vector is read)
#
# tclsh scripts/ripple.tcl NAME FILE FREQUENCY SCALE [NAME FILE FREQUENCY SCALE ...]
# prints NAME = |response| x SCALE at FREQUENCY (for example SCALE 1e6 for uA per volt)

source [file join [file dirname [info script]] waveform.tcl]

namespace eval ripple {}

proc ripple::magnitude {path frequency} {
    set rows [waveform::read $path]
    if {[llength [lindex $rows 0]] < 3} {
        error "$path holds no complex data"
    }
    set points {}
    set previous {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$previous ne "" && $f <= $previous} {
            error "$path: frequency does not rise at $f"
        }
        set previous $f
        lappend points [list $f [expr {hypot([lindex $row 1], [lindex $row 2])}]]
    }
    return [waveform::at $points $frequency]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0 || [llength $argv] % 4 != 0} {
        puts stderr "usage: tclsh ripple.tcl NAME FILE FREQUENCY SCALE \[...\]"
        exit 2
    }
    foreach {name path frequency scale} $argv {
        if {[catch {ripple::magnitude [waveform::locate $path] $frequency} result]} {
            puts stderr "ripple: $name: $result"
            exit 1
        }
        puts [format "%s = %.5g" $name [expr {$result * $scale}]]
    }
}
