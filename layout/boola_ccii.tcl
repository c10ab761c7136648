# BOOLA conveyor layout: boola_ccii drawn from the kit's device generators
# Run by `make layout` from build/layout/boola_ccii; writes boola_ccii.gds there. One unit is 5 nm.

source [file join [file dirname [info script]] drawing.tcl]

# Compensation capacitors CC1 and CC2, um a side
set cc_size 27

# Device cells
device ms_unit sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 2.5 nf 1 guard 0 botc 0}
device ms_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 2.5 nf 1 guard 0 botc 0}
device msc_unit sky130_fd_pr__pfet_g5v0d10v5 {w 16 l 1 nf 2 guard 0 botc 0}
device msc_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 16 l 1 nf 1 guard 0 botc 0}
device load_unit sky130_fd_pr__pfet_g5v0d10v5 {w 12 l 2 nf 1 guard 0 botc 0}
device load_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 12 l 2 nf 1 guard 0 botc 0}
device loadc_unit sky130_fd_pr__pfet_g5v0d10v5 {w 12 l 1 nf 1 guard 0 botc 0}
device feed_unit sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 2 nf 1 guard 0 botc 0}
device feedc_unit sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 1 nf 1 guard 0 botc 0}
device feed_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 2 nf 1 guard 0 botc 0}
device casc_unit sky130_fd_pr__nfet_g5v0d10v5 {w 15 l 1 nf 2 guard 0 botc 0}
device casc_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 15 l 1 nf 1 guard 0 botc 0}
device pair_unit sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 1 nf 1 guard 0 botc 0}
device pair_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 1 nf 1 guard 0 botc 0}
device tail_unit sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 2 nf 1 guard 0 botc 0}
device tail_cascode sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 1 nf 1 guard 0 botc 0}
device tail_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 4 l 2 nf 1 guard 0 botc 0}
device half_unit sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 2 nf 1 guard 0 botc 0}
device half_cascode sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 1 nf 1 guard 0 botc 0}
device diode_unit sky130_fd_pr__nfet_g5v0d10v5 {w 3 l 2 nf 1 guard 0 botc 0}
device sink_cascode sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 2 nf 1 guard 0 botc 0}
device sink_unit sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 4 nf 1 guard 0 botc 0}
device sink_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 4 nf 1 guard 0 botc 0}
device degeneration sky130_fd_pr__res_high_po_0p35 {l 10}
device miller sky130_fd_pr__cap_mim_m3_1 [list w $cc_size l $cc_size]

load boola_ccii -silent
set row_right 0
set spacing 800

# M_S, two 20/2.5 units a stack as on the splitter's copies, A B C D D C B A
set units {{ms_dummy VDDA}}
for {set k 0} {$k < 8} {incr k} {
    lappend units {ms_unit SG VDDA SD}
}
lappend units {ms_dummy VDDA}
set edges [row 0 over p VDDA $units]

