# BOOLA splitter layout: boola_split drawn from the kit's device generators
# Run by `make layout` from build/layout/boola_split; writes boola_split.gds there. One unit is 5 nm.

source [file join [file dirname [info script]] drawing.tcl]

# Device cells
device copy_unit sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 2.5 nf 1 guard 0 botc 0}
device copy_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 2.5 nf 1 guard 0 botc 0}
device cascode_unit sky130_fd_pr__pfet_g5v0d10v5 {w 16 l 1 nf 2 guard 0 botc 0}
device cascode_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 16 l 1 nf 1 guard 0 botc 0}
device mirror_unit sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 5 nf 2 guard 0 botc 0}
device mirror_dummy sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 5 nf 1 guard 0 botc 0}
device sink_cascode sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 2 nf 1 guard 0 botc 0}
device sink_unit sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 4 nf 1 guard 0 botc 0}
device sink_dummy sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 4 nf 1 guard 0 botc 0}
device ripple_capacitor sky130_fd_pr__cap_mim_m3_1 {w 7 l 7}

load boola_split -silent
set row_right 0
set spacing 800

# Quarter copies of M_S, two units a copy (A B B A)
set units {{copy_dummy VDDA}}
foreach drain {K1 K2 K2 K1} {
    lappend units [list copy_unit SG VDDA $drain]
}
lappend units {copy_dummy VDDA}
set edges [row 0 over p VDDA $units]
set copies_edges $edges
set copies_right $row_right

# Cascodes of the copies and of the Y mirror, each pair in common centroid about the row's centre
set cascodes {A {K1 ZN} B {K2 Y} C {M1 Y} D {M2 ZP}}
set units {{cascode_dummy VDDA}}
foreach kind {A B C D D C B A} {
    lassign [dict get $cascodes $kind] source drain
    lappend units [list cascode_unit VCP $source $drain $source]
}
lappend units {cascode_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# Y mirror, MM1 the diode and MM2 its copy into ZP (A B B A)
set units {{mirror_dummy VDDA}}
foreach drain {M1 M2 M2 M1} {
    lappend units [list mirror_unit Y VDDA $drain VDDA]
}
lappend units {mirror_dummy VDDA}
set edges [row [expr {[lindex $edges 0] - $spacing}] over p VDDA $units]

# 80 uA sink from Y: eight cascoded units, four stacks a row, each stack its cascode beside its sink
# device on its own middle net, mirrored in turn so that neighbours face each other on Y or VSSA
foreach first {1 5} {
    set units {{sink_dummy VSSA}}
    for {set k $first} {$k < $first + 4} {incr k} {
        set middle "R\[$k\]"
        if {($k - $first) % 2} {
            lappend units [list sink_unit VBN VSSA $middle] [list sink_cascode VCN $middle Y]
        } else {
            lappend units [list sink_cascode VCN Y $middle] [list sink_unit VBN $middle VSSA]
        }
    }
    lappend units {sink_dummy VSSA}
    set edges [row [expr {[lindex $edges 0] - $spacing}] over n VSSA $units]
}

# Supply ripple replica CRP beside the copies, where their row is shorter than the mirror's: its bottom
# plate (metal3) rises to a ZN track above the rows, its top plate (metal4) to VDDA's spine
lassign [layer_box ripple_capacitor metal3] plate_left plate_bottom plate_right plate_top
set x_capacitor [expr {$copies_right + 800 - $plate_left}]
set y_capacitor [expr {[lindex $copies_edges 1] - 300 - $plate_top}]
place ripple_capacitor $x_capacitor $y_capacitor

set y_zn [expr {[lindex $copies_edges 1] + 400}]
set tab [expr {$x_capacitor + $plate_left + 60}]
rect metal3 [expr {$tab - 50}] [expr {$y_capacitor + $plate_top - 20}] [expr {$tab + 50}] [expr {$y_zn + 40}]
via2 $tab $y_zn
lappend tracks(ZN) [list $y_zn $tab]

set y_vdda [expr {$y_zn + 400}]
lappend tracks(VDDA) [list $y_vdda -1e9]

# Spines: the ports first, then every inner net with tracks in more than one row
set ports {VDDA VSSA SG VBN VCN VBP VCP ZP ZN}
set order {VSSA VDDA SG VCP ZN ZP Y K1 K2 M1 M2 VCN VBN}
spines $order

foreach net $ports {
    if {[info exists tracks($net)]} { pin $net }
}

# VBP feeds nothing here, so its pin is a metal3 stub of its own beside the spines.
set x [expr {[tcl::mathfunc::min {*}[lmap net $order {set spine_x($net)}]] - 250}]
set y [lindex $tracks(SG) 0 0]
rect metal3 [expr {$x - 40}] [expr {$y - 200}] [expr {$x + 40}] [expr {$y + 200}]
box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
label VBP c metal3
port make [incr port_number]

# CRP's top plate to VDDA
set x_top [expr {$x_capacitor - 200}]
rect metal4 [expr {$spine_x(VDDA) - 50}] [expr {$y_vdda - 100}] [expr {$x_top + 100}] [expr {$y_vdda + 100}]
rect metal4 [expr {$x_top - 100}] [expr {$y_capacitor}] [expr {$x_top + 100}] [expr {$y_vdda + 100}]
via3 $spine_x(VDDA) $y_vdda

save boola_split
gds write boola_split.gds
quit -noprompt
