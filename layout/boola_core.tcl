# BOOLA core layout: boola_ti and boola_gm drawn from the kit's device generators
# Run by `make layout` from build/layout/boola_core; writes boola_core.gds there. One unit is 5 nm.
#
# The core is a stack of rows. Each row is one line of generator units on a common axis, with its gate
# tracks (metal2) on the side of the gate contacts, its source and drain tracks on the other side, and
# a tap strip outside each. Every net that has tracks in more than one row is joined by a metal3 spine
# in the bay to the left of the rows. A long array is folded into two lines. Where a unit stands beside
# the device it feeds, their middle net shares a track slot with the other stacks' middle nets.

source [file join [file dirname [info script]] drawing.tcl]

# Device cells. Gate contacts on one side only, so that sources and drains leave on the other.
device ti_unit sky130_fd_pr__nfet_g5v0d10v5 {w 0.75 l 2 nf 2 guard 0 botc 0}
device ti_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 0.75 l 2 nf 1 guard 0 botc 0}
device gm_unit sky130_fd_pr__nfet_g5v0d10v5 {w 11.9 l 2 nf 2 guard 0 botc 0}
device gm_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 11.9 l 2 nf 1 guard 0 botc 0}
device loop_unit sky130_fd_pr__pfet_g5v0d10v5 {w 18.75 l 1.5 nf 4 guard 0 botc 0}
device loop_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 18.75 l 1.5 nf 1 guard 0 botc 0}
device cascode_unit sky130_fd_pr__pfet_g5v0d10v5 {w 18.75 l 1 nf 4 guard 0 botc 0}
device mirror_unit sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 2 nf 4 guard 0 botc 0}
device mirror_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 2 nf 1 guard 0 botc 0}
device ncascode_unit sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 1 nf 4 guard 0 botc 0}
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
device switch_unit sky130_fd_pr__pfet_g5v0d10v5 {w 4 l 0.5 nf 1 guard 0 botc 0}
device qn_unit sky130_fd_pr__nfet_g5v0d10v5 {w 3 l 2 nf 1 guard 0 botc 0}
device nswitch_unit sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 0.5 nf 1 guard 0 botc 0}
device qs_unit sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 2 nf 1 guard 0 botc 0}
device qc_unit sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 1 nf 1 guard 0 botc 0}
device small_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 2 nf 1 guard 0 botc 0}
device zero_resistor sky130_fd_pr__res_high_po_0p35 {l 40}
device loop_capacitor sky130_fd_pr__cap_mim_m3_1 {w 6 l 6}

load boola_core -silent
set row_right 0
set spacing 800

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

# Drain loops: M47P (A), MOP (B), M47N (C) and MON (D), eight 75 um units each, every unit beside
# its cascode on its own middle net. Two lines, the second the first turned about the array's centre
# with P and N swapped, so that each device and each side's mirror image share one centroid. The
# always-on units MOP0 and MON0 sit at the centre, one on each line. XPG and XNG take the middle gate
# tracks and run the whole line, so that both have the same length and neighbours.
set loop_nets {A {XPG net1 VCPO DP} B {XPG FPS VCPS OUT} C {XNG net4 VCPO DN} D {XNG FNS VCPS NM}}
set loop_pattern {B A C D D C A B B A C D D C A B}
set swapped {A C B D C A D B}
set lines [list $loop_pattern [lreverse [lmap kind $loop_pattern {dict get $swapped $kind}]]]
set count 1
set units_of {}
foreach line {0 1} {
    set units {{loop_dummy VDDA}}
    foreach kind [lindex $lines $line] position [lsearch -all [lindex $lines $line] *] {
        lassign [dict get $loop_nets $kind] gate middle cascode_gate drain
        if {$kind in {B D}} {
            # MOP0 at the centre of line 0 and MON0 where the turn takes it; the switched units
            # numbered alike on both sides
            set base [expr {$line == 0 ? $position : 15 - $position}]
            if {$base == 7} {
                set middle [dict get {B net3 D net6} $kind]
                set cascode_gate VCPO
            } else {
                if {![dict exists $units_of $base]} { dict set units_of $base $count; incr count }
                set middle "$middle\[[dict get $units_of $base]\]"
            }
        }
        set device [list loop_unit $gate VDDA $middle VDDA $middle VDDA]
        set cascode [list cascode_unit $cascode_gate $middle $drain $middle $drain $middle]
        if {$position < 8} {
            lappend units $device $cascode
        } else {
            lappend units $cascode $device
        }
    }
    lappend units {loop_dummy VDDA}
    set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units {} {OUT DP net1 VDDA ~ net4 DN NM} \
        {gates {VCPS XPG XNG VCPO} full {XPG XNG}}]
}

