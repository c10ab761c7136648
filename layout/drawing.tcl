# BOOLA layout: drawing procedures shared by the block scripts in layout/
# One unit is 5 nm. Each script sources this file from its own folder and runs in build/layout/CELL.

units internal
snap internal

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
proc via3 {x y} {
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect via3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

# A kit generator cell, centred on its origin. Its diffusion, contact columns and gate pads are read
# back from the saved cell, whose coordinates are in internal units only under magscale 1 2.
proc device {name type params} {
    load $name -silent
    set merged [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_draw [sky130::${type}_check $merged]
    save $name
    select top cell
    lassign [box values] outer_left outer_bottom outer_right outer_top

    set handle [open $name.mag r]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    set layer ""
    set diffusion {}
    set columns {}
    set metal {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        lassign [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]] x1 y1 x2 y2
        switch -glob -- $layer {
            mv?diff { lappend diffusion $y1 $y2 }
            mv?diffc { lappend columns [expr {($x1 + $x2) / 2}] }
            metal1 { lappend metal [list $x1 $y1 $x2 $y2] }
        }
    }
    if {$diffusion eq ""} return
    set bottom [tcl::mathfunc::min {*}$diffusion]
    set top [tcl::mathfunc::max {*}$diffusion]
    set columns [lsort -integer -unique $columns]

    # gate pads: metal1 above the diffusion and between its outer columns, not a guard ring's
    set pads {}
    set pad_left 1e9
    set pad_right -1e9
    foreach shape $metal {
        lassign $shape x1 y1 x2 y2
        if {$y1 > $top && $x1 > [lindex $columns 0] && $x2 < [lindex $columns end]} {
            lappend pads $y1 $y2
            set pad_left [expr {min($pad_left, $x1)}]
            set pad_right [expr {max($pad_right, $x2)}]
        }
    }
    set half [expr {[lindex $columns end] + 29}]

    # a guard ring's metal1 side, the leftmost metal1 of the cell
    set ring_left 1e9
    foreach shape $metal { set ring_left [expr {min($ring_left, [lindex $shape 0])}] }
    set ::geometry($name) [dict create bottom $bottom top $top columns $columns \
        pad_low [tcl::mathfunc::min {*}$pads] pad_high [tcl::mathfunc::max {*}$pads] \
        pad_left $pad_left pad_right $pad_right half $half \
        outer $outer_right outer_y $outer_top ring [expr {$ring_left + 23}]]
}

# Bounding box of one layer of a saved cell, in internal units (a MIM capacitor's bottom plate, say)
proc layer_box {name layer} {
    set handle [open $name.mag r]
    set text [read $handle]
    close $handle
    set scale [expr {[regexp {magscale 1 2} $text] ? 1 : 2}]
    set current ""
    set box {1e9 1e9 -1e9 -1e9}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lassign $box left bottom right top
            set box [list [expr {min($left, $x1 * $scale)}] [expr {min($bottom, $y1 * $scale)}] \
                [expr {max($right, $x2 * $scale)}] [expr {max($top, $y2 * $scale)}]]
        }
    }
    if {[lindex $box 0] > [lindex $box 2]} {
        error "cell $name has no $layer"
    }
    return $box
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent ll
}

# tap strip with li, viali and metal1, under a metal2 track of its net
proc tap {type x1 y1 x2 y2 {avoid {}}} {
    set diffusion [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 60}] [expr {$y1 + 50}] [expr {$x2 - 60}] [expr {$y2 - 50}]
    rect viali [expr {$x1 + 60}] [expr {$y1 + 50}] [expr {$x2 - 60}] [expr {$y2 - 50}]
    set y [expr {($y1 + $y2) / 2}]
    for {set x [expr {$x1 + 150}]} {$x < $x2 - 100} {incr x 2000} {
        # clear of the vias that columns already put on this strip
        set clear 1
        foreach other $avoid {
            if {abs($other - $x) < 120} { set clear 0 }
        }
        if {$clear} { via1 $x $y }
    }
}

set track_pitch 150
set iso_margin 1000
set track_clearance 200
set gap 126

