#!/usr/bin/env tclsh
# Writes the waveform cases of the measurement tests into this folder.
# The files it writes are generated; rerun it after a change here.

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

proc write_file {path lines} {
    set handle [open $path w]
    puts $handle "[join $lines \n]"
    close $handle
}

# Two periods of 10 kHz, 1000 samples a period, with the harmonics given as {order amplitude phase}.
proc sine {name harmonics {periods 2} {offset 3e-6}} {
    global here pi
    set frequency 1e4
    set lines {}
    set count [expr {int(1000 * $periods)}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n / (1000.0 * $frequency)}]
        set y $offset
        foreach harmonic $harmonics {
            lassign $harmonic order amplitude phase
            set y [expr {$y + $amplitude * sin(2.0 * $pi * $order * $frequency * $t + $phase)}]
        }
        lappend lines [format "%.9e %.9e" $t $y]
    }
    write_file [file join $here $name] $lines
}

# 1 % second and 0.5 % third harmonic: THD 1.118 %
sine thd_known.txt {{1 100e-6 0} {2 1e-6 0.3} {3 0.5e-6 1.1}}
sine thd_pure.txt {{1 100e-6 0}}
# 2 % fifth and 1 % ninth harmonic: THD 2.236 %
sine thd_high_order.txt {{1 50e-6 0.2} {5 1e-6 0} {9 0.5e-6 2.0}}
sine thd_short.txt {{1 100e-6 0} {3 1e-6 0}} 0.5

set lines [split [string trim [read [set handle [open [file join $here thd_known.txt]]]]] \n]
close $handle
set lines [lreplace $lines 500 500 "5.0e-05 overflow"]
write_file [file join $here thd_garbled.txt] $lines

# AC responses with 3 uA/V at 1 MHz, at 30 degrees and with the sign swapped
proc response {name sign {stop 2e6} {extra ""}} {
    global here pi
    set lines {}
    foreach f {1e5 2e5 5e5 9e5 1e6 1.1e6 2e6 5e6} {
        if {$f > $stop} break
        set magnitude [expr {3e-6 * ($f / 1e6)}]
        set angle [expr {$pi / 6.0}]
        lappend lines [format "%.9e %.9e %.9e" $f [expr {$sign * $magnitude * cos($angle)}] \
            [expr {$sign * $magnitude * sin($angle)}]]
    }
    if {$extra ne ""} {lappend lines $extra}
    write_file [file join $here $name] $lines
}

response ripple_positive.txt 1
response ripple_negative.txt -1
response ripple_short.txt 1 5e5
response ripple_garbled.txt 1 5e6 "6.0e6 nan 0.0"

# Loop gains, 20 points a decade from 1 kHz to 1 GHz, as {frequency real imaginary}
proc loop {name gain {stop 1e9} {extra ""}} {
    global here pi
    set lines {}
    for {set n 0} {$n <= 120} {incr n} {
        set f [expr {1e3 * 10 ** ($n / 20.0)}]
        if {$f > $stop * 1.0001} break
        lassign [$gain [expr {2 * $pi * $f}]] re im
        lappend lines [format "%.9e %.9e %.9e" $f $re $im]
    }
    if {$extra ne ""} {lappend lines $extra}
    write_file [file join $here $name] $lines
}

proc complex_divide {a b c d} {
    set denominator [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $denominator}] [expr {($b * $c - $a * $d) / $denominator}]]
}

