# BOOLA core layout: boola_ti and boola_gm drawn from the kit's device generators
# Run by `make layout` from build/layout/boola_core; writes boola_core.gds there. One unit is 5 nm.
#
# The core is a stack of rows. Each row is one line of generator units on a common axis, with its gate
# tracks (metal2) on the side of the gate contacts, its source and drain tracks on the other side, and
# a tap strip outside each. Every net that has tracks in more than one row is joined by a metal3 spine
# in the bay to the left of the rows.

source [file join [file dirname [info script]] drawing.tcl]

# Device cells. Gate contacts on one side only, so that sources and drains leave on the other.
device ti_unit sky130_fd_pr__nfet_g5v0d10v5 {w 0.75 l 2 nf 2 guard 0 botc 0}
device ti_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 0.75 l 2 nf 1 guard 0 botc 0}
device gm_unit sky130_fd_pr__nfet_g5v0d10v5 {w 11.9 l 2 nf 2 guard 0 botc 0}
device gm_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 11.9 l 2 nf 1 guard 0 botc 0}
device loop_unit sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 1.5 nf 5 guard 0 botc 0}
device loop_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 1.5 nf 1 guard 0 botc 0}
device cascode_unit sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 1 nf 5 guard 0 botc 0}
device cascode_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 1 nf 1 guard 0 botc 0}
device mirror_unit sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 2 nf 4 guard 0 botc 0}
device mirror_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 2 nf 1 guard 0 botc 0}
device ncascode_unit sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 1 nf 4 guard 0 botc 0}
device ncascode_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 1 nf 1 guard 0 botc 0}
device steer_unit sky130_fd_pr__nfet_g5v0d10v5 {w 12 l 20 nf 1 guard 0 botc 0}
device steer_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 12 l 20 nf 1 guard 0 botc 0}
device turn_unit sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 4 nf 1 guard 0 botc 0}
device turn_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 4 nf 1 guard 0 botc 0}
device ma_unit sky130_fd_pr__nfet_g5v0d10v5 {w 13.5 l 20 nf 1 guard 0 botc 0}
device ma_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 13.5 l 20 nf 1 guard 0 botc 0}
device mb_iso sky130_fd_pr__nfet_g5v0d10v5 {w 13.5 l 20 nf 1 guard 1 botc 0 viagl 100}
device feed_unit sky130_fd_pr__pfet_g5v0d10v5 {w 18.67 l 12 nf 3 guard 0 botc 0}
device feed_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 18.67 l 12 nf 1 guard 0 botc 0}
device shift_unit sky130_fd_pr__pfet_g5v0d10v5 {w 12 l 1 nf 4 guard 0 botc 0}
device shift_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 12 l 1 nf 1 guard 0 botc 0}
device source_unit sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 2 nf 1 guard 0 botc 0}
device source_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 2 nf 1 guard 0 botc 0}
device qp_unit sky130_fd_pr__pfet_g5v0d10v5 {w 7 l 2 nf 1 guard 0 botc 0}
device pcascode_unit sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 1 nf 1 guard 0 botc 0}
device pcascode_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 1 nf 1 guard 0 botc 0}
device qn_unit sky130_fd_pr__nfet_g5v0d10v5 {w 3 l 2 nf 1 guard 0 botc 0}
device qs_unit sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 2 nf 1 guard 0 botc 0}
device qc_unit sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 1 nf 1 guard 0 botc 0}
device small_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 2 nf 1 guard 0 botc 0}
device zero_resistor sky130_fd_pr__res_high_po_0p35 {l 40}
device loop_capacitor sky130_fd_pr__cap_mim_m3_1 {w 6 l 6}

load boola_core -silent
set row_right 0

# Matched row: the gm pair in two halves around the TI pair, each array in common centroid (P N N P)
# with a dummy at each end, so that a gradient of KP falls alike on both stages.
set edges [row 0 top n VSSA {
    {gm_dummy VSSA}
    {gm_unit GP VSSA DP VSSA}
    {gm_unit GN VSSA DN VSSA}
    {ti_dummy VSSA}
    {ti_unit VTIG VSSA ZP VSSA}
    {ti_unit VTIG VSSA ZN VSSA}
    {ti_unit VTIG VSSA ZN VSSA}
    {ti_unit VTIG VSSA ZP VSSA}
    {ti_dummy VSSA}
    {gm_unit GN VSSA DN VSSA}
    {gm_unit GP VSSA DP VSSA}
    {gm_dummy VSSA}
}]

