# BOOLA trim DAC layout: boola_trim drawn from the kit's device generators
# Run by `make layout` from build/layout/boola_trim; writes boola_trim.gds there. One unit is 5 nm.
#
# The cascode, switch and sink rows are stacked left of the unit array, within its height, with their
# spines over them. The array's nets have spines of their own in the bay between the two. The cascodes'
# tracks of those nets rise to metal4 past the cascode row and cross to that bay.

source [file join [file dirname [info script]] drawing.tcl]

# Device cells
device unit sky130_fd_pr__pfet_g5v0d10v5 {w 4.24 l 20 nf 1 guard 0 botc 0}
device cascode_16 sky130_fd_pr__pfet_g5v0d10v5 {w 4 l 0.7 nf 4 guard 0 botc 0}
device cascode_8 sky130_fd_pr__pfet_g5v0d10v5 {w 4 l 0.7 nf 2 guard 0 botc 0}
device cascode_4 sky130_fd_pr__pfet_g5v0d10v5 {w 4 l 0.7 nf 1 guard 0 botc 0}
device cascode_2 sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 0.7 nf 1 guard 0 botc 0}
device cascode_1 sky130_fd_pr__pfet_g5v0d10v5 {w 1 l 0.7 nf 1 guard 0 botc 0}
device cascode_half sky130_fd_pr__pfet_g5v0d10v5 {w 0.5 l 0.7 nf 1 guard 0 botc 0}
device switch sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 0.5 nf 1 guard 0 botc 0}
device dump_switch sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 0.5 nf 1 guard 0 botc 0}
device sink_cascode sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 1 nf 1 guard 0 botc 0}
device sink_mirror sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 4 nf 1 guard 0 botc 0}

# Each dump switch sits in an n-well of its own on its source, so its units are spread to keep the
# wells 2 um apart (nwell.8).
dict set geometry(dump_switch) half 700

load boola_trim -silent
set row_right 0
set spacing 800

# Cascodes, one a bit (W 0.5 um a unit) and the reference's, in an n-well on VDDA
set units {}
foreach bit {5 4 3} cell {cascode_16 cascode_8 cascode_4} fingers {4 2 1} {
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? "D$bit" : "S$bit"}]
    }
    lappend units [list $cell VCP {*}$columns]
}
lappend units {cascode_4 VCP SR NDR}
foreach bit {2 1 0} cell {cascode_2 cascode_1 cascode_half} {
    lappend units [list $cell VCP S$bit D$bit]
}
set edges [row 0 top p VDDA $units]
set cascode_right $row_right

# the cascodes' tracks of the array's nets, brought up later
set array_nets {VDDA VBP S5 S4 S3 SR S2 S1 S0}
set raised {}
foreach net $array_nets {
    if {![info exists tracks($net)]} continue
    foreach track $tracks($net) { lappend raised [list [lindex $track 0] $net] }
    unset tracks($net)
}

# Steering switches to IIN, all in one n-well on IIN
set units {}
foreach bit {5 4 3 2 1 0} {
    lappend units [list switch TB$bit IIN D$bit]
}
set edges [row [expr {[lindex $edges 0] - $spacing}] top p IIN $units]

# Dump switches to VSSA, each in an n-well on its own source D(k), with substrate taps along the row
set units {}
foreach bit {5 4 3 2 1 0} {
    lappend units [list dump_switch T$bit VSSA D$bit]
}
set edges [row [expr {[lindex $edges 0] - $spacing}] top n VSSA $units]
foreach unit $row_units {
    lassign $unit ux cell
    set g $geometry($cell)
    set bottom [expr {$row_axis + [dict get $g bottom]}]
    set top [expr {$row_axis + [dict get $g top]}]
    set edge [expr {$ux + [lindex [dict get $g columns] end] + 29}]
    tap n [expr {$edge + 150}] $bottom [expr {$edge + 400}] $top
    rect metal1 [expr {$ux + [lindex [dict get $g columns] end] - 23}] [expr {($bottom + $top) / 2 - 50}] \
        [expr {$edge + 200}] [expr {($bottom + $top) / 2 + 50}]
    rect nwell [expr {$ux + [lindex [dict get $g columns] 0] - 229}] [expr {$bottom - 200}] \
        [expr {$edge + 600}] [expr {$row_axis + [dict get $g pad_high] + 200}]
}