# A row of units whose upper edge is at top. Each unit is {cell gate net-of-each-column}; a cell named
# *dummy ties its gate and columns to the body net. pads is top or bottom, the side of the gate contacts,
# or over: gate contacts on top and the source and drain tracks over the units' own diffusion, for
# units tall enough to carry them. type n or p sets the taps; body is their net. extra adds tracks, and
# order, where given, sets the source and drain tracks' order. A ~ in order is a track slot shared by
# the nets that the order leaves out: each has a short track from its first to its last via and no
# spine, so such a net must stay inside the row. options may give gates, the gate tracks' order, and
# full, nets whose tracks run the row's whole length. Returns the y of the row's two outer edges, and
# leaves the row's axis, placed units, tracks and right edge in row_axis, row_units, row_tracks and
# row_end. The first unit's left edge is at row_origin.
set row_origin 0
set local_nets {}
proc row {top pads type body units {extra {}} {order {}} {options {}}} {
    global geometry track_pitch track_clearance gap tracks row_right row_origin local_nets

    # units along x
    set x $row_origin
    set previous 0
    set placed {}
    set height 0
    set isolated {}
    foreach unit $units {
        set cell [lindex $unit 0]
        set half [dict get $geometry($cell) half]
        if {[string match *_iso $cell]} {
            set half [expr {[dict get $geometry($cell) outer] + $::iso_margin}]
        }
        set x [expr {$previous ? $x + $previous + $gap + $half : $x + $half}]
        set previous $half
        lappend placed [list $x {*}$unit]
        if {[string match *_iso $cell]} { lappend isolated $x $cell }
        set extent [expr {max(abs([dict get $geometry($cell) pad_high]), abs([dict get $geometry($cell) bottom]))}]
        set height [expr {max($height, $extent)}]
    }
    set left [expr {$row_origin - 500}]
    set right [expr {$x + $previous + 500}]
    set row_right [expr {max($row_right, $right)}]

    # tracks: gate nets on the pad side, source and drain nets on the other, in order of use
    set gate_nets {}
    set column_nets {}
    foreach unit $placed {
        set rest [lassign $unit ux cell gate]
        if {![string match *dummy $cell]} {
            if {$gate ni $gate_nets} { lappend gate_nets $gate }
        }
        foreach net $rest {
            if {$net ni $column_nets && $net ne $body && !([string match *dummy $cell])} { lappend column_nets $net }
        }
    }
    set over [expr {$pads eq "over"}]
    if {$over} {
        set pads top
        lappend column_nets $body {*}$extra
    }
    if {[dict exists $options gates]} {
        if {[lsort [dict get $options gates]] ne [lsort $gate_nets]} { error "gate order [dict get $options gates] is not of the nets $gate_nets" }
        set gate_nets [dict get $options gates]
    }
    set full [expr {[dict exists $options full] ? [dict get $options full] : {}}]
    set locals {}
    if {$order ne ""} {
        set named [lsearch -all -inline -not -glob $order {[=~]*}]
        set locals [lmap net $column_nets {expr {$net in $named ? [continue] : $net}}]
        foreach net $named {
            if {$net ni $column_nets} { error "track order $order is not of the nets $column_nets" }
        }
        if {[llength $locals] && "~" ni $order} { error "track order $order is not of the nets $column_nets" }
        set column_nets $order
    }

    # local nets into the shared slots, left to right, each slot taking the next net that starts past its end
    set spans [dict create]
    foreach unit $placed {
        set rest [lassign $unit ux cell gate]
        if {[string match *dummy $cell]} continue
        foreach offset [dict get $geometry($cell) columns] net $rest {
            if {$net ni $locals} continue
            set cx [expr {$ux + $offset}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x1 x2
                dict set spans $net [list [expr {min($x1, $cx)}] [expr {max($x2, $cx)}]]
            } else {
                dict set spans $net [list $cx $cx]
            }
        }
    }
    set slot_ends [lmap entry [lsearch -all -inline $order ~] {expr {-1e9}}]
    set slot_of [dict create]
    foreach net [lsort -command [list apply {{spans a b} {
            expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}}} $spans] $locals] {
        if {$net in $local_nets || [info exists tracks($net)]} { error "net $net is local to this row but also used elsewhere" }
        lappend local_nets $net
        lassign [dict get $spans $net] x1 x2
        set chosen -1
        set slot 0
        foreach end $slot_ends {
            if {$x1 - $end >= 150} {
                set chosen $slot
                break
            }
            incr slot
        }
        if {$chosen < 0} { error "no free slot for the local net $net" }
        lset slot_ends $chosen $x2
        dict set slot_of $net $chosen
    }
    foreach net [concat $gate_nets $column_nets] {
        if {$net in $local_nets} { error "net $net is local to another row" }
    }
    set upper [llength [expr {$pads eq "top" ? $gate_nets : $column_nets}]]
    set y [expr {$top - ($height + $track_clearance + $upper * $track_pitch + 270)}]
    set sign [expr {$pads eq "top" ? 1 : -1}]
    set track_y [dict create]
    set index 0
    foreach net $gate_nets {
        dict set track_y gate,$net [expr {$y + $sign * ($height + $track_clearance + $index * $track_pitch)}]
        incr index
    }
    set gate_edge [expr {$y + $sign * ($height + $track_clearance + $index * $track_pitch + 100)}]
    set index 0
    set g $geometry([lindex $placed 0 1])
    set middle [expr {$y + ([dict get $g bottom] + [dict get $g top]) / 2}]
    set slot 0
    foreach net $column_nets {
        if {[string match =* $net]} {
            # a shield: an extra track of the named net, with no via
            set key shield,[string range $net 1 end],$index
        } elseif {$net eq "~"} {
            set key slot,$slot
            incr slot
        } else {
            set key column,$net
        }
        if {$over} {
            set offset [expr {($index - ([llength $column_nets] - 1) / 2.0) * $track_pitch}]
            dict set track_y $key [expr {round($middle + $offset)}]
        } else {
            dict set track_y $key [expr {$y - $sign * ($height + $track_clearance + $index * $track_pitch)}]
        }
        incr index
    }
    if {$over} {
        set column_edge [expr {$y - $sign * ($height + $track_clearance + 100)}]
    } else {
        set column_edge [expr {$y - $sign * ($height + $track_clearance + $index * $track_pitch + 100)}]

        # columns on the body net go to the tap strip's own track
        dict set track_y column,$body [expr {$column_edge - $sign * 85}]
    }
    dict for {net slot} $slot_of {
        dict set track_y column,$net [dict get $track_y slot,$slot]
    }
    foreach key [dict keys $track_y slot,*] { dict unset track_y $key }

    foreach unit $placed {
        set rest [lassign $unit ux cell gate]
        set g $geometry($cell)
        set bottom [expr {$y + [dict get $g bottom]}]
        set top [expr {$y + [dict get $g top]}]
        set pad_low [expr {$y + [dict get $g pad_low]}]
        set pad_high [expr {$y + [dict get $g pad_high]}]
        if {$pads eq "bottom"} {
            # the cell is flipped upside down about the row's axis
            lassign [list [expr {2 * $y - $top}] [expr {2 * $y - $bottom}] [expr {2 * $y - $pad_high}] [expr {2 * $y - $pad_low}]] bottom top pad_low pad_high
            box values $ux $y $ux $y
            getcell $cell child 0 0 parent ll v
            box values $ux $y $ux $y
        } else {
            place $cell $ux $y
        }
        set columns [dict get $g columns]
        set dummy [string match *dummy $cell]

        # sources and drains to their tracks, away from the gate pads
        foreach offset $columns net $rest {
            if {$dummy} { set net $body }
            set cx [expr {$ux + $offset}]
            set ty [dict get $track_y column,$net]
            if {$over} {
                # the track crosses the column itself
            } elseif {$pads eq "top"} {
                rect metal1 [expr {$cx - 23}] [expr {$ty - 32}] [expr {$cx + 23}] [expr {$bottom + 60}]
            } else {
                rect metal1 [expr {$cx - 23}] [expr {$top - 60}] [expr {$cx + 23}] [expr {$ty + 32}]
            }
            via1 $cx $ty
            lappend via_x($ty) $cx
        }

        # gate pads joined; a dummy's gate onto its own columns
        set strap_left [expr {$ux + [dict get $g pad_left]}]
        set strap_right [expr {$ux + [dict get $g pad_right]}]
        rect metal1 $strap_left $pad_low $strap_right $pad_high
        if {$dummy} {
            set first [expr {$ux + [lindex $columns 0] - 23}]
            set last [expr {$ux + [lindex $columns end] + 23}]
            if {$pads eq "top"} {
                rect metal1 $first [expr {$top - 100}] $last $pad_high
            } else {
                rect metal1 $first $pad_low $last [expr {$bottom + 100}]
            }
            continue
        }
        set ty [dict get $track_y gate,$gate]
        if {$pads eq "top"} {
            rect metal1 [expr {$ux - 23}] $pad_low [expr {$ux + 23}] [expr {$ty + 32}]
        } else {
            rect metal1 [expr {$ux - 23}] [expr {$ty - 32}] [expr {$ux + 23}] $pad_high
        }
        via1 $ux $ty
        lappend via_x($ty) $ux
    }

    # M_b in its own p-well: deep n-well around it, its n-well ring on VDDA, its guard ring on its source
    set blocked {}
    foreach {ux cell} $isolated {
        set g $geometry($cell)
        set source [lindex [lsearch -inline -index 0 $placed $ux] end]
        via1 [expr {$ux + [dict get $g ring]}] [dict get $track_y column,$source]
        lappend via_x([dict get $track_y column,$source]) [expr {$ux + [dict get $g ring]}]
        set x1 [expr {$ux - [dict get $g outer] - 200}]
        set x2 [expr {$ux + [dict get $g outer] + 200}]
        box values $x1 [expr {$y - [dict get $g outer_y] - 200}] $x2 [expr {$y + [dict get $g outer_y] + 200}]
        sky130::mvdeep_nwell_draw
        set ty [dict get $track_y column,VDDA]
        rect viali [expr {$x1 - 23}] [expr {$ty - 100}] [expr {$x1 + 11}] [expr {$ty + 100}]
        rect metal1 [expr {$x1 - 29}] [expr {$ty - 130}] [expr {$x1 + 17}] [expr {$ty + 130}]
        via1 [expr {$x1 - 6}] $ty
        lappend via_x($ty) [expr {$x1 - 6}]
        lappend blocked [expr {$x1 - 510}] [expr {$x2 + 510}]
    }

    # tracks, and tap strips outside them
    # each track ends just past its last via, to keep its coupling to its neighbours small
    dict for {key ty} $track_y {
        set net [lindex [split $key ,] 1]
        if {[dict exists $slot_of $net]} {
            lassign [dict get $spans $net] x1 x2
            rect metal2 [expr {$x1 - 50}] [expr {$ty - 32}] [expr {$x2 + 50}] [expr {$ty + 32}]
            continue
        }
        set end [expr {[info exists via_x($ty)] ? [tcl::mathfunc::max {*}$via_x($ty)] + 100 : $right}]
        if {$net in $full} { set end $right }
        rect metal2 $left [expr {$ty - 32}] $end [expr {$ty + 32}]
        lappend tracks($net) [list $ty $left]
    }
    foreach edge [list $gate_edge $column_edge] {
        set outer [expr {$edge + ($edge > $y ? 170 : -170)}]
        set y1 [expr {min($edge, $outer)}]
        set y2 [expr {max($edge, $outer)}]
        set from $left
        foreach {x1 x2} [concat $blocked [list $right $right]] {
            set strip [expr {($y1 + $y2) / 2}]
            set avoid [expr {[info exists via_x($strip)] ? $via_x($strip) : {}}]
            if {$x1 - $from > 400} { tap [expr {$type eq "n" ? "p" : "n"}] $from $y1 $x1 $y2 $avoid }
            set from $x2
        }
        lappend tracks($body) [list [expr {($y1 + $y2) / 2}] $left]
        rect metal2 $left [expr {($y1 + $y2) / 2 - 32}] $right [expr {($y1 + $y2) / 2 + 32}]
    }
    # the row's axis and units, for a script that adds to the row
    set ::row_axis $y
    set ::row_units $placed
    set ::row_tracks $track_y
    set ::row_end $right

    set low [expr {min($gate_edge, $column_edge) - 170}]
    set high [expr {max($gate_edge, $column_edge) + 170}]
    if {$type eq "p"} {
        rect nwell [expr {$left - 200}] [expr {$low - 200}] [expr {$right + 200}] [expr {$high + 200}]
    }
    return [list $low $high]
}

# Spines: one metal3 column a net, the first at x and the others to its left, with its tracks brought
# to it in metal2 from their left ends
proc spines {order {x -1200}} {
    global tracks spine_x
    foreach net $order {
        if {![info exists tracks($net)]} { error "no track for net $net" }
        set spine_x($net) $x
        set ys {}
        foreach track $tracks($net) {
            lassign $track ty left
            if {$left > -1e8} {
                rect metal2 [expr {$x - 40}] [expr {$ty - 32}] $left [expr {$ty + 32}]
                via2 $x $ty
            }
            lappend ys $ty
        }
        # at least 0.24 um2 of metal3 where a spine has one track
        rect metal3 [expr {$x - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 100}] [expr {$x + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 100}]
        incr x -250
    }
}

set port_number 0
proc pin {net} {
    global port_number tracks spine_x
    incr port_number
    set ty [lindex $tracks($net) 0 0]
    set x $spine_x($net)
    box values [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$ty + 40}]
    label $net c metal3
    port make $port_number
}