# Drain loops: the loop devices M47P, M47N and their output copies MOP, MON, six units of 100 um each,
# in a two-row common centroid (A B C D D C B A A B C D over D C B A A B C D D C B A), then their
# cascodes in the same pattern.
set spacing 800
proc loop_unit {kind} {
    set nets {A {XPG net1} B {XPG net3} C {XNG net4} D {XNG net6}}
    lassign [dict get $nets $kind] gate drain
    return [list loop_unit $gate VDDA $drain VDDA $drain VDDA $drain]
}
proc cascode_unit {kind} {
    set nets {A {net1 DP} B {net3 OUT} C {net4 DN} D {net6 NM}}
    lassign [dict get $nets $kind] source drain
    return [list cascode_unit VCPO $source $drain $source $drain $source $drain]
}
foreach pattern {{A B C D D C B A A B C D} {D C B A A B C D D C B A}} {
    set units [list {loop_dummy VDDA}]
    foreach kind $pattern { lappend units [loop_unit $kind] }
    lappend units {loop_dummy VDDA}
    set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]
}
foreach pattern {{A B C D D C B A A B C D} {D C B A A B C D D C B A}} {
    set units [list {cascode_dummy VDDA}]
    foreach kind $pattern { lappend units [cascode_unit $kind] }
    lappend units {cascode_dummy VDDA}
    set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]
}

# NMOS output mirror of side N and its cascodes, two units of 80 um a device (D O O D)
proc mirror_row {top cell gate nets} {
    set units [list [list ${cell}_dummy VSSA]]
    foreach side {D O O D} {
        lassign [dict get $nets $side] source drain
        lappend units [list ${cell}_unit $gate $source $drain $source $drain $source]
    }
    lappend units [list ${cell}_dummy VSSA]
    return [row $top over n VSSA $units]
}
set edges [mirror_row [expr {[lindex $edges 0] - $spacing}] mirror NM {D {VSSA net8} O {VSSA net7}}]
set edges [mirror_row [expr {[lindex $edges 0] - $spacing}] ncascode VCNO {D {net8 NM} O {net7 OUT}}]

# ICTRL steering: the diode MC and its copy MCA, eight two-device stacks each, in common centroid over
# two rows, with the one-stack copies MCXP and MCXN at the rows' starts, next to the spines, so that
# the drain-loop nodes XP and XN run no farther than they must. A stack is its upper device (drain
# on the named net) beside its lower one, joined by its own middle net.
set steering {C {ICTRL CK} A {CA CAK} P {XP XPK} N {XN XNK}}
set count {C 0 A 0}
foreach pattern {{P C A A C C A A C} {N A C C A A C C A}} {
    set units {{steer_dummy VSSA}}
    foreach kind $pattern {
        lassign [dict get $steering $kind] drain middle
        if {[dict exists $count $kind]} {
            set middle "$middle\[[dict get $count $kind]\]"
            dict incr count $kind
        }
        lappend units [list steer_unit ICTRL $drain $middle] [list steer_unit ICTRL $middle VSSA]
    }
    lappend units {steer_dummy VSSA}
    set edges [row [expr {[lindex $edges 0] - $spacing}] over n VSSA $units]
}

# ICTRL turned up: the PMOS diode MPD and its copy MPG into M_a, eight units each (D G G D)
set units {{turn_dummy VDDA}}
foreach kind {D G G D D G G D D G G D D G G D} {
    lappend units [list turn_unit CA [expr {$kind eq "D" ? "CA" : "G"}] VDDA]
}
lappend units {turn_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# M_a, eight units, around the two M_b in their isolated p-wells; each M_b's body is its source,
# the last column of its unit
set units {{ma_dummy VSSA}}
foreach kind {A A A A P N A A A A} {
    switch $kind {
        A { lappend units {ma_unit G G VSSA} }
        P { lappend units {mb_iso G XP DP} }
        N { lappend units {mb_iso G XN DN} }
    }
}
lappend units {ma_dummy VSSA}
# deep n-well keeps 4.5 um from every other n-well. XP and XN run between VDDA tracks, away from DP,
# DN and G, since capacitance from them to any node but VDDA turns supply ripple into output current.
set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over n VSSA $units VDDA {DP DN G VSSA =VDDA XP VDDA XN =VDDA}]

# Current feeds of M_a (I_0 / 8 each, eight stacks) and of M_b (one stack a side), and the two stacks
# of their gate line's diode VBL: two series devices a stack, in common centroid over two rows, with
# the P side's stack over the N side's at the centre and the diode's stacks at opposite ends. Their
# cascodes follow in the same pattern.
set feeds {}
set k 0
set r 1
foreach pattern {{R S S P S S} {S S N S S R}} {
    set units {{feed_dummy VDDA}}
    set cascodes {{pcascode_dummy VDDA}}
    foreach kind $pattern {
        switch $kind {
            S {
                set middle "SK\[$k\]"
                set top "SM\[$k\]"
                set drain G
                incr k
            }
            R {
                set middle "RK\[$r\]"
                set top "RM\[$r\]"
                set drain VBL
                incr r
            }
            P { lassign {BPJ BPM XP} middle top drain }
            N { lassign {BNJ BNM XN} middle top drain }
        }
        lappend units [list feed_unit VBL $middle VDDA $middle VDDA] [list feed_unit VBL $top $middle $top $middle]
        lappend cascodes [list pcascode_unit VCP $drain $top]
    }
    lappend units {feed_dummy VDDA}
    lappend cascodes {pcascode_dummy VDDA}
    lappend feeds $units $cascodes
}
foreach units $feeds {
    set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over p VDDA $units]
}

