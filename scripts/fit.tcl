# Least-squares polynomial fit, for the model's block figures

namespace eval fit {}

# Coefficients c0 .. cN of y = c0 + c1 x + ... + cN x^N over a list of {x y} pairs.
proc fit::polynomial {pairs order} {
    set count [llength $pairs]
    if {$order < 1} {
        error "the order must be at least 1, got $order"
    }
    if {$count < $order + 2} {
        error "a fit of order $order needs at least [expr {$order + 2}] points, got $count"
    }

    # x scaled to about one, so that the normal equations stay well conditioned
    set scale 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "not a pair of numbers: '$pair'"
        }
        set scale [expr {max($scale, abs([lindex $pair 0]))}]
    }
    if {$scale == 0.0} {
        error "the points all lie at x = 0"
    }

    # normal equations
    set size [expr {$order + 1}]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach pair $pairs {
        lassign $pair x y
        set u [expr {$x / $scale}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $u ** ($row + $column)}]
            }
            lset matrix $row $size [expr {[lindex $matrix $row $size] + $y * $u ** $row}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {set best $row}
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-12} {
            error "the points do not fix a polynomial of order $order"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }

    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row] / $scale ** $row}]
    }
    return $coefficients
}
