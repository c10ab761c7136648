# Reading of ngspice wrdata files

namespace eval waveform {}

# Read the columns of a wrdata file as a list of rows of numbers. Every line must be numeric and every row
# must have the same width; anything else is an error, never a silent skip.
proc waveform::read {path} {
    if {![file readable $path]} {
        error "cannot read waveform file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set rows {}
    set width -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] \
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        if {$width < 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "$path line $number: [llength $row] columns where $width were expected"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# One signal from a wrdata file: a list of {x y} pairs, x strictly rising.
proc waveform::signal {path {column 1}} {
    set pairs {}
    set previous {}
    foreach row [waveform::read $path] {
        if {[llength $row] <= $column} {
            error "$path has no column $column"
        }
        set x [lindex $row 0]
        if {$previous ne "" && $x <= $previous} {
            error "$path: x does not rise at x = $x"
        }
        set previous $x
        lappend pairs [list $x [lindex $row $column]]
    }
    return $pairs
}

# Linear interpolation of y at x; x must lie inside the signal.
proc waveform::at {pairs x} {
    set low 0
    set high [expr {[llength $pairs] - 1}]
    set first [lindex $pairs 0 0]
    set last [lindex $pairs end 0]
    set tolerance [expr {1e-9 * abs($last - $first)}]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        error "x = $x lies outside the signal ($first to $last)"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $pairs $low] x0 y0
    lassign [lindex $pairs $high] x1 y1
    if {$x1 == $x0} {return $y0}
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# A file that a bench wrote: relative names are taken in the run folder when signoff gives one.
proc waveform::locate {path} {
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}
