# Layout of the SKY130 two-stage Miller amplifier, drawn with the kit's device generators

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top miller_opamp

    # The signed-off block unless make names another design (GYRE_SIZES, GYRE_LAYOUT)
    variable sizes_path [file join $root designs miller_opamp sky130.sizes]
    variable output [file join $root build layout sky130]
    if {[info exists ::env(GYRE_SIZES)]} {
        set sizes_path [file normalize $::env(GYRE_SIZES)]
    }
    if {[info exists ::env(GYRE_LAYOUT)]} {
        set output [file normalize $::env(GYRE_LAYOUT)]
    }
    variable cells {}
    variable shapes
    variable vias {}

    # Internal units of 5 nm
    variable space 120
    variable pitch 160
    variable ring_gap 220

    # Gate vias sit beside the gate strap, away from the contact columns
    variable lift 50
    variable level 180
}

# Units and paint

proc layout::iu {microns} {
    return [expr {int(round($microns / 0.005))}]
}

proc layout::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]i [expr {min($y1, $y2)}]i \
        [expr {max($x1, $x2)}]i [expr {max($y1, $y2)}]i
    paint $layer
}

proc layout::hwire {layer y x1 x2 {width 80}} {
    set half [expr {$width / 2}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $width - $half}]
}

proc layout::vwire {layer x y1 y2 {width 80}} {
    set half [expr {$width / 2}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $width - $half}] [expr {max($y1, $y2) + $half}]
}

# Vias are painted after every wire of the cell, so that no wire paints over a cut.
proc layout::via {level x y} {
    variable vias
    lappend vias [list $level $x $y]
}

proc layout::flush_vias {} {
    variable vias
    foreach entry $vias {
        lassign $entry level x y
        switch -- $level {
            1 {lassign {26 36 m1 m2 via1} cut pad lower upper type}
            2 {lassign {28 38 m2 m3 via2} cut pad lower upper type}
            3 {lassign {32 50 m3 m4 via3} cut pad lower upper type}
        }
        paint_box $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        paint_box $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        paint_box $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
    set vias {}
}

proc layout::label_port {name index layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
    port make $index
    if {$name in {vdd vss}} {
        port use [expr {$name eq "vdd" ? "power" : "ground"}]
    } else {
        port use signal
    }
    port class inout
}

# Extent of some layers in the edit cell
proc layout::extent {layers} {
    box values -400000i -400000i 400000i 400000i
    select clear
    select area $layers
    set area [select bbox]
    select clear
    lassign $area x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "no $layers in cell [cellname list self]"
    }
    return $area
}

# Kit devices

proc layout::device {type parameters} {
    variable cells
    variable shapes
    variable top

    set parameters [magic::gencell_defaults $type sky130 $parameters]
    set key [list $type $parameters]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set checked [sky130::${type}_check $parameters]
    foreach field {w l nf} {
        if {[dict exists $parameters $field] &&
            abs([dict get $checked $field] - [dict get $parameters $field]) > 1e-6} {
            error "$type refuses $field = [dict get $parameters $field]"
        }
    }

    set name ${type}_[magic::get_gencell_hash $checked]
    set parent [cellname list self]
    cellname create $name
    load $name
    sky130::${type}_draw $checked
    property library sky130
    property gencell $type
    property parameters $checked
    set shapes($name) [measure $type $checked]
    load $parent

    dict set cells $key $name
    return $name
}

proc layout::measure {type parameters} {
    switch -glob -- $type {
        *fet_* {
            set gate [extent [expr {[string match *pfet* $type] ? "mvpfet" : "mvnfet"}]]
            set contacts [extent [expr {[string match *pfet* $type] ? "mvpdc" : "mvndc"}]]
            set nf [dict get $parameters nf]
            lassign $contacts x1 y1 x2
            set step [expr {($x2 - $x1 - 34) / $nf}]
            if {$step * $nf != $x2 - $x1 - 34} {
                error "$type: contacts off the grid"
            }
            set columns {}
            for {set index 0} {$index <= $nf} {incr index} {
                lappend columns [expr {$x1 + 17 + $index * $step}]
            }
            return [dict create gate $gate columns $columns poly [extent pc] nf $nf]
        }
        *cap_mim* {
            return [dict create plate [extent m3] cap [extent mimcap] top [extent mimcc]]
        }
        *res_* {
            lassign [extent xpc] x1 y1 x2 y2
            set middle [expr {($y1 + $y2) / 2}]
            box values -400000i ${middle}i 400000i 400000i
            select clear
            select area xpc
            set upper [select bbox]
            box values -400000i -400000i 400000i ${middle}i
            select clear
            select area xpc
            set lower [select bbox]
            select clear
            return [dict create upper $upper lower $lower ring [extent mvpsd]]
        }
    }
}

proc layout::shape {cell key} {
    variable shapes
    return [dict get $shapes($cell) $key]
}

# Place a transistor with its gate area, or else its gate contacts, centred on (x, y); returns its terminals
proc layout::put_mos {cell instance x y {anchor gate}} {
    lassign [shape $cell gate] gx1 gy1 gx2 gy2
    lassign [shape $cell poly] px1 py1 px2 py2
    set ox [expr {$x - ($gx1 + $gx2) / 2}]
    if {$anchor eq "contact"} {
        set oy [expr {$y - ($py1 + $py2) / 2}]
    } else {
        set oy [expr {$y - ($gy1 + $gy2) / 2}]
    }
    box values ${ox}i ${oy}i ${ox}i ${oy}i
    getcell $cell child 0 0
    identify $instance
    select clear

    set columns {}
    foreach column [shape $cell columns] {
        lappend columns [expr {$column + $ox}]
    }
    return [dict create \
        columns $columns \
        gate [list [expr {$gx1 + $ox}] [expr {$gy1 + $oy}] [expr {$gx2 + $ox}] [expr {$gy2 + $oy}]] \
        poly [list [expr {$px1 + $ox}] [expr {$py1 + $oy}] [expr {$px2 + $ox}] [expr {$py2 + $oy}]] \
        nf [shape $cell nf]]
}

