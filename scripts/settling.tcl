# Settling of the amplitude loop, read from the loop bench's listing of the sensor voltage
#
# A listing has a row a sample: case, kind (0 from the start, 1 after a step up of C_S, -1 after a step
# down), C_S (F), time (s), sensor voltage (V), ICTRL (A) and range. Each phase of a case is whole
# periods of the excitation with the same number of samples in each, listed up to its last instant.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval settling {}

# The phases of a listing, in order, as dicts of case, kind, capacitance and rows {time voltage ictrl range}
proc settling::phases {path} {
    set phases {}
    set current {}
    set number 0
    foreach row [waveform::read $path] {
        incr number
        if {[llength $row] != 7} {
            error "$path row $number: [llength $row] columns where 7 were expected"
        }
        lassign $row case kind capacitance time voltage ictrl range
        if {abs($kind) > 1 || $kind != round($kind) || ($range != 0 && $range != 1) || $capacitance <= 0.0} {
            error "$path row $number: kind $kind, range $range or C_S $capacitance out of place"
        }
        set key [list $case $kind $capacitance]
        if {$current eq "" || $key ne [lindex $current 0]} {
            foreach phase $phases {
                if {[dict get $phase key] eq $key} {
                    error "$path row $number: case $case, kind $kind comes back after another phase"
                }
            }
            if {$current ne ""} {
                lappend phases [dict create key [lindex $current 0] rows [lindex $current 1]]
            }
            set current [list $key {}]
        }
        lset current 1 end+1 [list $time $voltage $ictrl $range]
    }
    lappend phases [dict create key [lindex $current 0] rows [lindex $current 1]]

    set result {}
    foreach phase $phases {
        lassign [dict get $phase key] case kind capacitance
        lappend result [dict create case [expr {int($case)}] kind [expr {int($kind)}] \
            capacitance $capacitance rows [dict get $phase rows]]
    }
    return $result
}

# The sensor's amplitude in each period: the fundamental after the straight line through the period's
# two ends is taken out, which leaves the servo's slow drift out of the reading
proc settling::amplitudes {rows frequency} {
    set count [llength $rows]
    set period [expr {1.0 / $frequency}]
    if {$count < 2} {
        error "a phase of $count samples"
    }
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$step <= 0.0} {
        error "time does not rise at [lindex $rows 1 0] s"
    }
    set samples [expr {round($period / $step)}]
    if {$samples < 4 || abs($samples * $step - $period) > 1e-3 * $period} {
        error "a sample step of $step s is not a whole fraction of the period"
    }
    for {set n 1} {$n < $count} {incr n} {
        set spacing [expr {[lindex $rows $n 0] - [lindex $rows [expr {$n - 1}] 0]}]
        if {abs($spacing - $step) > 1e-3 * $step} {
            error "uneven samples at [lindex $rows $n 0] s"
        }
    }
    if {($count - 1) % $samples != 0} {
        error "a phase of [expr {($count - 1) / double($samples)}] periods"
    }

    set pi [expr {acos(-1.0)}]
    set result {}
    for {set first 0} {$first < $count - 1} {incr first $samples} {
        set start [lindex $rows $first 1]
        set end [lindex $rows [expr {$first + $samples}] 1]
        set sine 0.0
        set cosine 0.0
        for {set k 0} {$k < $samples} {incr k} {
            set value [expr {[lindex $rows [expr {$first + $k}] 1] - $start - ($end - $start) * $k / double($samples)}]
            set angle [expr {2.0 * $pi * $k / $samples}]
            set sine [expr {$sine + $value * sin($angle)}]
            set cosine [expr {$cosine + $value * cos($angle)}]
        }
        lappend result [expr {2.0 * hypot($sine, $cosine) / $samples}]
    }
    return $result
}

# Periods before the amplitude enters the band for good. A phase that ends outside it gives its whole
# length, which no limit below the length passes.
proc settling::periods {amplitudes target tolerance} {
    set settled [llength $amplitudes]
    for {set n [expr {[llength $amplitudes] - 1}]} {$n >= 0} {incr n -1} {
        if {abs([lindex $amplitudes $n] / $target - 1.0) > $tolerance} break
        set settled $n
    }
    return $settled
}

# Largest error of the last periods, in percent of the target
proc settling::error_pct {amplitudes target {last 10}} {
    set worst 0.0
    foreach amplitude [lrange $amplitudes end-[expr {$last - 1}] end] {
        set worst [expr {max($worst, 100.0 * abs($amplitude / $target - 1.0))}]
    }
    return $worst
}

# Changes of range between the samples of a phase
proc settling::range_changes {rows} {
    set changes 0
    set previous [lindex $rows 0 3]
    foreach row $rows {
        if {[lindex $row 3] != $previous} {incr changes}
        set previous [lindex $row 3]
    }
    return $changes
}

# A summary a phase: case, kind, capacitance, periods to settle, error in percent over the last ten
# periods, ICTRL and range at the phase's end, and the range changes in it
proc settling::summary {path frequency target tolerance} {
    set result {}
    foreach phase [settling::phases $path] {
        set amplitudes [settling::amplitudes [dict get $phase rows] $frequency]
        if {[llength $amplitudes] < 10} {
            error "$path: case [dict get $phase case] has a phase of [llength $amplitudes] periods"
        }
        lassign [lindex [dict get $phase rows] end] time voltage ictrl range
        lappend result [dict create case [dict get $phase case] kind [dict get $phase kind] \
            capacitance [dict get $phase capacitance] \
            periods [settling::periods $amplitudes $target $tolerance] \
            error_pct [settling::error_pct $amplitudes $target] ictrl $ictrl range [expr {int($range)}] \
            changes [settling::range_changes [dict get $phase rows]]]
    }
    return $result
}

# Range changes in each case of a summary, as a dict by case
proc settling::case_changes {summary} {
    set changes [dict create]
    foreach phase $summary {
        dict incr changes [dict get $phase case] [dict get $phase changes]
    }
    return $changes
}

# One line of a summary, for a log
proc settling::describe {phase} {
    set start [dict get {0 "from the start" 1 "after a step up" -1 "after a step down"} [dict get $phase kind]]
    return [format "loop: C_S %.4g pF %s, %d periods to settle, ICTRL %.3f uA in range %d, error %.3f %%" \
        [expr {[dict get $phase capacitance] * 1e12}] $start [dict get $phase periods] \
        [expr {[dict get $phase ictrl] * 1e6}] [dict get $phase range] [dict get $phase error_pct]]
}
