#!/usr/bin/env tclsh
# Largest deviation of gain against control current from its least-squares straight line, in percent
# of the line's value
#
# tclsh scripts/linearity.tcl NAME FILE
# FILE has two columns, control current and gain (ngspice wrdata).

source [file join [file dirname [info script]] waveform.tcl]

namespace eval linearity {}

proc linearity::percent {pairs} {
    set count [llength $pairs]
    if {$count < 3} {
        error "a straight line needs at least three points, got $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0.0} {
        error "the control points are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    set worst 0.0
    foreach pair $pairs {
        lassign $pair x y
        set line [expr {$intercept + $slope * $x}]
        if {$line == 0.0} {
            error "the line crosses zero at x = $x"
        }
        set deviation [expr {100.0 * abs($y - $line) / abs($line)}]
        if {$deviation > $worst} {set worst $deviation}
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh linearity.tcl NAME FILE ?NAME FILE ...?"
        exit 2
    }
    foreach {name path} $argv {
        set pairs {}
        if {[catch {
            foreach row [waveform::read [waveform::locate $path]] {
                if {[llength $row] != 2} {error "expected two columns, got [llength $row]"}
                lappend pairs $row
            }
            linearity::percent $pairs
        } result]} {
            puts stderr "linearity: $name: $result"
            exit 1
        }
        puts [format "%s = %.5g" $name $result]
    }
}