proc layout::diffusion_width {cell} {
    set columns [shape $cell columns]
    return [expr {[lindex $columns end] - [lindex $columns 0] + 58}]
}

proc layout::indices {items} {
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend result $index
    }
    return $result
}

# Column net: drains on even columns, sources on odd ones
proc layout::column_net {index nets} {
    return [dict get $nets [expr {$index % 2 == 0 ? "d" : "s"}]]
}

# Drain columns to their tracks and source columns to the ring, from the gate edge given by its index
proc layout::column_wires {placed edge ring tracks spans} {
    upvar 1 $tracks track_y $spans span
    foreach mos $placed {
        set from [lindex [dict get $mos gate] $edge]
        foreach column [dict get $mos columns] index [indices [dict get $mos columns]] {
            set net [column_net $index [dict get $mos nets]]
            if {[info exists track_y($net)] && $index % 2 == 0} {
                vwire m1 $column $from $track_y($net) 46
                via 1 $column $track_y($net)
                lappend span($net) $column
            } else {
                vwire m1 $column $from $ring 46
            }
        }
    }
}

# Gate strap over the contact row, joining the fingers
proc layout::gate_bar {mos} {
    lassign [dict get $mos gate] gx1 - gx2
    lassign [dict get $mos poly] - py1 - py2
    paint_box m1 [expr {$gx1 + 4}] [expr {$py1 - 6}] [expr {$gx2 - 4}] [expr {$py2 + 6}]
    return [expr {($py1 + $py2) / 2}]
}

# Middle of the finger nearest the centre, clear of the contact columns
proc layout::gate_middle {mos} {
    set columns [dict get $mos columns]
    set finger [expr {([llength $columns] - 2) / 2}]
    return [expr {([lindex $columns $finger] + [lindex $columns [expr {$finger + 1}]]) / 2}]
}

# Dummy: gate, source and drain tied in one piece of metal 1
proc layout::tie_dummy {mos} {
    lassign [dict get $mos gate] - gy1 - gy2
    lassign [dict get $mos poly] - py1 - py2
    set columns [dict get $mos columns]
    set low [expr {min($gy1, $py1 - 6)}]
    set high [expr {max($gy2, $py2 + 6)}]
    paint_box m1 [expr {[lindex $columns 0] - 23}] $low [expr {[lindex $columns end] + 23}] $high
    return [list [expr {[lindex $columns 0] - 23}] $low [expr {[lindex $columns end] + 23}] $high]
}

# Tap rings drawn by the kit's guard ring routine, with metal 1 on the sides given as {side coverage}.
# Contacts on two sides that meet must stop short of the corner, where their strips would overlap.
proc layout::ring {kind x y half_width half_height sides} {
    set parameters [dict merge $sky130::ruleset {
        glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 full_metal 1
        viagt 0 viagb 0 viagl 0 viagr 0
    }]
    if {$kind eq "ntap"} {
        dict set parameters plus_diff_type mvnsd
        dict set parameters plus_contact_type mvnsc
        dict set parameters sub_type nwell
        dict set parameters guard_sub_type nwell
        dict set parameters guard_sub_surround 0.33
    } else {
        dict set parameters plus_diff_type mvpsd
        dict set parameters plus_contact_type mvpsc
        dict set parameters sub_type psub
    }
    dict for {side coverage} $sides {
        dict set parameters viag$side $coverage
    }
    box values ${x}i ${y}i ${x}i ${y}i
    sky130::guard_ring [expr {2 * $half_width * 0.005}] [expr {2 * $half_height * 0.005}] $parameters
}

# Ring on the given centre lines, widened by one unit where the centre would fall off the grid
proc layout::ring_box {kind left bottom right top sides} {
    if {($left + $right) % 2} {incr right}
    if {($bottom + $top) % 2} {incr bottom -1}
    set x [expr {($left + $right) / 2}]
    set y [expr {($bottom + $top) / 2}]
    ring $kind $x $y [expr {$x - $left}] [expr {$y - $bottom}] $sides
    return [list $left $bottom $right $top]
}

proc layout::new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Input pair