# Level shifters: each side's source followers in an n-well of their own, on their source
foreach side {P N} {
    set units [list [list shift_dummy G$side]]
    foreach finger {1 0} {
        lappend units [list shift_unit Z$side VSSA G$side VSSA G$side VSSA]
    }
    lappend units [list shift_dummy G$side]
    set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over p G$side $units]
}

# PMOS bias units: the level shifters' 10 uA sources and the wide-swing cascode gates' feed
set units {{source_dummy VDDA}}
foreach net {FSP[1] FSN[1] FSP[0] FSN[0] net11} {
    lappend units [list source_unit VBP $net VDDA]
}
lappend units {qp_unit VCPO VCPO VDDA} {source_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over p VDDA $units]

set units {{pcascode_dummy VDDA}}
foreach {drain source} {GP FSP[1] GN FSN[1] GP FSP[0] GN FSN[0] VCNO net11} {
    lappend units [list pcascode_unit VCP $drain $source]
}
lappend units {pcascode_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# NMOS cascode-gate diode, and the 10 uA sinks of the PMOS cascode gate and of VBL
set units {{small_dummy VSSA} {qn_unit VCNO VCNO VSSA} {qs_unit VBN net10 VSSA} {qc_unit VCN VCPO net10}
    {qs_unit VBN net9 VSSA} {qc_unit VCN VBL net9} {small_dummy VSSA}}
set edges [row [expr {[lindex $edges 0] - $spacing}] top n VSSA $units]

# Drain-loop compensation: the zero resistor from XP (XN) and the MIM capacitor to VDDA, below the
# rows. The N side sits lower, so that no wire of one side crosses the other's terminals.
set base [expr {[lindex $edges 0] - $spacing - 4800}]
foreach side {P N} x_resistor {600 1400} x_capacitor {3500 5500} drop {0 1500} {
    set y [expr {$base - $drop}]
    place zero_resistor $x_resistor $y
    place loop_capacitor $x_capacitor [expr {$y - 4200}]

    # resistor's upper end to X, through the spine bay
    via1 $x_resistor [expr {$y + 4200}]
    lappend tracks(X$side) [list [expr {$y + 4200}] $x_resistor]

    # lower end to the capacitor's bottom plate, by a metal3 tab left of it
    set bottom_y [expr {$y - 4200}]
    set tab [expr {$x_capacitor - 786 - 150}]
    via1 $x_resistor $bottom_y
    rect metal2 $x_resistor [expr {$bottom_y - 32}] $tab [expr {$bottom_y + 32}]
    rect metal3 [expr {$tab - 50}] [expr {$bottom_y - 100}] [expr {$x_capacitor - 700}] [expr {$bottom_y + 100}]
    via2 $tab $bottom_y

    # top plate to VDDA in metal4 over everything else
    lappend tracks(VDDA) [list $bottom_y -1e9]
    set vdda_y($side) $bottom_y
}

# ports of boola_core first, then every inner net that has tracks in more than one row
set ports {VDDA VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG}
set inner {}
foreach net [lsort [array names tracks]] {
    if {$net ni $ports && [llength $tracks($net)] > 1} { lappend inner $net }
}
# The drain loops' gate nodes must follow VDDA, so their spines sit between VDDA and VBL, which does.
# XN's spine is the longer, so it runs beside XPG and XP. With the order XP, XN the N side carried about
# 7 fF more than the P side (1.45 against 0.39 uA/V of ripple at tt). Of the places tried for XNG's spine,
# between XP and VBL left the least ripple (0.62 uA/V at tt, against 0.74 to 1.04 elsewhere).
set order {VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT VDDA XPG XN XP XNG VBL}
foreach net $inner {
    if {$net ni $order} { lappend order $net }
}
spines [lmap net $order {expr {[info exists tracks($net)] ? $net : [continue]}}]
foreach net $ports {
    if {[info exists tracks($net)]} { pin $net }
}

# An n-well on VDDA under the drain loops' spines, so that their capacitance goes to VDDA, which XP
# and XN follow, and not to the substrate. Its taps sit where VDDA's tracks reach their spine.
set ys {}
foreach net {XPG XNG XP XN VBL VDDA} {
    foreach track $tracks($net) {
        lassign $track ty left
        if {$left > -1e8} { lappend ys $ty }
    }
}
rect nwell [expr {$spine_x(VBL) - 150}] [expr {[tcl::mathfunc::min {*}$ys] - 400}] \
    [expr {$spine_x(VDDA) + 400}] [expr {[tcl::mathfunc::max {*}$ys] + 400}]
foreach track $tracks(VDDA) {
    lassign $track ty left
    if {$left > -1e8} {
        tap n [expr {$spine_x(VDDA) - 150}] [expr {$ty - 150}] [expr {$spine_x(VDDA) + 300}] [expr {$ty + 150}]
    }
}
foreach side {P N} x_capacitor {3500 5500} {
    set y $vdda_y($side)
    rect metal4 [expr {$spine_x(VDDA) - 50}] [expr {$y - 100}] [expr {$x_capacitor - 200}] [expr {$y + 100}]
    via3 $spine_x(VDDA) $y
}

save boola_core
gds write boola_core.gds
quit -noprompt