# Cascodes of M_S, two 16/1 two-finger units a stack, the same pattern
set units {{msc_dummy VDDA}}
for {set k 0} {$k < 8} {incr k} {
    lappend units {msc_unit VCP SD IIN SD}
}
lappend units {msc_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# Mirror load: ML1 and ML2 as two 12/2 units each, each beside its cascode on its own PL net, A B B A,
# then the VCAS feed MPD beside MPDC
set a {{load_unit DG VDDA PL1} {loadc_unit VCP PL1 DG}}
set b {{load_unit DG VDDA PL2} {loadc_unit VCP PL2 SG}}
set units [list {load_dummy VDDA} {*}$a {*}$b {*}[lreverse $b] {*}[lreverse $a] {load_dummy VDDA} \
    {feed_unit VBP VDDA PD} {feedc_unit VCP PD VCAS} {feed_dummy VDDA}]
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# Cascodes MC1 and MC2, two 15/1 two-finger units each, A B B A
set a {casc_unit VCAS NC1 DG NC1}
set b {casc_unit VCAS NC2 SG NC2}
set units [list {casc_dummy VSSA} $a $b $b $a {casc_dummy VSSA}]
set edges [row [expr {[lindex $edges 0] - 2 * $spacing}] over n VSSA $units]

# Input pair, two 20/1 units a side, A B B A with the sides mirrored; the replica MR beyond a dummy
set row_right 0
set units {{pair_dummy VSSA} {pair_unit VREF CSR VDDA} {pair_dummy VSSA}
    {pair_unit SENSE CS1 NC1} {pair_unit VREF CS2 NC2} {pair_unit VREF NC2 CS2} {pair_unit SENSE NC1 CS1}
    {pair_dummy VSSA}}
set edges [row [expr {[lindex $edges 0] - $spacing}] over n VSSA $units]
set pair_right $row_right
set pair_top [lindex $edges 1]

# where a row's track of a net ends: its last unit on that net
proc last_unit {net} {
    set x -500
    foreach unit $::row_units {
        if {$net in [lrange $unit 3 end]} { set x [expr {[lindex $unit 0] - 200}] }
    }
    return $x
}
foreach net {CS1 CS2 NC2} {
    set pair_y($net) [lindex $tracks($net) end 0]
    set pair_end($net) [last_unit $net]
}

# Tails and cascode feeds: each unit beside its cascode on its own middle net, side 2 the mirror image
# of side 1
proc stack {unit cascode gate middle drain} {
    list [list $unit VBN VSSA $middle] [list $cascode $gate $middle $drain]
}
set side1 [concat [stack tail_unit tail_cascode VCN CF1\[1\] NC1] [stack tail_unit tail_cascode VCN T1 CS1] \
    [stack tail_unit tail_cascode VCN CF1\[2\] NC1]]
set side2 [concat [stack tail_unit tail_cascode VCN CF2\[1\] NC2] [stack tail_unit tail_cascode VCN T2 CS2] \
    [stack tail_unit tail_cascode VCN CF2\[2\] NC2]]
set mirrored {}
foreach unit [lreverse $side2] {
    lassign $unit cell gate from to
    lappend mirrored [list $cell $gate $to $from]
}
set units [list {tail_dummy VSSA} {*}$side1 {*}$mirrored {tail_dummy VSSA}]
set edges [row [expr {[lindex $edges 0] - $spacing}] top n VSSA $units]

# Replica tail halves and the VCAS diodes MD1 and MD2, mirrored about MH3
set units [list {tail_dummy VSSA} {diode_unit VCAS CSR VCAS} {*}[stack half_unit half_cascode VCN H1 CSR] \
    {*}[stack half_unit half_cascode VCN H3 CSR] {half_cascode VCN CSR H2} {half_unit VBN H2 VSSA} \
    {diode_unit VCAS VCAS CSR} {tail_dummy VSSA}]
set edges [row [expr {[lindex $edges 0] - $spacing}] top n VSSA $units]
set tails_bottom [lindex $edges 0]

# 160 uA sink: sixteen cascoded units, four stacks a row, alternate stacks mirrored
foreach first {1 5 9 13} {
    set units {{sink_dummy VSSA}}
    for {set k $first} {$k < $first + 4} {incr k} {
        set middle "B\[$k\]"
        if {($k - $first) % 2} {
            lappend units [list sink_unit VBN VSSA $middle] [list sink_cascode VCN $middle IIN]
        } else {
            lappend units [list sink_cascode VCN IIN $middle] [list sink_unit VBN $middle VSSA]
        }
    }
    lappend units {sink_dummy VSSA}
    set row_right 0
    set edges [row [expr {[lindex $edges 0] - $spacing}] over n VSSA $units]
    if {$first == 1} {
        set sink_end [last_unit IIN]
        set sink_iin [lindex $tracks(IIN) end 0]
    }
}

# RD1 and RD2 beside the pair, their upper ends on CS1 and CS2, their lower ends joined on RD1
set x_rd1 [expr {$pair_right + 400}]
set x_rd2 [expr {$x_rd1 + 800}]
set y_rd [expr {($pair_y(CS1) + $pair_y(CS2)) / 2 - 1205}]
foreach x [list $x_rd1 $x_rd2] net {CS1 CS2} {
    place degeneration $x $y_rd
    rect metal2 $pair_end($net) [expr {$pair_y($net) - 32}] $x [expr {$pair_y($net) + 32}]
    via1 $x $pair_y($net)
}
rect metal1 [expr {$x_rd1 - 25}] [expr {$y_rd - 1230}] [expr {$x_rd2 + 25}] [expr {$y_rd - 1180}]

# CC1 over CC2 beyond the resistors: bottom plates (metal3) joined by a bar on their left that takes
# NC2 from the pair's track; top plates (metal4) joined by a bar that runs down to the first sink row's
# IIN track, so that IIN's wiring stays clear of SG.
lassign [layer_box miller metal3] plate_left plate_bottom plate_right plate_top
set x_cc [expr {$x_rd2 + 1000 - $plate_left}]
set y_cc1 [expr {$pair_top - $plate_top}]
set y_cc2 [expr {$y_cc1 - ($plate_top - $plate_bottom) - 300}]
place miller $x_cc $y_cc1
place miller $x_cc $y_cc2

set bar [expr {$x_cc + $plate_left - 80}]
set low [expr {min($y_cc2 + $plate_bottom, $pair_y(NC2) - 100)}]
rect metal3 [expr {$bar - 120}] $low [expr {$x_cc + $plate_left + 40}] [expr {$y_cc1 + $plate_top}]
rect metal2 $pair_end(NC2) [expr {$pair_y(NC2) - 32}] $bar [expr {$pair_y(NC2) + 32}]
via2 $bar $pair_y(NC2)

set top_bar [expr {$x_cc + $plate_left + 180}]
rect metal4 [expr {$top_bar - 100}] [expr {$sink_iin - 100}] [expr {$top_bar + 100}] [expr {$y_cc1 + $plate_top - 200}]
rect metal2 $sink_end [expr {$sink_iin - 32}] $top_bar [expr {$sink_iin + 32}]
via2 $top_bar $sink_iin
via3 $top_bar $sink_iin

# Spines: SG and IIN at opposite ends of the bay, with the supplies between them
set ports {VDDA VSSA IIN SENSE VREF VBN VCN VBP VCP SG}
set order {SG VDDA DG SD VCP VBP VCAS NC1 NC2 CS1 CS2 CSR VREF VBN VCN VSSA SENSE IIN}
spines $order
foreach net $ports { pin $net }

save boola_ccii
gds write boola_ccii.gds
quit -noprompt