# NMOS output mirror of side N beside its cascodes, two stacks of 80 um a device (D O O D)
set units {{mirror_dummy VSSA}}
foreach side {D O O D} position {0 1 2 3} {
    lassign [dict get {D {net8 NM} O {net7 OUT}} $side] middle drain
    set device [list mirror_unit NM VSSA $middle VSSA $middle VSSA]
    set cascode [list ncascode_unit VCNO $middle $drain $middle $drain $middle]
    if {$position < 2} {
        lappend units $device $cascode
    } else {
        lappend units $cascode $device
    }
}
lappend units {mirror_dummy VSSA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over n VSSA $units {} {VSSA ~ NM ~ OUT}]

# ICTRL steering: the diode MC and its copy MCA, eight two-device stacks each, as a 4 x 4 common
# centroid over four lines, with the one-stack copies MCXP and MCXN at the starts of the middle lines,
# next to the spines, so that XP and XN run no farther than they must. A stack is its upper device
# (drain on the named net) beside its lower one, joined by its own middle net.
set steering {C {ICTRL CK} A {CA CAK} P {XP XPK} N {XN XNK}}
set count {C 0 A 0}
foreach pattern {{- C A A C} {P A C C A} {N A C C A} {- C A A C}} {
    set units {{steer_dummy VSSA}}
    set order {~ ICTRL CA VSSA}
    foreach kind $pattern {
        if {$kind eq "-"} {
            lappend units {steer_dummy VSSA} {steer_dummy VSSA}
            continue
        }
        lassign [dict get $steering $kind] drain middle
        if {[dict exists $count $kind]} {
            set middle "$middle\[[dict get $count $kind]\]"
            dict incr count $kind
        } else {
            set order [list $drain {*}$order]
        }
        lappend units [list steer_unit ICTRL $drain $middle] [list steer_unit ICTRL $middle VSSA]
    }
    lappend units {steer_dummy VSSA}
    set edges [row [expr {[lindex $edges 0] - $spacing}] over n VSSA $units {} $order]
}

# ICTRL turned up: the PMOS diode MPD and its copy MPG into M_a, eight units each (D G G D)
set units {{turn_dummy VDDA}}
foreach kind {D G G D D G G D D G G D D G G D} {
    lappend units [list turn_unit CA [expr {$kind eq "D" ? "CA" : "G"}] VDDA]
}
lappend units {turn_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# M_a, eight units, around the two M_b in their isolated p-wells, one line a side; each M_b's body is
# its source, the last column of its unit. Deep n-well keeps 4.5 um from every other n-well and 6.3 um
# from the other deep n-well. XP and XN run between VDDA tracks, away from DP, DN and G, since
# capacitance from them to any node but VDDA turns supply ripple into output current.
set x_edges {}
foreach side {P N} {
    set units {{ma_dummy VSSA}}
    foreach kind {A A M A A} {
        if {$kind eq "A"} {
            lappend units {ma_unit G G VSSA}
        } else {
            lappend units [list mb_iso G X$side D$side]
        }
    }
    lappend units {ma_dummy VSSA}
    set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over n VSSA $units VDDA \
        [list D$side G VSSA =VDDA X$side VDDA] [list full [list VDDA X$side]]]
    dict set x_edges $side [list [dict get $row_tracks column,X$side] [dict get $row_tracks column,VDDA] $row_end]
}

# Drain-loop compensation beside each side's M_b line: the zero resistor, turned along the line,
# from the end of X's own track, and the MIM capacitor after it, its top plate to the line's VDDA track
lassign [layer_box loop_capacitor metal3] plate_left plate_bottom plate_right plate_top
dict for {side found} $x_edges {
    lassign $found y_x y_vdda end
    set x_resistor [expr {$end + 800 + 4582}]
    box values $x_resistor $y_x $x_resistor $y_x
    getcell zero_resistor child 0 0 parent ll 90

    # X to the resistor's near end
    set near [expr {$x_resistor - 4200}]
    rect metal2 [expr {$end - 100}] [expr {$y_x - 32}] $near [expr {$y_x + 32}]
    via1 $near $y_x

    # far end to the bottom plate by a metal3 tab. The generator also brings the bottom plate up to
    # metal4 along one edge, so the cell is mirrored to turn that edge towards the resistor.
    set far [expr {$x_resistor + 4200}]
    set x_capacitor [expr {$far + 300 - $plate_left}]
    box values $x_capacitor $y_x $x_capacitor $y_x
    getcell loop_capacitor child 0 0 parent ll h
    via1 $far $y_x
    via2 $far $y_x
    rect metal3 [expr {$far - 40}] [expr {$y_x - 100}] [expr {$x_capacitor + $plate_left + 100}] [expr {$y_x + 100}]

    # top plate to VDDA past the bottom plate's far edge
    set tie [expr {$x_capacitor + $plate_right + 450}]
    rect metal2 [expr {$end - 100}] [expr {$y_vdda - 32}] $tie [expr {$y_vdda + 32}]
    via2 $tie $y_vdda
    via3 $tie $y_vdda
    rect metal4 [expr {$x_capacitor + $plate_right - 200}] [expr {$y_vdda - 100}] [expr {$tie + 50}] [expr {$y_vdda + 100}]
}