# Midscale sink: NMOS cascodes over the mirror, the reference's diode in the middle of each (C C R C C)
set units {}
foreach index {3 2 R 1 0} {
    if {$index eq "R"} {
        lappend units {sink_cascode VCN NDR NR}
    } else {
        lappend units [list sink_cascode VCN IIN NO\[$index\]]
    }
}
set edges [row [expr {[lindex $edges 0] - $spacing}] top n VSSA $units]
set units {}
foreach index {3 2 R 1 0} {
    if {$index eq "R"} {
        lappend units {sink_mirror NDR NR VSSA}
    } else {
        lappend units [list sink_mirror NDR NO\[$index\] VSSA]
    }
}
set edges [row [lindex $edges 0] top n VSSA $units]

# VBN is a port of the cell with nothing on it here, so it has only its spine's patch
lappend tracks(VBN) [list [lindex $tracks(VCN) 0 0] -1e9]

# the stack's spines over its rows, the dump switches' gates over their own row
set order {T5 T4 T3 T2 T1 T0 VSSA D5 D4 D3 D2 D1 D0 NDR VCP IIN TB5 TB4 TB3 TB2 TB1 TB0
    NR NO[3] NO[2] NO[1] NO[0] VCN VBN}
foreach net [lsort [array names tracks]] {
    if {$net ni $order} { error "no spine for net $net" }
}
spines $order [expr {-700 + 250 * ([llength $order] - 1)}]
set stack_right $row_right

# metal4 risers for the cascodes' tracks, right of the spines that reach the cascode row, staggered
set riser [expr {max($cascode_right + 400, [tcl::mathfunc::max {*}[lmap net {VCP NDR D5 D4 D3 D2 D1 D0} {set spine_x($net)}]] + 250)}]
set raised [lsort -integer -index 0 $raised]
set risers {}
foreach track $raised {
    lassign $track ty net
    set x [expr {$riser + 250 * ([llength $risers] % 2)}]
    rect metal2 -500 [expr {$ty - 32}] $x [expr {$ty + 32}]
    via2 $x $ty
    via3 $x $ty
    lappend risers [list $ty $net $x]
}
set bay [expr {max($stack_right, $riser + 250) + 200 + 250 * ([llength $array_nets] - 1)}]
set row_origin [expr {$bay + 1200}]

# Unit array, 8 rows of 9, top row first: bit k's units by its number, the reference by R and one inner
# dummy by D. The pattern is point symmetric about the array's centre, so every bit's centroid and the
# reference's sit exactly on it, except bit 0, whose one unit lies half a row above the centre with the
# dummy as its mirror image. The 32 MSB units are spread over every row and column. A ring of
# dummies of the units' size surrounds the array, with their gates on VBP and their channels on VDDA.
set pattern {
    {5 4 5 R 5 4 5 5 4}
    {3 5 2 5 3 R 3 2 5}
    {5 4 1 4 5 4 5 3 5}
    {4 R 5 5 0 5 4 5 R}
    {R 5 4 5 D 5 5 R 4}
    {5 3 5 4 5 4 1 4 5}
    {5 2 3 R 3 5 2 5 3}
    {4 5 5 4 5 R 5 4 5}
}
set dummy {unit VBP VDDA VDDA}
set ring [lrepeat [expr {[llength [lindex $pattern 0]] + 2}] $dummy]

set edges [row 0 over p VDDA $ring]
foreach line $pattern {
    set units [list $dummy]
    foreach slot $line {
        switch $slot {
            D { lappend units $dummy }
            R { lappend units {unit VBP SR VDDA} }
            default { lappend units [list unit VBP S$slot VDDA] }
        }
    }
    lappend units $dummy
    set edges [row [lindex $edges 0] over p VDDA $units]
}
set edges [row [lindex $edges 0] over p VDDA $ring]

# the array's spines, and the cascodes' risers across to them
foreach track $risers {
    lassign $track ty net
    lappend tracks($net) [list $ty -1e9]
}
spines $array_nets $bay
foreach track $risers {
    lassign $track ty net x
    rect metal4 $x [expr {$ty - 32}] $spine_x($net) [expr {$ty + 32}]
    via3 $spine_x($net) $ty
}

set ports {VDDA VSSA IIN VBN VCN VBP VCP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5}
foreach net $ports { pin $net }

save boola_trim
gds write boola_trim.gds
quit -noprompt