proc layout::pair_block {sizes topology} {
    variable top
    variable space
    variable ring_gap
    variable lift
    variable level

    set a [dict get $sizes devices M1]
    set b [dict get $sizes devices M2]
    foreach field {model w l nf count} {
        if {[dict get $a $field] != [dict get $b $field]} {
            error "M1 and M2 differ in $field, so they can't share a common centroid"
        }
    }
    set count [dict get $a count]
    if {$count % 2} {
        error "M1 and M2 need an even count for two rows"
    }
    set nf [dict get $a nf]
    set finger [expr {[dict get $a w] / $nf}]
    set length [dict get $a l]
    set model [dict get $a model]

    set unit_top [device $model [list w $finger l $length nf $nf guard 0 topc 1 botc 0]]
    set unit_bottom [device $model [list w $finger l $length nf $nf guard 0 topc 0 botc 1]]
    set dummy_top [device $model [list w $finger l $length nf 1 guard 0 topc 1 botc 0]]
    set dummy_bottom [device $model [list w $finger l $length nf 1 guard 0 topc 0 botc 1]]

    set nets(A) [dict get $topology nets M1]
    set nets(B) [dict get $topology nets M2]
    if {[dict get $nets(A) s] ne [dict get $nets(B) s] || [dict get $nets(A) b] ne [dict get $nets(B) b]} {
        error "M1 and M2 must share source and body"
    }

    new_cell ${top}_pair

    # Placement
    set unit_width [diffusion_width $unit_top]
    set dummy_width [diffusion_width $dummy_top]
    set step [expr {$unit_width + $space}]
    incr step [expr {$step % 2}]
    set edge [expr {($count - 1) * $step / 2}]
    set dummy_x [expr {$edge + ($unit_width + $dummy_width) / 2 + $space}]
    set finger_iu [iu $finger]
    set row_y [expr {($finger_iu + 200) / 2}]

    set pattern {}
    for {set index 0} {$index < $count} {incr index} {
        lappend pattern [lindex {A B B A} [expr {$index % 4}]]
    }
    set counter(A) 0
    set counter(B) 0
    set rows {}
    foreach row {1 2} sign {1 -1} unit [list $unit_top $unit_bottom] dummy [list $dummy_top $dummy_bottom] {
        set y [expr {$sign * $row_y}]
        set units {}
        for {set index 0} {$index < $count} {incr index} {
            set which [lindex $pattern $index]
            if {$row == 2} {
                set which [expr {$which eq "A" ? "B" : "A"}]
            }
            set device [expr {$which eq "A" ? "M1" : "M2"}]
            set x [expr {$index * $step - $edge}]
            set mos [put_mos $unit ${device}_[incr counter($which)] $x $y]
            dict set mos which $which
            lappend units $mos
        }
        set left [put_mos $dummy dummy_pair_${row}_left [expr {-$dummy_x}] $y]
        set right [put_mos $dummy dummy_pair_${row}_right $dummy_x $y]
        lappend rows [dict create sign $sign y $y units $units dummies [list $left $right]]
    }

    # Well and guard rings
    set reach 0
    foreach row $rows {
        foreach mos [concat [dict get $row units] [dict get $row dummies]] {
            lassign [dict get $mos poly] - py1 - py2
            set reach [expr {max($reach, abs($py1), abs($py2))}]
        }
    }
    set ntap_x [expr {$dummy_x + $dummy_width / 2 + 80 + 29}]
    set ntap_y [expr {$reach + $level + 36 + 40 + 23}]
    set ptap_x [expr {$ntap_x + $ring_gap}]
    set ptap_y [expr {$ntap_y + $ring_gap}]

    # Row wiring
    set exits {}
    foreach row $rows {
        set sign [dict get $row sign]
        set y [dict get $row y]
        set units [dict get $row units]

        # Drain and source tracks over the channel
        set track_nets {}
        foreach mos $units {
            set which [dict get $mos which]
            foreach net [list [dict get $nets($which) d] [dict get $nets($which) s]] {
                if {$net ni $track_nets} {lappend track_nets $net}
            }
        }
        set track_count [llength $track_nets]
        set spread [expr {min(300, ($finger_iu - 160) / max(1, $track_count - 1))}]
        if {$spread < 160} {
            error "pair fingers of $finger um are too narrow for $track_count tracks over the channel"
        }
        set index 0
        foreach net $track_nets {
            set track_y($net) [expr {$y + int(round(($index - ($track_count - 1) / 2.0) * $spread / 2.0)) * 2}]
            incr index
        }
        foreach net $track_nets {
            set xs {}
            foreach mos $units {
                set which [dict get $mos which]
                foreach column [dict get $mos columns] index [indices [dict get $mos columns]] {
                    if {[column_net $index $nets($which)] eq $net} {
                        via 1 $column $track_y($net)
                        lappend xs $column
                    }
                }
            }
            set side [expr {$net eq [dict get $nets(B) d] ? "right" : "left"}]
            set end [expr {$side eq "right" ? $ptap_x + 29 : -$ptap_x - 29}]
            hwire m2 $track_y($net) [expr {$side eq "right" ? [::tcl::mathfunc::min {*}$xs] : [::tcl::mathfunc::max {*}$xs]}] $end
            lappend exits [list $net $side $end $track_y($net)]
        }

        # Gates: the first net on the contact row, the second one level further out
        set gate_nets [list [dict get $nets(B) g] [dict get $nets(A) g]]
        if {$sign < 0} {
            set gate_nets [lreverse $gate_nets]
        }
        set bar_y {}
        foreach mos $units {
            set bar_y [gate_bar $mos]
            set middle [gate_middle $mos]
            set net [dict get $nets([dict get $mos which]) g]
            if {$net eq [lindex $gate_nets 0]} {
                via 1 $middle [expr {$bar_y + $sign * $lift}]
            } else {
                set level_y [expr {$bar_y + $sign * $level}]
                vwire m1 $middle $bar_y $level_y 46
                via 1 $middle $level_y
            }
        }
        foreach net $gate_nets offset [list $lift $level] {
            set gate_y [expr {$bar_y + $sign * $offset}]
            hwire m2 $gate_y [expr {$edge + $step / 2}] [expr {-$ptap_x - 29}]
            lappend exits [list $net left [expr {-$ptap_x - 29}] $gate_y]
        }

        # Dummies tied to the well ring
        foreach mos [dict get $row dummies] outward {-1 1} {
            lassign [tie_dummy $mos] x1 y1 x2 y2
            set middle [expr {($y1 + $y2) / 2}]
            if {$outward < 0} {
                paint_box m1 [expr {-$ntap_x}] [expr {$middle - 50}] $x1 [expr {$middle + 50}]
            } else {
                paint_box m1 $x2 [expr {$middle - 50}] $ntap_x [expr {$middle + 50}]
            }
        }
    }
    flush_vias

    # The substrate ring first: the well ring then overwrites its substrate fill
    ring ptap 0 0 $ptap_x $ptap_y {b 100}
    ring ntap 0 0 $ntap_x $ntap_y {t 100 l 80 r 80}
    load $top

    return [dict create cell ${top}_pair exits $exits \
        left [expr {-$ptap_x - 29}] right [expr {$ptap_x + 29}] \
        bottom [expr {-$ptap_y - 29}] top [expr {$ptap_y + 29}] \
        ring_left [expr {-$ptap_x}] ring_right $ptap_x ring_bottom [expr {-$ptap_y}] ring_top $ptap_y \
        well_left [expr {-$ntap_x}] well_right $ntap_x well_bottom [expr {-$ntap_y}] well_top $ntap_y]
}

