# BOOLA core layout: boola_ti and boola_gm drawn from the kit's device generators
# Run by `make layout` from build/layout; writes boola_core.gds there.

units internal
snap internal

# one unit is 5 nm
proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# contact areas of at least 0.26 um, or Magic writes no cut
proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# a kit generator cell: one per device size, centred on its origin
proc device {name type params} {
    load $name -silent
    set merged [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_draw [sky130::${type}_check $merged]
    save $name
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent ll
}

# NMOS taps: a strip of substrate contact under li, viali and metal1
proc substrate_tap {x1 y1 x2 y2} {
    rect mvpsd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect mvpsc [expr {$x1 + 60}] [expr {$y1 + 50}] [expr {$x2 - 60}] [expr {$y2 - 50}]
    rect viali [expr {$x1 + 60}] [expr {$y1 + 50}] [expr {$x2 - 60}] [expr {$y2 - 50}]
}

set port_number 0
proc pin {net layer x1 y1 x2 y2} {
    global port_number
    incr port_number
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make $port_number
}

# Device cells. Gate contacts on top only, so that source and drain leave downwards.
device ti_unit sky130_fd_pr__nfet_g5v0d10v5 {w 0.75 l 2 nf 2 guard 0 botc 0}
device ti_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 0.75 l 2 nf 1 guard 0 botc 0}
device gm_unit sky130_fd_pr__nfet_g5v0d10v5 {w 11.9 l 2 nf 2 guard 0 botc 0}
device gm_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 11.9 l 2 nf 1 guard 0 botc 0}

load boola_core -silent

# Matched row: the gm pair in two halves around the TI pair, each array in common centroid (P N N P)
# with a dummy at each end, so that a gradient of KP falls alike on both stages.
# cell, half width, half height, source/drain columns (offset net), gate net
set kinds {
    gmD {gm_dummy 258 1247 {-229 VSSA 229 VSSA} VSSA}
    gmP {gm_unit 487 1247 {-458 VSSA 0 DP 458 VSSA} GP}
    gmN {gm_unit 487 1247 {-458 VSSA 0 DN 458 VSSA} GN}
    tiD {ti_dummy 258 132 {-229 VSSA 229 VSSA} VSSA}
    tiP {ti_unit 487 132 {-458 VSSA 0 ZP 458 VSSA} VTIG}
    tiN {ti_unit 487 132 {-458 VSSA 0 ZN 458 VSSA} VTIG}
}
set order {gmD gmP gmN tiD tiP tiN tiN tiP tiD gmN gmP gmD}
set gap 126
set row_half 1247

# tracks of the row: gates above, sources and drains below
set upper {GP 1500 GN 1650 VTIG 1800}
set lower {VSSA -1500 ZP -1650 ZN -1800 DP -1950 DN -2100}

set x 0
set previous 0
set ti_gates {}
foreach kind $order {
    lassign [dict get $kinds $kind] cell half height columns gate
    if {$previous} { set x [expr {$x + $previous + $gap + $half}] }
    set previous $half
    place $cell $x 0
    set diffusion_bottom [expr {-$height + 26}]
    set pad_low [expr {$height - 56}]
    set pad_high [expr {$height - 10}]

    # sources and drains down to their tracks
    foreach {offset net} $columns {
        set cx [expr {$x + $offset}]
        set ty [dict get $lower $net]
        rect metal1 [expr {$cx - 23}] [expr {$ty - 32}] [expr {$cx + 23}] [expr {$diffusion_bottom + 60}]
        via1 $cx $ty
    }

    # gates: dummies onto their own diffusion, units up to their track
    if {$gate eq "VSSA"} {
        rect metal1 [expr {$x - 252}] [expr {$diffusion_bottom + 150}] [expr {$x + 252}] $pad_high
        continue
    }
    rect metal1 [expr {$x - 425}] $pad_low [expr {$x + 425}] $pad_high
    if {$gate eq "VTIG"} {
        lappend ti_gates $x
        continue
    }
    set ty [dict get $upper $gate]
    rect metal1 [expr {$x - 23}] $pad_low [expr {$x + 23}] [expr {$ty + 32}]
    via1 $x $ty
}
set left -$row_half
set left [expr {-258}]
set right [expr {$x + 258}]

# TI gates: one strap over the pads, one riser to VTIG
set ti_left [expr {[lindex $ti_gates 0] - 425}]
set ti_right [expr {[lindex $ti_gates end] + 425}]
rect metal1 $ti_left 76 $ti_right 122
set centre [expr {($ti_left + $ti_right) / 2}]
set ty [dict get $upper VTIG]
rect metal1 [expr {$centre - 23}] 76 [expr {$centre + 23}] [expr {$ty + 32}]
via1 $centre $ty

foreach {net y} [concat $upper $lower] {
    rect metal2 $left [expr {$y - 32}] $right [expr {$y + 32}]
}

# substrate taps above and below the row, tied to the VSSA track at both ends
substrate_tap $left -2500 $right -2330
substrate_tap $left 2000 $right 2170
foreach tx [list [expr {$left + 200}] [expr {$right - 200}]] {
    rect metal1 [expr {$tx - 32}] -2330 [expr {$tx + 32}] 2000
    via1 $tx [dict get $lower VSSA]
}

foreach {net layer y} {VTIG metal2 1800 ZP metal2 -1650 ZN metal2 -1800 VSSA metal2 -1500 GP metal2 1500 GN metal2 1650 DP metal2 -1950 DN metal2 -2100} {
    pin $net $layer $left [expr {$y - 32}] [expr {$left + 100}] [expr {$y + 32}]
}

save boola_core
gds write boola_core.gds
quit -noprompt
