#!/usr/bin/env tclsh
# Gain margin of a loop gain over the whole band, from ngspice wrdata files of the complex loop gain
# (columns: frequency, real, imaginary)
#
# tclsh scripts/margins.tcl NAME FILE [FILE ...]
# prints, for each file, its margin in dB as NAME_ROOT (ROOT is the file's name without .txt), then the
# worst of all the files as NAME

source [file join [file dirname [info script]] waveform.tcl]

namespace eval margins {}

# Magnitude in dB and phase in degrees, the phase unwrapped from its value at the lowest frequency
proc margins::response {path} {
    set rows [waveform::read $path]
    if {[llength [lindex $rows 0]] < 3} {
        error "$path holds no complex data"
    }
    if {[llength $rows] < 2} {
        error "$path holds a single frequency"
    }
    set pi [expr {acos(-1.0)}]
    set points {}
    set previous_f {}
    set previous_phase {}
    foreach row $rows {
        lassign $row f re im
        if {$previous_f ne "" && $f <= $previous_f} {
            error "$path: frequency does not rise at $f"
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "$path: zero loop gain at $f"
        }
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous_phase ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous_phase) / 360.0)}]
        }
        lappend points [list $f [expr {20 * log10($magnitude)}] $phase]
        set previous_f $f
        set previous_phase $phase
    }
    return $points
}

# The loop must start above 0 dB. The margin is the least distance below 0 dB at any crossing of
# -180 degrees (or -540, ...) past the first 0 dB crossing. If the loop climbs back to 0 dB or above
# after that crossing, the margin is how far it climbs, negated, so that it can never pass. Where the
# phase never reaches -180 degrees in the band, the distance below 0 dB at the band's top end stands in.
proc margins::gain_margin {points} {
    if {[lindex $points 0 1] <= 0} {
        error "loop gain starts at [lindex $points 0 1] dB, below 0 dB"
    }
    set unity -1
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 1] < 0} {
            set unity $k
            break
        }
    }
    if {$unity < 0} {
        error "loop gain never falls below 0 dB"
    }

    set margin 1e9
    set peak -1e9
    for {set k $unity} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] f1 db1 phase1
        lassign [lindex $points $k] f2 db2 phase2
        if {$k > $unity} {
            set peak [expr {max($peak, $db2)}]
        }
        # every crossing of -180 - 360 n between these two points
        set low [expr {min($phase1, $phase2)}]
        set high [expr {max($phase1, $phase2)}]
        for {set n -4} {$n <= 4} {incr n} {
            set target [expr {-180.0 - 360.0 * $n}]
            if {$target < $low || $target > $high || $phase1 == $phase2} continue
            set t [expr {($target - $phase1) / ($phase2 - $phase1)}]
            set margin [expr {min($margin, -($db1 + $t * ($db2 - $db1)))}]
        }
    }
    if {$margin >= 1e9} {
        set margin [expr {-[lindex $points end 1]}]
    }
    if {$peak >= 0} {
        set margin [expr {min($margin, -$peak)}]
    }
    return $margin
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh margins.tcl NAME FILE \[FILE ...\]"
        exit 2
    }
    set name [lindex $argv 0]
    set worst 1e9
    foreach path [lrange $argv 1 end] {
        if {[catch {margins::gain_margin [margins::response [waveform::locate $path]]} margin]} {
            puts stderr "margins: $path: $margin"
            exit 1
        }
        puts [format "%s_%s = %.4g" $name [file rootname [file tail $path]] $margin]
        set worst [expr {min($worst, $margin)}]
    }
    puts [format "%s = %.4g" $name $worst]
}