# A row of transistors, diffusions spaced by $space from x = 0 and gate contacts on y = 0,
# unless an item gives the height of its gate area instead
proc layout::row {items} {
    variable space
    set placed {}
    set x 0
    foreach item $items {
        lassign $item cell instance nets gate_y
        set width [diffusion_width $cell]
        if {$gate_y eq ""} {
            set mos [put_mos $cell $instance [expr {$x + $width / 2}] 0 contact]
        } else {
            set mos [put_mos $cell $instance [expr {$x + $width / 2}] $gate_y]
        }
        dict set mos nets $nets
        lappend placed $mos
        set x [expr {$x + $width + $space}]
    }
    return $placed
}

proc layout::mos_cell {entry topc botc} {
    set nf [dict get $entry nf]
    set model [dict get $entry model]
    return [device $model [list w [expr {[dict get $entry w] / $nf}] l [dict get $entry l] nf $nf \
        guard 0 topc $topc botc $botc]]
}

proc layout::row_extent {placed} {
    set x1 {}
    set x2 {}
    set y1 {}
    set y2 {}
    foreach mos $placed {
        set columns [dict get $mos columns]
        lassign [dict get $mos gate] - gy1 - gy2
        lappend x1 [expr {[lindex $columns 0] - 29}]
        lappend x2 [expr {[lindex $columns end] + 29}]
        lappend y1 $gy1
        lappend y2 $gy2
    }
    return [list [::tcl::mathfunc::min {*}$x1] [::tcl::mathfunc::min {*}$y1] \
        [::tcl::mathfunc::max {*}$x2] [::tcl::mathfunc::max {*}$y2]]
}

# Sources go to the tap ring, so they must be on the body net
proc layout::check_sources {placed} {
    foreach mos $placed {
        if {[dict get $mos nets s] ne [dict get $mos nets b]} {
            error "a source off the body net needs its own track: [dict get $mos nets]"
        }
    }
}

proc layout::common_gate {placed} {
    set nets {}
    foreach mos $placed {
        lappend nets [dict get $mos nets g]
    }
    set nets [lsort -unique $nets]
    if {[llength $nets] != 1} {
        error "one gate net per row is supported, not [join $nets {, }]"
    }
    return [lindex $nets 0]
}

proc layout::long_bar {placed} {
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
    if {[llength [lsort -unique $y1]] != 1 || [llength [lsort -unique $y2]] != 1} {
        error "gate contacts of one row are not aligned"
    }
    set py1 [lindex $y1 0]
    set py2 [lindex $y2 0]
    return [list [expr {[::tcl::mathfunc::min {*}$x1] + 4}] [expr {$py1 - 6}] \
        [expr {[::tcl::mathfunc::max {*}$x2] - 4}] [expr {$py2 + 6}]]
}

# Current sources