# DC gain g over three coincident poles at p: the phase is -180 degrees at sqrt(3) p, where the
# magnitude is g / 8
proc three_poles {g p w} {
    set x [expr {$w / $p}]
    # (1 + jx)^3 = 1 - 3x^2 + j(3x - x^3)
    return [complex_divide $g 0 [expr {1 - 3 * $x * $x}] [expr {3 * $x - $x ** 3}]]
}
# gain margin 6.02 dB
proc loop_6db {w} { three_poles 4.0 1e5 $w }
# gain margin 12.04 dB
proc loop_12db {w} { three_poles 2.0 1e5 $w }
# An integrator-like pole at 1 kHz and a resonance of Q 200 at 1 MHz: the loop falls through 0 dB
# near 10 kHz and climbs back to about +6 dB at 1 MHz, where its phase passes -180 degrees.
proc loop_shelf {w} {
    set x [expr {$w / (2 * acos(-1.0) * 1e6)}]
    set y [expr {$w / (2 * acos(-1.0) * 1e3)}]
    # (1 + jy)(1 - x^2 + jx/200)
    set re [expr {(1 - $x * $x) - $y * $x / 200.0}]
    set im [expr {$x / 200.0 + $y * (1 - $x * $x)}]
    return [complex_divide 10.0 0 $re $im]
}

loop loop_6db.txt loop_6db
loop loop_12db.txt loop_12db
loop loop_shelf.txt loop_shelf
loop loop_garbled.txt loop_6db 1e8 "2.0e8 0.1 zero"

# Listings of the amplitude loop bench, 10 samples a period of 10 kHz. The sensor voltage is a sine of the
# given amplitude in each period, starting at its centre, with a 0.5 % third harmonic, a DC of 0.3 V and
# a drift of 200 V/s; ranges are given a period.
proc listing_phase {case kind capacitance start amplitudes ranges {ictrl 2e-6}} {
    global pi
    set lines {}
    set samples 10
    set period 1e-4
    set count [llength $amplitudes]
    for {set n 0} {$n <= $count} {incr n} {
        set amplitude [lindex $amplitudes [expr {min($n, $count - 1)}]]
        set range [lindex $ranges [expr {min($n, $count - 1)}]]
        for {set k 0} {$k < $samples} {incr k} {
            if {$n == $count && $k > 0} break
            set t [expr {$start + ($n + $k / double($samples)) * $period}]
            set angle [expr {2.0 * $pi * $k / $samples}]
            set v [expr {0.3 + 200.0 * ($t - $start) + $amplitude * (sin($angle) + 0.005 * sin(3.0 * $angle))}]
            lappend lines [format "%d %d %.6e %.9e %.9e %.6e %d" $case $kind $capacitance $t $v $ictrl $range]
        }
    }
    return $lines
}

proc repeated {value count} {
    return [lrepeat $count $value]
}

# Case 0 from the start: 0.5 V (1 + 0.4 / 2^n), within 1 % from period 6 on, ranges 0 1 0 1 (three
# changes). Case 0 after a step up: inside 1 % at periods 2 and 3, out at 4 and 5, inside from 6 on at
# -0.3 %. Case 1 ends 2 % high.
set first {}
set ranges {}
for {set n 0} {$n < 20} {incr n} {
    lappend first [expr {0.5 * (1.0 + 0.4 * 0.5 ** $n)}]
    lappend ranges [expr {($n >= 3 && $n < 10) || $n >= 12 ? 1 : 0}]
}
set second [concat [repeated 0.55 2] [repeated 0.5025 2] [repeated 0.4925 2] [repeated 0.4985 14]]
set lines [listing_phase 0 0 1e-10 2e-4 $first $ranges]
lappend lines {*}[listing_phase 0 1 1.2e-10 2.2e-3 $second [repeated 1 20] 2.4e-6]
lappend lines {*}[listing_phase 1 0 5e-11 4.4e-3 [repeated 0.51 20] [repeated 0 20]]
write_file [file join $here settling_known.txt] $lines

write_file [file join $here settling_garbled.txt] [lreplace $lines 30 30 "0 0 1.0e-10 2.3e-04 overflow 2.0e-06 0"]
set uneven [lindex $lines 40]
lset uneven 3 [format %.9e [expr {[lindex $uneven 3] + 2e-6}]]
write_file [file join $here settling_uneven.txt] [lreplace $lines 40 40 $uneven]
write_file [file join $here settling_partial.txt] [lrange $lines 0 194]
