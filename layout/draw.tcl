# Kit-neutral geometry for Magic layouts, in um: rows of fingers, matched arrays, tap rings, straps and labels

namespace eval draw {
    variable vias {}
}

# Units and paint

proc draw::iu {microns} {
    return [expr {int(floor($microns / [kit::rule grid] + 0.5 + 1e-6))}]
}

proc draw::snap {microns} {
    return [expr {[iu $microns] * [kit::rule grid]}]
}

proc draw::point {x y} {
    box values [iu $x]i [iu $y]i [iu $x]i [iu $y]i
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]]i [iu [expr {min($y1, $y2)}]]i \
        [iu [expr {max($x1, $x2)}]]i [iu [expr {max($y1, $y2)}]]i
    paint [kit::layer $layer]
}

proc draw::hwire {layer y x1 x2 {width {}}} {
    if {$width eq ""} {
        set width [kit::rule wire]
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 {width {}}} {
    if {$width eq ""} {
        set width [kit::rule wire]
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias are painted after every wire of the cell, so that no wire paints over a cut
proc draw::via {level x y} {
    variable vias
    lappend vias [list $level $x $y]
}

# Vias from one metal up to another at one point
proc draw::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc draw::flush_vias {} {
    variable vias
    foreach entry $vias {
        lassign $entry level x y
        lassign [kit::via $level] cut pad lower upper type
        rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
    set vias {}
}

proc draw::pin {name index direction layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c [kit::layer $layer]
    port make $index
    if {$name in {vdd vss}} {
        port use [expr {$name eq "vdd" ? "power" : "ground"}]
    } else {
        port use signal
    }
    port class $direction
}

# Extent of some layers in the edit cell, or in a window of it
proc draw::extent {layers {window {}}} {
    if {$window eq ""} {
        box values -1000000i -1000000i 1000000i 1000000i
    } else {
        lassign $window x1 y1 x2 y2
        box values [iu $x1]i [iu $y1]i [iu $x2]i [iu $y2]i
    }
    select clear
    select area $layers
    set area [select bbox]
    select clear
    lassign $area x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "no $layers in cell [cellname list self]"
    }
    set grid [kit::rule grid]
    return [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] [expr {$x2 * $grid}] [expr {$y2 * $grid}]]
}

# Equal pieces of one layer stacked at an even pitch, bottom first
proc draw::pieces {layer count} {
    lassign [extent $layer] x1 y1 x2 y2
    set height [expr {($y2 - $y1) / $count}]
    set pieces {}
    for {set index 0} {$index < $count} {incr index} {
        lappend pieces [extent $layer [list $x1 [expr {$y1 + $index * $height}] $x2 [expr {$y1 + ($index + 1) * $height}]]]
    }
    return $pieces
}

# Cells

proc draw::new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# The cell's point (0, 0) goes to (x, y)
proc draw::place {cell instance x y {orientation 0}} {
    point $x $y
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $instance
    select clear
}

# A transistor with its gate area, or else its gate contacts, centred on (x, y); returns its terminals
proc draw::put {cell instance x y {anchor gate}} {
    lassign [kit::shape $cell gate] gx1 gy1 gx2 gy2
    lassign [kit::shape $cell poly] px1 py1 px2 py2
    set ox [snap [expr {$x - ($gx1 + $gx2) / 2.0}]]
    if {$anchor eq "contact"} {
        set oy [snap [expr {$y - ($py1 + $py2) / 2.0}]]
    } else {
        set oy [snap [expr {$y - ($gy1 + $gy2) / 2.0}]]
    }
    place $cell $instance $ox $oy

    set columns {}
    foreach column [kit::shape $cell columns] {
        lappend columns [expr {$column + $ox}]
    }
    return [dict create \
        instance $instance \
        columns $columns \
        gate [list [expr {$gx1 + $ox}] [expr {$gy1 + $oy}] [expr {$gx2 + $ox}] [expr {$gy2 + $oy}]] \
        poly [list [expr {$px1 + $ox}] [expr {$py1 + $oy}] [expr {$px2 + $ox}] [expr {$py2 + $oy}]] \
        nf [kit::shape $cell nf]]
}

proc draw::diffusion_width {cell} {
    set columns [kit::shape $cell columns]
    return [expr {[lindex $columns end] - [lindex $columns 0] + 2 * [kit::rule diffusion_edge]}]
}

proc draw::indices {items} {
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend result $index
    }
    return $result
}

proc draw::span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Rows

# Transistors left to right from x = 0, diffusions one spacing apart, gate contacts on y = 0 unless an
# item gives the height of its gate area instead; an item is {cell instance nets ?gate_y?}
proc draw::row {items} {
    set space [kit::rule spacing]
    set placed {}
    set x 0.0
    foreach item $items {
        lassign $item cell instance nets gate_y
        set width [diffusion_width $cell]
        if {$gate_y eq ""} {
            set mos [put $cell $instance [expr {$x + $width / 2.0}] 0 contact]
        } else {
            set mos [put $cell $instance [expr {$x + $width / 2.0}] $gate_y]
        }
        dict set mos nets $nets
        lappend placed $mos
        set x [snap [expr {$x + $width + $space}]]
    }
    return $placed
}

# A row with a dummy of one finger at each end, its gate area level with the units'
proc draw::dummy_row {items dummy dummy_nets name} {
    set unit [lindex $items 0 0]
    lassign [kit::shape $unit gate] - gy1 - gy2
    lassign [kit::shape $unit poly] - py1 - py2
    set level [expr {($gy1 + $gy2) / 2.0 - ($py1 + $py2) / 2.0}]
    set placed [row [list [list $dummy ${name}_left $dummy_nets $level] {*}$items \
        [list $dummy ${name}_right $dummy_nets $level]]]
    return [dict create units [lrange $placed 1 end-1] dummies [list [lindex $placed 0] [lindex $placed end]]]
}

# Matched units in the order A B B A, repeated; an even count of each keeps the centroids together
proc draw::abba {length} {
    set pattern {}
    for {set index 0} {$index < $length} {incr index} {
        lappend pattern [lindex {A B B A} [expr {$index % 4}]]
    }
    return $pattern
}

# Units of a matched device of nf fingers times count copies: its copies when their count is even, or
# else each copy split in two halves, so that every row or half row takes an equal share
proc draw::matched_units {nf count} {
    if {$count % 2 == 0} {
        return [list $count $nf]
    }
    if {$nf % 2} {
        error "an odd count of copies of an odd finger count can't be split evenly"
    }
    return [list [expr {2 * $count}] [expr {$nf / 2}]]
}

# An interdigitated row of two matched devices, A B B A repeated, with a dummy at each end. Sides are
# dicts of cell, instance name and nets for A and B.
proc draw::interdigitated {a b units dummy dummy_nets name} {
    set items {}
    set counter(A) 0
    set counter(B) 0
    foreach which [abba [expr {2 * $units}]] {
        set side [expr {$which eq "A" ? $a : $b}]
        lappend items [list [dict get $side cell] [dict get $side name]_[incr counter($which)] [dict get $side nets]]
    }
    return [dummy_row $items $dummy $dummy_nets $name]
}

# A common-centroid array of two matched devices over two rows, A B B A over B A A B, each row with a
# dummy at each end, centred on (0, 0). Sides are dicts of name, nets and the cells of the upper and
# lower row, whose gate contacts face outwards; the rows' gate areas are gap apart.
proc draw::centroid_array {a b units dummies gap name} {
    set space [kit::rule spacing]
    set unit_top [dict get $a top]
    set unit_width [diffusion_width $unit_top]
    set dummy_width [diffusion_width [lindex $dummies 0]]
    set step [expr {2 * [snap [expr {($unit_width + $space) / 2.0}]]}]
    set edge [expr {($units - 1) * $step / 2.0}]
    set dummy_x [snap [expr {$edge + ($unit_width + $dummy_width) / 2.0 + $space}]]
    lassign [kit::shape $unit_top gate] - gy1 - gy2
    set row_y [snap [expr {($gy2 - $gy1 + $gap) / 2.0}]]

    set counter(A) 0
    set counter(B) 0
    set rows {}
    foreach row {1 2} sign {1 -1} cells {top bottom} dummy $dummies {
        set y [expr {$sign * $row_y}]
        set placed {}
        foreach which [abba $units] index [indices [abba $units]] {
            if {$row == 2} {
                set which [expr {$which eq "A" ? "B" : "A"}]
            }
            set side [expr {$which eq "A" ? $a : $b}]
            set mos [put [dict get $side $cells] [dict get $side name]_[incr counter($which)] \
                [expr {$index * $step - $edge}] $y]
            dict set mos which $which
            dict set mos nets [dict get $side nets]
            lappend placed $mos
        }
        set left [put $dummy ${name}_${row}_left [expr {-$dummy_x}] $y]
        set right [put $dummy ${name}_${row}_right $dummy_x $y]
        lappend rows [dict create sign $sign y $y units $placed dummies [list $left $right]]
    }
    set upper [join [abba $units] {}]
    set pattern "$upper over [string map {A B B A} $upper]"
    return [dict create rows $rows step $step edge $edge dummy_x $dummy_x dummy_width $dummy_width pattern $pattern]
}

proc draw::row_extent {placed} {
    set x1 {}
    set x2 {}
    set y1 {}
    set y2 {}
    set edge [kit::rule diffusion_edge]
    foreach mos $placed {
        set columns [dict get $mos columns]
        lassign [dict get $mos gate] - gy1 - gy2
        lappend x1 [expr {[lindex $columns 0] - $edge}]
        lappend x2 [expr {[lindex $columns end] + $edge}]
        lappend y1 $gy1
        lappend y2 $gy2
    }
    return [list [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] \
        [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]]
}

# Column net: drains on even columns, sources on odd ones
proc draw::column_net {index nets} {
    return [dict get $nets [expr {$index % 2 == 0 ? "d" : "s"}]]
}

# Sources go to the tap ring, so they must be on the body net
proc draw::check_sources {placed} {
    foreach mos $placed {
        if {[dict get $mos nets s] ne [dict get $mos nets b]} {
            error "[dict get $mos instance]: a source off the body net needs its own track"
        }
    }
}

proc draw::common_gate {placed} {
    set nets [lsort -unique [lmap mos $placed {dict get $mos nets g}]]
    if {[llength $nets] != 1} {
        error "one gate net a row is drawn, not [join $nets {, }]"
    }
    return [lindex $nets 0]
}

# Drain nets of a row in order of appearance, the given net first when it is one of them
proc draw::drain_nets {placed {first {}}} {
    set nets {}
    foreach mos $placed {
        set net [dict get $mos nets d]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    if {$first in $nets} {
        set nets [linsert [lsearch -all -inline -not -exact $nets $first] 0 $first]
    }
    return $nets
}

# Straps

# Drain columns to their tracks and source columns to the ring, from the gate edge given by its index
proc draw::column_wires {placed edge ring tracks spans} {
    upvar 1 $tracks track_y $spans span
    set width [kit::rule column]
    foreach mos $placed {
        set from [lindex [dict get $mos gate] $edge]
        foreach column [dict get $mos columns] index [indices [dict get $mos columns]] {
            set net [column_net $index [dict get $mos nets]]
            if {[info exists track_y($net)] && $index % 2 == 0} {
                vwire metal1 $column $from $track_y($net) $width
                via 1 $column $track_y($net)
                lappend span($net) $column
            } else {
                vwire metal1 $column $from $ring $width
            }
        }
    }
}

# Gate strap over one device's contact row; returns its centre line
proc draw::gate_bar {mos} {
    lassign [dict get $mos gate] gx1 - gx2
    lassign [dict get $mos poly] - py1 - py2
    set inset [kit::rule strap_inset]
    set overhang [kit::rule strap_overhang]
    rect metal1 [expr {$gx1 + $inset}] [expr {$py1 - $overhang}] [expr {$gx2 - $inset}] [expr {$py2 + $overhang}]
    return [snap [expr {($py1 + $py2) / 2.0}]]
}

# Gate strap along a whole row, whose contact rows must line up
proc draw::long_bar {placed} {
    set x1 {}
    set x2 {}
    set y1 {}
    set y2 {}
    foreach mos $placed {
        lassign [dict get $mos gate] gx1 - gx2
        lassign [dict get $mos poly] - py1 - py2
        lappend x1 $gx1
        lappend x2 $gx2
        lappend y1 $py1
        lappend y2 $py2
    }
    if {[llength [lsort -unique -real $y1]] != 1 || [llength [lsort -unique -real $y2]] != 1} {
        error "gate contacts of one row are not aligned"
    }
    set inset [kit::rule strap_inset]
    set overhang [kit::rule strap_overhang]
    return [list [expr {[tcl::mathfunc::min {*}$x1] + $inset}] [expr {[lindex $y1 0] - $overhang}] \
        [expr {[tcl::mathfunc::max {*}$x2] - $inset}] [expr {[lindex $y2 0] + $overhang}]]
}

# Middle of the finger nearest the centre, clear of the contact columns
proc draw::gate_middle {mos} {
    set columns [dict get $mos columns]
    set finger [expr {([llength $columns] - 2) / 2}]
    return [snap [expr {([lindex $columns $finger] + [lindex $columns [expr {$finger + 1}]]) / 2.0}]]
}

# A supply strap on metal 1 from low to high, which hops over the tap rings centred on the crossings on
# metal 2 where the kit puts metal 1 on every side of a ring
proc draw::strap {x low high width crossings} {
    set hop [kit::rule hop]
    set half [expr {$width / 2.0}]
    set from $low
    if {$hop > 0} {
        foreach y [lsort -real $crossings] {
            rect metal1 [expr {$x - $half}] $from [expr {$x + $half}] [expr {$y - $hop}]
            vwire metal2 $x [expr {$y - $hop}] [expr {$y + $hop}] $width
            via 1 $x [expr {$y - $hop}]
            via 1 $x [expr {$y + $hop}]
            set from [expr {$y + $hop}]
        }
    }
    rect metal1 [expr {$x - $half}] $from [expr {$x + $half}] $high
}

# Dummy: gate, source and drain tied in one piece of metal 1; returns the box around it. A box wider
# than the kit's wide-metal size both ways would take the wider spacing of wide metal, so such a dummy
# gets a strap over its gate contacts joined to every contact column instead.
proc draw::tie_dummy {mos} {
    lassign [dict get $mos gate] - gy1 - gy2
    lassign [dict get $mos poly] - py1 - py2
    set columns [dict get $mos columns]
    set half [expr {[kit::rule column] / 2.0}]
    set overhang [kit::rule strap_overhang]
    set tie [list [expr {[lindex $columns 0] - $half}] [expr {min($gy1, $py1 - $overhang)}] \
        [expr {[lindex $columns end] + $half}] [expr {max($gy2, $py2 + $overhang)}]]
    lassign $tie x1 y1 x2 y2
    set wide [kit::rule wide_metal]
    if {$x2 - $x1 < $wide || $y2 - $y1 < $wide} {
        rect metal1 {*}$tie
        return $tie
    }
    rect metal1 $x1 [expr {$py1 - $overhang}] $x2 [expr {$py2 + $overhang}]
    foreach column $columns {
        rect metal1 [expr {$column - $half}] $y1 [expr {$column + $half}] $y2
    }
    return $tie
}

# Drain and source tracks of one row over its channel, spread as far as the fingers allow; the net given
# leaves on the right and the others on the left, at the ends given
proc draw::channel_tracks {row finger end right_net} {
    set pitch [kit::rule pitch]
    set y [dict get $row y]
    set placed [dict get $row units]
    set track_nets {}
    foreach mos $placed {
        foreach net [list [dict get $mos nets d] [dict get $mos nets s]] {
            if {$net ni $track_nets} {lappend track_nets $net}
        }
    }
    set count [llength $track_nets]
    set spread [expr {min([kit::rule track_spread], ($finger - $pitch) / max(1, $count - 1))}]
    set exits {}
    foreach net $track_nets index [indices $track_nets] {
        set track_y [expr {$y + 2 * [snap [expr {($index - ($count - 1) / 2.0) * $spread / 2.0}]]}]
        set xs {}
        foreach mos $placed {
            foreach column [dict get $mos columns] index [indices [dict get $mos columns]] {
                if {[column_net $index [dict get $mos nets]] eq $net} {
                    via 1 $column $track_y
                    lappend xs $column
                }
            }
        }
        lappend exits [track_exit $net $track_y $xs $end $right_net]
    }
    return $exits
}

# A track from its columns out to the block's edge, right for the net given and left for any other
proc draw::track_exit {net y xs end right_net} {
    lassign [span $xs] low high
    if {$net eq $right_net} {
        hwire metal2 $y $low $end
        return [list $net right $end $y]
    }
    hwire metal2 $y $high [expr {-$end}]
    return [list $net left [expr {-$end}] $y]
}

# Tracks of both rows in the gap between them, for fingers too narrow to carry them: the shared source
# on the centre line, where the source columns of both rows meet, and each row's drains on two tracks
# of its own on its side of it
proc draw::gap_tracks {rows end right_net} {
    set pitch [kit::rule pitch]
    set width [kit::rule column]
    set exits {}
    set sources {}
    foreach row $rows side {1 -1} {
        set drains [drain_nets [dict get $row units]]
        foreach net $drains index [indices $drains] {
            set track_y($net) [expr {$side * (2 - $index) * $pitch}]
            set xs($net) {}
        }
        foreach mos [dict get $row units] {
            lassign [dict get $mos gate] - gy1 - gy2
            set edge [expr {$side > 0 ? $gy1 : $gy2}]
            foreach column [dict get $mos columns] index [indices [dict get $mos columns]] {
                set net [column_net $index [dict get $mos nets]]
                if {$index % 2 == 0} {
                    vwire metal1 $column $edge $track_y($net) $width
                    via 1 $column $track_y($net)
                    lappend xs($net) $column
                } else {
                    vwire metal1 $column $edge 0 $width
                    if {$side > 0} {
                        via 1 $column 0
                        lappend sources $column
                        set source $net
                    }
                }
            }
        }
        foreach net $drains {
            lappend exits [track_exit $net $track_y($net) $xs($net) $end $right_net]
        }
        array unset track_y
        array unset xs
    }
    lappend exits [track_exit $source 0 $sources $end $right_net]
    return $exits
}

# Tap rings

# A closed tap ring on the given centre lines, widened by one grid step where its centre would fall off
# the grid; returns the centre lines drawn
proc draw::ring {kind left bottom right top sides} {
    set grid [kit::rule grid]
    set left [snap $left]
    set bottom [snap $bottom]
    set right [snap $right]
    set top [snap $top]
    if {([iu $left] + [iu $right]) % 2} {
        set right [expr {$right + $grid}]
    }
    if {([iu $bottom] + [iu $top]) % 2} {
        set bottom [expr {$bottom - $grid}]
    }
    set x [expr {($left + $right) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]
    kit::tap_ring $kind $x $y [expr {$x - $left}] [expr {$y - $bottom}] $sides
    return [list $left $bottom $right $top]
}

# A straight tap across a block, on the grid
proc draw::strip {kind left right y sides} {
    set left [snap $left]
    set right [snap $right]
    if {([iu $left] + [iu $right]) % 2} {
        set right [expr {$right + [kit::rule grid]}]
    }
    set x [expr {($left + $right) / 2.0}]
    kit::tap_strip $kind $x [snap $y] [expr {$x - $left}] $sides
}