proc layout::bias_block {sizes topology} {
    variable top

    new_cell ${top}_bias
    set items {}
    foreach device {MB MT M7} {
        set entry [dict get $sizes devices $device]
        set cell [mos_cell $entry 1 0]
        for {set index 1} {$index <= [dict get $entry count]} {incr index} {
            lappend items [list $cell ${device}_$index [dict get $topology nets $device]]
        }
    }
    set placed [row $items]
    check_sources $placed
    lassign [row_extent $placed] left bottom right
    set gate_net [common_gate $placed]
    set output [dict get $topology nets M7 d]

    # Drain tracks under the row
    set track_nets {}
    foreach mos $placed {
        set net [dict get $mos nets d]
        if {$net ni $track_nets} {lappend track_nets $net}
    }
    foreach net $track_nets index [indices $track_nets] {
        set track_y($net) [expr {$bottom - 110 - 160 * $index}]
        set span($net) {}
    }
    set ring_bottom [expr {$track_y([lindex $track_nets end]) - 100}]

    column_wires $placed 1 $ring_bottom track_y span

    # Gate strap, tied to its drain track where the gate net has one
    lassign [long_bar $placed] bx1 by1 bx2 by2
    set tie [expr {$left - 100}]
    if {[info exists track_y($gate_net)]} {
        set bx1 [expr {$tie - 23}]
        vwire m1 $tie $by1 $track_y($gate_net) 46
        via 1 $tie $track_y($gate_net)
        lappend span($gate_net) $tie
    }
    paint_box m1 $bx1 $by1 $bx2 $by2

    set ring_left [expr {$left - 200}]
    set ring_right [expr {$right + 110}]
    set ring_top [expr {$by2 + 71}]
    set exits {}
    foreach net $track_nets {
        set xs $span($net)
        if {$net eq $output} {
            set out_track [list $track_y($net) [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]]
            hwire m2 $track_y($net) [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]
        } else {
            set end [expr {$ring_left - 29 - 66}]
            hwire m2 $track_y($net) [::tcl::mathfunc::max {*}$xs] $end
            lappend exits [list $net left $end $track_y($net)]
        }
    }
    flush_vias

    lassign [ring_box ntap $ring_left $ring_bottom $ring_right $ring_top {t 100 b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    return [dict create cell ${top}_bias exits $exits out_track $out_track \
        left [expr {$ring_left - 29 - 66}] right [expr {$ring_right + 29 + 66}] \
        bottom [expr {$ring_bottom - 29 - 66}] top [expr {$ring_top + 29 + 66}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Current mirror

proc layout::mirror_block {sizes topology} {
    variable top
    variable lift

    set a [dict get $sizes devices M3]
    set b [dict get $sizes devices M4]
    if {[dict get $a count] != [dict get $b count]} {
        error "M3 and M4 need the same count to interdigitate"
    }
    set cells(A) [mos_cell $a 0 1]
    set cells(B) [mos_cell $b 0 1]
    set nets(A) [dict get $topology nets M3]
    set nets(B) [dict get $topology nets M4]
    set names(A) M3
    set names(B) M4
    set body [dict get $nets(A) b]
    set dummy [device [dict get $a model] [list w [expr {[dict get $a w] / [dict get $a nf]}] \
        l [dict get $a l] nf 1 guard 0 topc 1 botc 0]]
    set dummy_nets [dict create d $body g $body s $body b $body]

    new_cell ${top}_mirror
    lassign [shape $cells(A) gate] - gy1 - gy2
    lassign [shape $cells(A) poly] - py1 - py2
    set dummy_y [expr {($gy1 + $gy2) / 2 - ($py1 + $py2) / 2}]
    set items [list [list $dummy dummy_mirror_left $dummy_nets $dummy_y]]
    set counter(A) 0
    set counter(B) 0
    for {set index 0} {$index < 2 * [dict get $a count]} {incr index} {
        set which [lindex {A B B A} [expr {$index % 4}]]
        lappend items [list $cells($which) $names($which)_[incr counter($which)] $nets($which)]
    }
    lappend items [list $dummy dummy_mirror_right $dummy_nets $dummy_y]
    set placed [row $items]
    set dummies [list [lindex $placed 0] [lindex $placed end]]
    set units [lrange $placed 1 end-1]
    check_sources $units
    lassign [row_extent $placed] left bottom right top_edge
    set gate_net [common_gate $units]

    # Drain tracks over the row
    set track_nets {}
    foreach mos $units {
        set net [dict get $mos nets d]
        if {$net ni $track_nets} {lappend track_nets $net}
    }
    if {$gate_net ni $track_nets} {
        error "the mirror gate must be a drain of the row"
    }
    foreach net $track_nets index [indices $track_nets] {
        set track_y($net) [expr {$top_edge + 110 + 160 * $index}]
        set span($net) {}
    }
    set ring_top [expr {$track_y([lindex $track_nets end]) + 100}]

    column_wires $units 3 $ring_top track_y span

    # Gate strap under the row, lifted to its drain track on metal 2
    lassign [long_bar $units] bx1 by1 bx2 by2
    paint_box m1 $bx1 $by1 $bx2 $by2
    foreach mos $units {
        if {[dict get $mos nets d] eq $gate_net} {
            set middle [gate_middle $mos]
            set via_y [expr {($by1 + $by2) / 2 - $lift}]
            via 1 $middle $via_y
            vwire m2 $middle $via_y $track_y($gate_net)
            lappend span($gate_net) $middle
            break
        }
    }

    # Dummies tied to the substrate ring
    foreach mos $dummies {
        lassign [tie_dummy $mos] x1 y1 x2 y2
        vwire m1 [expr {($x1 + $x2) / 2}] $y2 $ring_top 100
    }

    set ring_left [expr {$left - 110}]
    set ring_right [expr {$right + 110}]
    set ring_bottom [expr {$by1 - 120}]
    set exits {}
    foreach net $track_nets {
        set xs $span($net)
        if {$net eq [dict get $nets(B) d]} {
            set end [expr {$ring_right + 29}]
            hwire m2 $track_y($net) [::tcl::mathfunc::min {*}$xs] $end
            lappend exits [list $net right $end $track_y($net)]
        } else {
            set end [expr {$ring_left - 29}]
            hwire m2 $track_y($net) [::tcl::mathfunc::max {*}$xs] $end
            lappend exits [list $net left $end $track_y($net)]
        }
    }
    flush_vias

    lassign [ring_box ptap $ring_left $ring_bottom $ring_right $ring_top {t 100 b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    return [dict create cell ${top}_mirror exits $exits \
        left [expr {$ring_left - 29}] right [expr {$ring_right + 29}] \
        bottom [expr {$ring_bottom - 29}] top [expr {$ring_top + 29}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Second stage

proc layout::stage_block {sizes topology} {
    variable top
    variable lift

    set entry [dict get $sizes devices M6]
    set cell [mos_cell $entry 1 0]
    set nets [dict get $topology nets M6]
    new_cell ${top}_stage
    set items {}
    for {set index 1} {$index <= [dict get $entry count]} {incr index} {
        lappend items [list $cell M6_$index $nets]
    }
    set placed [row $items]
    check_sources $placed
    lassign [row_extent $placed] left bottom right top_edge
    set ring_bottom [expr {$bottom - 110}]

    # Drains on one track across the channel
    set track [expr {($bottom + $top_edge) / 2}]
    set xs {}
    foreach mos $placed {
        lassign [dict get $mos gate] - gy1
        foreach column [dict get $mos columns] index [indices [dict get $mos columns]] {
            if {$index % 2 == 0} {
                via 1 $column $track
                lappend xs $column
            } else {
                vwire m1 $column $gy1 $ring_bottom 46
            }
        }
    }
    set x1 [::tcl::mathfunc::min {*}$xs]
    set x2 [::tcl::mathfunc::max {*}$xs]
    hwire m2 $track $x1 $x2
    set middle [expr {($x1 + $x2) / 2}]
    via 2 $middle $track

    # Gate strap, lifted on metal 2 out of the ring
    lassign [long_bar $placed] bx1 by1 bx2 by2
    paint_box m1 $bx1 $by1 $bx2 $by2
    set ring_top [expr {$by2 + 100}]
    set gate_x [gate_middle [lindex $placed [expr {[llength $placed] / 2}]]]
    set via_y [expr {($by1 + $by2) / 2 + $lift}]
    via 1 $gate_x $via_y
    vwire m2 $gate_x $via_y [expr {$ring_top + 29}]
    flush_vias

    set ring_left [expr {$left - 110}]
    set ring_right [expr {$right + 110}]
    lassign [ring_box ptap $ring_left $ring_bottom $ring_right $ring_top {b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    return [dict create cell ${top}_stage \
        gate [list [dict get $nets g] $gate_x [expr {$ring_top + 29}]] \
        drain [list [dict get $nets d] $middle $track] \
        left [expr {$ring_left - 29}] right [expr {$ring_right + 29}] \
        bottom [expr {$ring_bottom - 29}] top [expr {$ring_top + 29}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Block placement: the cell's point (0, 0) goes to (x, y)
proc layout::put_block {cell instance x y {orientation 0}} {
    box values ${x}i ${y}i ${x}i ${y}i
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $instance
    select clear
}

proc layout::shift {block dx dy} {
    dict incr block x $dx
    dict incr block y $dy
    foreach key {left right ring_left ring_right well_left well_right} {
        if {[dict exists $block $key]} {
            dict set block $key [expr {[dict get $block $key] + $dx}]
        }
    }
    foreach key {bottom top ring_bottom ring_top well_bottom well_top} {
        if {[dict exists $block $key]} {
            dict set block $key [expr {[dict get $block $key] + $dy}]
        }
    }
    if {[dict exists $block exits]} {
        set exits {}
        foreach exit [dict get $block exits] {
            lassign $exit net side x y
            lappend exits [list $net $side [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        dict set block exits $exits
    }
    foreach key {gate drain} {
        if {[dict exists $block $key]} {
            lassign [dict get $block $key] net x y
            dict set block $key [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }
    if {[dict exists $block out_track]} {
        lassign [dict get $block out_track] y x1 x2
        dict set block out_track [list [expr {$y + $dy}] [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
    }
    return $block
}


proc layout::exits_of {blocks side} {
    set found {}
    foreach block $blocks {
        foreach exit [dict get $block exits] {
            if {[lindex $exit 1] eq $side} {
                lappend found $exit
            }
        }
    }
    return $found
}

proc layout::build {} {
    variable root
    variable top
    variable output
    variable pitch
    variable cells
    variable sizes_path

    # Magic would otherwise write crash backups outside build/ during a long run
    crashbackups stop

    lappend ::auto_path $root
    package require gyre
    set sizes [::gyre::sizes::read $sizes_path]
    if {[dict get $sizes kit] ne "sky130"} {
        error "$sizes_path is sized for kit '[dict get $sizes kit]', and this generator draws sky130 only"
    }
    set topology [source [file join $root designs miller_opamp topology.tcl]]
    set kit [::gyre::kit::load [dict get $sizes kit]]

    set expected {Cc M1 M2 M3 M4 M6 M7 MB MT Rz}
    foreach names [list [dict keys [dict get $sizes devices]] [dict keys [dict get $topology nets]]] {
        if {[lsort $names] ne $expected} {
            error "the floorplan places exactly $expected, not [lsort $names]"
        }
    }
    dict for {instance entry} [dict get $sizes devices] {
        set name [dict get [::gyre::kit::device $kit [dict get $entry model]] name]
        dict set sizes devices $instance model $name
    }
    set nets [dict get $topology nets]

    cellname create $top
    load $top

    # Blocks and passives
    set pair [pair_block $sizes $topology]
    set bias [bias_block $sizes $topology]
    set mirror [mirror_block $sizes $topology]
    set stage [stage_block $sizes $topology]

    set cap [dict get $sizes devices Cc]
    set res [dict get $sizes devices Rz]
    if {[dict get $cap count] != 1 || [dict get $res count] != 1} {
        error "Cc and Rz are drawn as single devices"
    }
    set cap_cell [device [dict get $cap model] [list w [dict get $cap w] l [dict get $cap l]]]
    set res_type [dict get $res model]_[string map {. p} [format %.2f [dict get $res w]]]
    set res_cell [device $res_type [list w [dict get $res w] l [dict get $res l] \
        guard 1 hv_guard 1 viagb 100]]

    # Trunks left of the blocks
    set lefts [exits_of [list $pair $bias $mirror] left]
    set trunk_nets {}
    foreach exit $lefts {
        set net [lindex $exit 0]
        if {[llength [lsearch -all -index 0 $lefts $net]] > 1 && $net ni $trunk_nets} {
            lappend trunk_nets $net
        }
    }
    set index 0
    foreach net $trunk_nets {
        set trunk_x($net) [expr {200 + $index * $pitch}]
        incr index
    }
    set left_edge [expr {200 + ($index - 1) * $pitch + 40 + 200}]

    # Bottom row: mirror, second stage and resistor, their tap rings on one rail
    set rail_y 200
    set mirror [shift $mirror [expr {$left_edge - [dict get $mirror left]}] \
        [expr {$rail_y - [dict get $mirror ring_bottom]}]]
    set pair [shift $pair [expr {$left_edge - [dict get $pair left]}] \
        [expr {[dict get $mirror top] + 300 - [dict get $pair bottom]}]]
    set n1_x [expr {[dict get $pair right] + 200}]
    set column_a [expr {max([dict get $mirror right] + 150, $n1_x)}]
    set stage [shift $stage [expr {$column_a + 150 - [dict get $stage left]}] \
        [expr {$rail_y - [dict get $stage ring_bottom]}]]
    set column_b [expr {[dict get $stage right] + 150}]

    # Cc beside the pair, Rz right of Cc with its top plate contact in between
    lassign [shape $cap_cell plate] px1 py1 px2 py2
    lassign [shape $cap_cell cap] cx1 cy1 cx2 cy2
    lassign [shape $cap_cell top] tx1 ty1 tx2 ty2
    lassign [shape $res_cell ring] rx1 ry1 rx2 ry2
    lassign [shape $res_cell upper] ux1 uy1 ux2 uy2
    lassign [shape $res_cell lower] lx1 ly1 lx2 ly2
    set upper_x [expr {($ux1 + $ux2) / 2}]

    set cap_x [expr {$n1_x + 240 + $px2}]
    set res_x [expr {[dict get $stage right] + 300 - $rx1}]
    set cap_x [expr {max($cap_x, $res_x + $upper_x - 50 - 280 + $cx1)}]
    set res_x [expr {max($res_x, $cap_x - $cx1 + 280 + 50 - $upper_x)}]
    set res_y [expr {$rail_y - ($ry1 + 29)}]
    set res_top [expr {$ry2 + $res_y}]
    set res_ring_right [expr {$rx2 - 29 + $res_x}]
    set upper_pad [list [expr {$upper_x + $res_x}] [expr {($uy1 + $uy2) / 2 + $res_y}]]
    set lower_pad [list [expr {($lx1 + $lx2) / 2 + $res_x}] [expr {($ly1 + $ly2) / 2 + $res_y}]]

    set route_y [expr {max([dict get $mirror top], [dict get $stage top], $res_top) + 150}]
    set cap_y [expr {$route_y + 340 - $py1}]
    set plate [list [expr {$cap_x - $px2}] [expr {$cap_y + $py1}] [expr {$cap_x - $px1}] [expr {$cap_y + $py2}]]
    set top_plate [list [expr {$cap_x - $tx2}] [expr {$cap_y + $ty1}] [expr {$cap_x - $tx1}] [expr {$cap_y + $ty2}]]
    set stack_y [expr {max([lindex $top_plate 1] + 100, $res_top + 150)}]

    # Current sources on top
    set bias_bottom [expr {max([dict get $pair top] + 260, [lindex $plate 3] + 200, $stack_y + 300)}]
    set bias [shift $bias [expr {$left_edge - [dict get $bias left]}] [expr {$bias_bottom - [dict get $bias bottom]}]]

    set lefts [exits_of [list $pair $bias $mirror] left]
    load $top
    foreach block [list $pair $bias $mirror $stage] {
        put_block [dict get $block cell] [string map [list ${top}_ {}] [dict get $block cell]] \
            [dict get $block x] [dict get $block y]
    }
    put_block $cap_cell Cc $cap_x $cap_y h
    put_block $res_cell Rz $res_x $res_y

    # Left trunks
    foreach net $trunk_nets {
        set ys {}
        foreach exit $lefts {
            lassign $exit name - x y
            if {$name eq $net} {
                hwire m2 $y $x $trunk_x($net)
                via 1 $trunk_x($net) $y
                lappend ys $y
            }
        }
        vwire m1 $trunk_x($net) [::tcl::mathfunc::min {*}$ys] [::tcl::mathfunc::max {*}$ys]
    }
    foreach exit $lefts {
        lassign $exit net - x y
        if {$net ni $trunk_nets} {
            hwire m2 $y $x 100
            set single($net) [list 60 [expr {$y - 40}] 140 [expr {$y + 40}] m2]
        }
    }

    # First-stage output: pair, mirror, second stage and Rz
    set n1 [dict get $nets M2 d]
    if {[dict get $nets M4 d] ne $n1 || [dict get $nets M6 g] ne $n1 || [dict get $nets Rz r0] ne $n1} {
        error "the floorplan expects M2 and M4 drains, the M6 gate and Rz r0 on one net"
    }
    set ys [list $route_y]
    foreach exit [exits_of [list $pair] right] {
        lassign $exit net - x y
        hwire m2 $y $x $n1_x
        via 1 $n1_x $y
        lappend ys $y
    }
    foreach exit [exits_of [list $mirror] right] {
        lassign $exit net - x y
        hwire m2 $y $x $column_a
        via 1 $column_a $y
        if {$column_a == $n1_x} {
            lappend ys $y
        } else {
            via 1 $column_a $route_y
            vwire m1 $column_a $route_y $y
        }
    }
    vwire m1 $n1_x [::tcl::mathfunc::min {*}$ys] [::tcl::mathfunc::max {*}$ys]
    via 1 $n1_x $route_y
    hwire m2 $route_y $n1_x $column_b

    lassign [dict get $stage gate] - gate_x gate_y
    vwire m2 $gate_x $gate_y $route_y

    lassign $lower_pad pad_x pad_y
    via 1 $column_b $route_y
    vwire m1 $column_b $route_y $pad_y
    via 1 $column_b $pad_y
    hwire m2 $pad_y $column_b $pad_x
    via 1 $pad_x $pad_y

    # Rz to the top plate of Cc
    if {[dict get $nets Cc c0] ne [dict get $nets Rz r1]} {
        error "the floorplan expects Rz r1 on the top plate of Cc"
    }
    if {[dict get $nets Rz sub] ne [dict get $nets M3 b]} {
        error "Rz sits on the substrate, so its sub pin must be [dict get $nets M3 b]"
    }
    lassign $upper_pad pad_x pad_y
    lassign $top_plate top_x1 top_y1 top_x2 top_y2
    if {$stack_y > $top_y2 - 100} {
        error "Cc is too short to reach from Rz"
    }
    vwire m1 $pad_x $pad_y $stack_y 46
    via 1 $pad_x $stack_y
    via 2 $pad_x $stack_y
    via 3 $pad_x $stack_y
    hwire m4 $stack_y $pad_x [expr {$top_x2 - 200}] 200

    # Output on metal 3 into the bottom plate of Cc
    set output_net [dict get $nets M6 d]
    if {[dict get $nets M7 d] ne $output_net || [dict get $nets Cc c1] ne $output_net} {
        error "the floorplan expects the M6 and M7 drains on the bottom plate of Cc"
    }
    lassign [dict get $stage drain] - drain_x drain_y
    lassign $plate plate_x1 plate_y1 plate_x2 plate_y2
    set join_y [expr {$plate_y1 + 150}]
    vwire m3 $drain_x $drain_y $join_y 100
    if {$drain_x > $plate_x2 - 150} {
        hwire m3 $join_y $drain_x [expr {$plate_x2 - 150}] 100
    }
    set out_label [list [expr {$drain_x - 50}] [expr {$route_y - 100}] [expr {$drain_x + 50}] [expr {$route_y + 100}] m3]

    lassign [dict get $bias out_track] track_y track_x1 track_x2
    set drop_x [expr {min(max(($track_x1 + $track_x2) / 2, $plate_x1 + 150), $plate_x2 - 150)}]
    hwire m2 $track_y [expr {min($drop_x, $track_x1)}] [expr {max($drop_x, $track_x2)}]
    via 2 $drop_x $track_y
    vwire m3 $drop_x $track_y [expr {$plate_y2 - 150}] 100

    # Supplies
    foreach {low high} [list [dict get $pair well_top] [dict get $bias ring_bottom] \
        [dict get $mirror ring_top] [dict get $pair ring_bottom]] {
        set left [expr {max([dict get $pair well_left], [dict get $bias ring_left], [dict get $mirror ring_left]) + 200}]
        set right [expr {min([dict get $pair well_right], [dict get $bias ring_right], [dict get $mirror ring_right]) - 200}]
        foreach fraction {0.25 0.75} {
            set x [expr {int($left + $fraction * ($right - $left))}]
            paint_box m1 [expr {$x - 50}] $low [expr {$x + 50}] $high
        }
    }
    hwire m1 $rail_y [dict get $mirror ring_left] $res_ring_right 46
    flush_vias

    # Ports
    set bias_middle [expr {([dict get $bias ring_left] + [dict get $bias ring_right]) / 2}]
    set ring_top [dict get $bias ring_top]
    set places([dict get $nets MB b]) [list [expr {$bias_middle - 100}] [expr {$ring_top - 23}] [expr {$bias_middle + 100}] [expr {$ring_top + 23}] m1]
    set places([dict get $nets M3 b]) [list [expr {$column_a - 100}] [expr {$rail_y - 23}] \
        [expr {$column_a + 100}] [expr {$rail_y + 23}] m1]
    foreach net $trunk_nets {
        set places($net) [list [expr {$trunk_x($net) - 40}] [expr {[dict get $pair y] - 100}] \
            [expr {$trunk_x($net) + 40}] [expr {[dict get $pair y] + 100}] m1]
    }
    foreach {net place} [array get single] {
        set places($net) $place
    }
    set places($output_net) $out_label
    set index 0
    foreach port [dict get $topology ports] {
        if {![info exists places($port)]} {
            error "no place for port $port"
        }
        lassign $places($port) x1 y1 x2 y2 layer
        label_port $port [incr index] $layer $x1 $y1 $x2 $y2
    }

    # Output files
    file mkdir $output
    cd $output
    foreach cell [concat [dict values $cells] [list ${top}_pair ${top}_bias ${top}_mirror ${top}_stage $top]] {
        load $cell
        save $cell
    }
    load $top
    gds write $top.gds
    cd $root

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$top: [format {%.3f x %.3f um} [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]"

    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: [llength $boxes] x $why"
        incr count [llength $boxes]
    }
    puts "$top: $count Magic DRC errors"
}

if {[catch {layout::build} message]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