# Current feeds of M_a (I_0 / 8 each, eight stacks) and of M_b (one stack a side), and the two stacks
# of their gate line's diode VBL: two series devices and their cascode a stack, in common centroid
# over four lines, with the P side's stack over the N side's at the centre and the diode's stacks at
# opposite corners.
set k 1
set r 1
set first 1
foreach pattern {{R S S} {S P S} {S N S} {S S R}} {
    set units {{feed_dummy VDDA}}
    set drains {}
    set side {}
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
            P { lassign {BPJ BPM XP XP} middle top drain side }
            N { lassign {BNJ BNM XN XN} middle top drain side }
        }
        if {$drain ni [list {*}$drains $side]} { lappend drains $drain }
        lappend units [list feed_unit VBL VDDA $middle VDDA $middle] [list feed_unit VBL $middle $top $middle $top] \
            [list pcascode_unit VCP $top $drain]
    }
    lappend units {feed_dummy VDDA}
    set edges [row [expr {[lindex $edges 0] - ($first ? 2 : 1) * $spacing}] over p VDDA $units {} [list {*}$drains VDDA {*}$side ~ ~]]
    set first 0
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

# PMOS bias units, each beside its cascode: the level shifters' 10 uA sources and the feed of the NMOS
# cascode gate; then the wide-swing cascode gates' diode and the range switches. The switches' nets
# take the middle tracks, which their short units reach.
set units {{source_dummy VDDA}}
foreach {source drain} {FSP[1] GP FSN[1] GN FSP[0] GP FSN[0] GN net11 VCNO} {
    lappend units [list source_unit VBP $source VDDA] [list pcascode_unit VCP $drain $source]
}
lappend units {qp_unit VCPO VCPO VDDA} {switch_unit RANGEB VCPS VDDA} {switch_unit RANGEH VCPO VCPS} {source_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over p VDDA $units {} {GP GN VCPS VDDA VCPO ~ VCNO}]

# NMOS cascode-gate diode, the 10 uA sinks of the PMOS cascode gate and of VBL, and the NMOS half of
# the range switch from VCPO to VCPS
set units {{small_dummy VSSA} {qn_unit VCNO VCNO VSSA} {qs_unit VBN net10 VSSA} {qc_unit VCN VCPO net10}
    {qs_unit VBN net9 VSSA} {qc_unit VCN VBL net9} {nswitch_unit RANGEB VCPS VCPO} {small_dummy VSSA}}
set edges [row [expr {[lindex $edges 0] - $spacing}] top n VSSA $units]

# ports of boola_core first, then every inner net that has tracks in more than one row
set ports {VDDA VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG RANGEH RANGEB}
set inner {}
foreach net [lsort [array names tracks]] {
    if {$net ni $ports && [llength $tracks($net)] > 1} { lappend inner $net }
}
# The drain loops' gate nodes must follow VDDA, so their spines sit between VDDA and VBL, which does.
# Past VBL come further nets that follow VDDA, so that the outer X spine is no nearer a quiet spine
# than the inner one. With DN next to VBL, whichever of XP and XN ran outside carried about 1.6 fF
# more to quiet nets than the other.
set order {VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT RANGEH RANGEB VDDA XPG XN XP XNG VBL CA VCPO VCPS net1 net4}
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
rect nwell [expr {$spine_x(VBL) - 400}] [expr {[tcl::mathfunc::min {*}$ys] - 400}] \
    [expr {$spine_x(VDDA) + 400}] [expr {[tcl::mathfunc::max {*}$ys] + 400}]
foreach track $tracks(VDDA) {
    lassign $track ty left
    if {$left > -1e8} {
        tap n [expr {$spine_x(VDDA) - 150}] [expr {$ty - 150}] [expr {$spine_x(VDDA) + 300}] [expr {$ty + 150}]
    }
}

save boola_core
gds write boola_core.gds
quit -noprompt
