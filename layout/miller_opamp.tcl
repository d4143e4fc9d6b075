# Floorplan and wiring of the two-stage Miller amplifier, drawn in Magic from a sizes file

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top miller_opamp

    # The block unless make names another design (GYRE_SIZES, GYRE_LAYOUT)
    variable sizes_path [file join $root designs miller_opamp sky130.searched.sizes]
    variable output [file join $root build layout sky130.searched]
    if {[info exists ::env(GYRE_SIZES)]} {
        set sizes_path [file normalize $::env(GYRE_SIZES)]
    }
    if {[info exists ::env(GYRE_LAYOUT)]} {
        set output [file normalize $::env(GYRE_LAYOUT)]
    }

    # A mirror row longer than this (um) is folded into two
    variable widest 100.0

    # Fingers drawn for each instance, and how
    variable drawn {}
    variable notes {}
}

proc layout::units {count} {
    return [expr {$count == 1 ? "1 unit" : "$count units"}]
}

proc layout::tally {instance fingers width how} {
    variable drawn
    variable notes
    dict incr drawn $instance $fingers
    dict set notes $instance "$how, fingers of [::gyre::show $width] um"
}

# Devices of a matched group of the topology, placed as the topology arranges it
proc layout::group {topology name} {
    set group [dict get $topology groups $name]
    set arrangement [expr {$name eq "bias" ? "family" : "centroid"}]
    if {[dict get $group arrangement] ne $arrangement} {
        error "the floorplan places the [dict get $group label] as a $arrangement, not a [dict get $group arrangement]"
    }
    return [dict get $group devices]
}

# Every transistor drawn with exactly the fingers of its sizes line
proc layout::check_drawn {sizes description} {
    variable drawn
    dict for {instance entry} [dict get $sizes devices] {
        if {[dict get [::gyre::kit::device $description [dict get $entry model]] kind] ne "mos"} {
            continue
        }
        set wanted [expr {[dict get $entry nf] * [dict get $entry count]}]
        set got [expr {[dict exists $drawn $instance] ? [dict get $drawn $instance] : 0}]
        if {$got != $wanted} {
            error "$instance: $got fingers drawn, where the sizes give $wanted"
        }
    }
}

proc layout::mos_cell {entry nf contact} {
    return [kit::transistor [dict get $entry model] [expr {[dict get $entry w] / [dict get $entry nf]}] \
        [dict get $entry l] $nf $contact]
}

proc layout::matched {sizes a b} {
    set first [dict get $sizes devices $a]
    set second [dict get $sizes devices $b]
    foreach field {model w l nf count} {
        if {[dict get $first $field] != [dict get $second $field]} {
            error "$b: $field differs from $a, so the two can't share a common centroid"
        }
    }
    if {[catch {draw::matched_units [dict get $first nf] [dict get $first count]} units]} {
        error "$a and $b: $units"
    }
    return $units
}

# Input pair

# A diode-connected device's gate strap, lifted on metal 2 from strap_y to its drain track at track_y;
# the x of the lift goes onto the track's span
proc layout::lift_strap {placed gate_net strap_y track_y span_name} {
    upvar 1 $span_name span
    foreach mos $placed {
        if {[dict get $mos nets d] eq $gate_net} {
            set middle [draw::gate_middle $mos]
            draw::via 1 $middle $strap_y
            draw::vwire metal2 $middle $strap_y $track_y
            lappend span($gate_net) $middle
            return
        }
    }
}

# Row-end dummies tied on metal 1 to a ring edge above (up) or below (down) the row; returns each tie
# as {x width}
proc layout::tie_dummies {dummies ring_y direction} {
    set ties {}
    foreach mos $dummies {
        lassign [draw::tie_dummy $mos] x1 y1 x2 y2
        set x [draw::snap [expr {($x1 + $x2) / 2.0}]]
        draw::vwire metal1 $x [expr {$direction eq "up" ? $y2 : $y1}] $ring_y 0.5
        lappend ties [list $x 0.5]
    }
    return $ties
}

# Source columns of a row that column_wires runs to the ring rather than to a track, as {x width}
proc layout::ring_columns {placed tracks} {
    upvar 1 $tracks track_y
    set found {}
    foreach mos $placed {
        foreach column [dict get $mos columns] index [draw::indices [dict get $mos columns]] {
            set net [draw::column_net $index [dict get $mos nets]]
            if {!([info exists track_y($net)] && $index % 2 == 0)} {
                lappend found [list $column [kit::rule column]]
            }
        }
    }
    return $found
}

# A supply strap of 0.5 um that would stand beside a wire ending on the same ring edge, closer than the
# kit's smallest notch of metal 1, is moved onto that wire
proc layout::beside_ties {x ties} {
    foreach tie $ties {
        lassign $tie tie_x width
        set gap [expr {abs($x - $tie_x) - (0.5 + $width) / 2.0}]
        if {$gap >= 0 && $gap < [kit::rule notch]} {
            return $tie_x
        }
    }
    return $x
}

proc layout::pair_block {sizes nets devices} {
    variable top
    lassign $devices first second
    set lift [kit::rule lift]
    set level [kit::rule level]
    set half [kit::rule ring_half]

    lassign [matched $sizes $first $second] units fingers
    set entry [dict get $sizes devices $first]
    set finger [expr {[dict get $entry w] / [dict get $entry nf]}]
    set a [dict create name $first nets [dict get $nets $first] top [mos_cell $entry $fingers top] \
        bottom [mos_cell $entry $fingers bottom]]
    set b [dict create name $second nets [dict get $nets $second] top [dict get $a top] bottom [dict get $a bottom]]
    set dummies [list [mos_cell $entry 1 top] [mos_cell $entry 1 bottom]]
    set side(A) [dict get $nets $first]
    set side(B) [dict get $nets $second]
    if {[dict get $side(A) s] ne [dict get $side(B) s] || [dict get $side(A) b] ne [dict get $side(B) b]} {
        error "$first and $second must share source and body"
    }

    # Drain and source tracks run over the channel of fingers wide enough for three of them, and else in
    # the gap between the rows. Where the rows' inner edges would lie too far from the well ring for
    # the latch-up rule, a well tap runs across the gap.
    set pitch [kit::rule pitch]
    set over [expr {$finger >= 3 * $pitch - 1e-9}]
    lassign [kit::shape [dict get $a top] gate] - gy1 - gy2
    lassign [kit::shape [dict get $a top] poly] - - - py2
    set strip [expr {$py2 - ($gy1 + $gy2) / 2.0 + $finger / 2.0 + $level + 0.35 > [kit::rule tap_reach]}]
    set gap [expr {$over ? ($strip ? 1.6 : 1.0) : 4 * $pitch + 1.1}]

    draw::new_cell ${top}_pair
    set array [draw::centroid_array $a $b $units $dummies $gap dummy_pair]
    foreach device $devices {
        tally $device [expr {$units * $fingers}] $finger "[units $units] of $fingers over two rows, [dict get $array pattern]"
    }
    set rows [dict get $array rows]
    set step [dict get $array step]
    set edge [dict get $array edge]

    # Well and substrate rings
    set reach 0
    foreach row $rows {
        foreach mos [concat [dict get $row units] [dict get $row dummies]] {
            lassign [dict get $mos poly] - py1 - py2
            set reach [expr {max($reach, abs($py1), abs($py2))}]
        }
    }
    set ntap_x [draw::snap [expr {[dict get $array dummy_x] + [dict get $array dummy_width] / 2.0 + 0.4 + [kit::rule well_half]}]]
    set ntap_y [draw::snap [expr {$reach + $level + 0.495}]]
    set ptap_x [expr {$ntap_x + [kit::rule ring_gap]}]
    set ptap_y [expr {$ntap_y + [kit::rule ring_gap]}]

    # Row wiring
    set exits {}
    if {!$over} {
        set exits [draw::gap_tracks $rows [expr {$ptap_x + $half}] [dict get $side(B) d]]
    }

    foreach row $rows {
        set sign [dict get $row sign]
        set y [dict get $row y]
        set placed [dict get $row units]

        if {$over} {
            lappend exits {*}[draw::channel_tracks $row $finger [expr {$ptap_x + $half}] [dict get $side(B) d]]
        }

        # Gates: the first net on the contact row, the second one level further out
        set gate_nets [list [dict get $side(B) g] [dict get $side(A) g]]
        if {$sign < 0} {
            set gate_nets [lreverse $gate_nets]
        }
        foreach mos $placed {
            set bar_y [draw::gate_bar $mos]
            set middle [draw::gate_middle $mos]
            if {[dict get $mos nets g] eq [lindex $gate_nets 0]} {
                draw::via 1 $middle [expr {$bar_y + $sign * $lift}]
            } else {
                set level_y [expr {$bar_y + $sign * $level}]
                draw::vwire metal1 $middle $bar_y $level_y [kit::rule column]
                draw::via 1 $middle $level_y
            }
        }
        foreach net $gate_nets offset [list $lift $level] {
            set gate_y [expr {$bar_y + $sign * $offset}]
            draw::hwire metal2 $gate_y [expr {$edge + $step / 2.0}] [expr {-$ptap_x - $half}]
            lappend exits [list $net left [expr {-$ptap_x - $half}] $gate_y]
        }

        # Dummies tied to the well ring
        foreach mos [dict get $row dummies] outward {-1 1} {
            lassign [draw::tie_dummy $mos] x1 y1 x2 y2
            set middle [draw::snap [expr {($y1 + $y2) / 2.0}]]
            if {$outward < 0} {
                draw::rect metal1 [expr {-$ntap_x}] [expr {$middle - 0.25}] $x1 [expr {$middle + 0.25}]
            } else {
                draw::rect metal1 $x2 [expr {$middle - 0.25}] $ntap_x [expr {$middle + 0.25}]
            }
        }
    }
    draw::flush_vias

    # The substrate ring first: the well ring then overwrites its substrate fill
    draw::ring substrate [expr {-$ptap_x}] [expr {-$ptap_y}] $ptap_x $ptap_y {b 100}
    draw::ring well [expr {-$ntap_x}] [expr {-$ntap_y}] $ntap_x $ntap_y {t 100 l 80 r 80}
    if {$strip} {
        draw::strip well [expr {-$ntap_x}] $ntap_x 0 {t 100}
    }
    load $top

    return [dict create cell ${top}_pair exits $exits \
        left [expr {-$ptap_x - $half}] right [expr {$ptap_x + $half}] \
        bottom [expr {-$ptap_y - $half}] top [expr {$ptap_y + $half}] \
        ring_left [expr {-$ptap_x}] ring_right $ptap_x ring_bottom [expr {-$ptap_y}] ring_top $ptap_y \
        well_left [expr {-$ntap_x}] well_right $ntap_x well_bottom [expr {-$ntap_y}] well_top $ntap_y]
}

# Current sources: one row of equal units of one finger

proc layout::bias_block {sizes nets family} {
    variable top
    set half [kit::rule well_half]
    set surround [kit::rule well_surround]

    draw::new_cell ${top}_bias
    set items {}
    foreach device $family {
        set entry [dict get $sizes devices $device]
        set cell [mos_cell $entry 1 top]
        set units [expr {[dict get $entry nf] * [dict get $entry count]}]
        for {set index 1} {$index <= $units} {incr index} {
            lappend items [list $cell ${device}_$index [dict get $nets $device]]
        }
        tally $device $units [expr {[dict get $entry w] / [dict get $entry nf]}] "[units $units] of one finger in the bias row"
    }
    set body [dict get $nets [lindex $family 0] b]
    set row [draw::dummy_row $items [lindex $items 0 0] [dict create d $body g $body s $body b $body] dummy_bias]
    set placed [dict get $row units]
    draw::check_sources $placed
    lassign [draw::row_extent [concat $placed [dict get $row dummies]]] left bottom right
    set gate_net [draw::common_gate $placed]
    set output [dict get $nets M7 d]

    # Drain tracks under the row, the gate's own drain nearest
    set track_nets [draw::drain_nets $placed $gate_net]
    foreach net $track_nets index [draw::indices $track_nets] {
        set track_y($net) [expr {$bottom - 0.55 - [kit::rule pitch] * $index}]
        set span($net) {}
    }
    set ring_bottom [expr {$track_y([lindex $track_nets end]) - 0.355 - $half}]
    draw::column_wires $placed 1 $ring_bottom track_y span

    # Gate strap, dropped on metal 2 to the drain track of its diode
    lassign [draw::long_bar $placed] bx1 by1 bx2 by2
    draw::rect metal1 $bx1 $by1 $bx2 $by2
    if {[info exists track_y($gate_net)]} {
        lift_strap $placed $gate_net [draw::snap [expr {($by1 + $by2) / 2.0}]] $track_y($gate_net) span
    }
    set ring_top [expr {$by2 + 0.21 + $half}]

    # Dummies tied to the ring above
    tie_dummies [dict get $row dummies] $ring_top up

    set ring_left [expr {$left - 0.405 - $half}]
    set ring_right [expr {$right + 0.405 + $half}]
    set exits {}
    foreach net $track_nets {
        lassign [draw::span $span($net)] low high
        if {$net eq $output} {
            set out_track [list $track_y($net) $low $high]
            draw::hwire metal2 $track_y($net) $low $high
        } else {
            set end [expr {$ring_left - $half - $surround}]
            draw::hwire metal2 $track_y($net) $high $end
            lappend exits [list $net left $end $track_y($net)]
        }
    }
    draw::flush_vias

    lassign [draw::ring well $ring_left $ring_bottom $ring_right $ring_top {t 100 b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    set margin [expr {$half + $surround}]
    return [dict create cell ${top}_bias exits $exits out_track $out_track \
        left [expr {$ring_left - $margin}] right [expr {$ring_right + $margin}] \
        bottom [expr {$ring_bottom - $margin}] top [expr {$ring_top + $margin}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Current mirror: one interdigitated row

proc layout::mirror_block {sizes nets devices} {
    variable top
    lassign $devices first second
    set half [kit::rule ring_half]

    lassign [matched $sizes $first $second] units fingers
    set entry [dict get $sizes devices $first]
    set cell [mos_cell $entry $fingers bottom]
    set body [dict get $nets $first b]
    set dummy [mos_cell $entry 1 top]
    set space [kit::rule spacing]
    set length [expr {2 * $units * ([draw::diffusion_width $cell] + $space) + 2 * ([draw::diffusion_width $dummy] + $space)}]
    set finger [expr {[dict get $entry w] / [dict get $entry nf]}]
    if {$length > $layout::widest && $finger + 2.0 <= [kit::rule tap_reach]} {
        return [folded_mirror_block $sizes $nets $devices $units $fingers]
    }

    draw::new_cell ${top}_mirror
    set row [draw::interdigitated [dict create cell $cell name $first nets [dict get $nets $first]] \
        [dict create cell $cell name $second nets [dict get $nets $second]] $units $dummy \
        [dict create d $body g $body s $body b $body] dummy_mirror]
    foreach device $devices {
        tally $device [expr {$units * $fingers}] [expr {[dict get $entry w] / [dict get $entry nf]}] \
            "[units $units] of $fingers in one row, ABBA"
    }
    set placed [dict get $row units]
    draw::check_sources $placed
    lassign [draw::row_extent [concat $placed [dict get $row dummies]]] left bottom right top_edge
    set gate_net [draw::common_gate $placed]

    # Drain tracks over the row, the gate's own drain nearest
    set track_nets [draw::drain_nets $placed $gate_net]
    if {[lindex $track_nets 0] ne $gate_net} {
        error "$first: the mirror's gate must be a drain of its row"
    }
    foreach net $track_nets index [draw::indices $track_nets] {
        set track_y($net) [expr {$top_edge + 0.55 + [kit::rule pitch] * $index}]
        set span($net) {}
    }
    set ring_top [expr {$track_y([lindex $track_nets end]) + 0.5}]
    draw::column_wires $placed 3 $ring_top track_y span

    # Gate strap under the row, lifted to its drain track on metal 2
    lassign [draw::long_bar $placed] bx1 by1 bx2 by2
    draw::rect metal1 $bx1 $by1 $bx2 $by2
    lift_strap $placed $gate_net [draw::snap [expr {($by1 + $by2) / 2.0 - [kit::rule lift]}]] $track_y($gate_net) span

    # Dummies tied to the substrate ring
    set ties [concat [tie_dummies [dict get $row dummies] $ring_top up] [ring_columns $placed track_y]]

    set ring_left [expr {$left - 0.55}]
    set ring_right [expr {$right + 0.55}]
    set ring_bottom [expr {$by1 - 0.6 - [kit::rule strap_margin]}]
    set exits {}
    foreach net $track_nets {
        lassign [draw::span $span($net)] low high
        if {$net eq [dict get $nets $second d]} {
            set end [expr {$ring_right + $half}]
            draw::hwire metal2 $track_y($net) $low $end
            lappend exits [list $net right $end $track_y($net)]
        } else {
            set end [expr {$ring_left - $half}]
            draw::hwire metal2 $track_y($net) $high $end
            lappend exits [list $net left $end $track_y($net)]
        }
    }
    draw::flush_vias

    lassign [draw::ring substrate $ring_left $ring_bottom $ring_right $ring_top {t 100 b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    return [dict create cell ${top}_mirror exits $exits ties $ties \
        left [expr {$ring_left - $half}] right [expr {$ring_right + $half}] \
        bottom [expr {$ring_bottom - $half}] top [expr {$ring_top + $half}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Current mirror folded: a common centroid over two rows whose gate contacts face each other under one
# strap, the drain tracks of each row on its outer side

proc layout::folded_mirror_block {sizes nets devices units fingers} {
    variable top
    lassign $devices first second
    set half [kit::rule ring_half]
    set pitch [kit::rule pitch]

    set entry [dict get $sizes devices $first]
    set upper [mos_cell $entry $fingers bottom]
    set lower [mos_cell $entry $fingers top]
    set dummies [list [mos_cell $entry 1 top] [mos_cell $entry 1 bottom]]
    set body [dict get $nets $first b]
    lassign [kit::shape $upper gate] - gy1
    lassign [kit::shape $upper poly] - py1
    set gap [expr {2 * ($gy1 - $py1) + 0.4}]

    draw::new_cell ${top}_mirror
    set array [draw::centroid_array [dict create name $first nets [dict get $nets $first] top $upper bottom $lower] \
        [dict create name $second nets [dict get $nets $second] top $upper bottom $lower] $units $dummies $gap dummy_mirror]
    foreach device $devices {
        tally $device [expr {$units * $fingers}] [expr {[dict get $entry w] / [dict get $entry nf]}] \
            "[units $units] of $fingers over two rows, [dict get $array pattern]"
    }
    lassign [dict get $array rows] upper_row lower_row
    set all {}
    foreach row [list $upper_row $lower_row] {
        draw::check_sources [dict get $row units]
        lappend all {*}[dict get $row units] {*}[dict get $row dummies]
    }
    lassign [draw::row_extent $all] left bottom right top_edge
    set gate_net [draw::common_gate [concat [dict get $upper_row units] [dict get $lower_row units]]]

    # Drain tracks over the upper row and under the lower one
    set upper_nets [draw::drain_nets [dict get $upper_row units] $gate_net]
    if {[lindex $upper_nets 0] ne $gate_net} {
        error "$first: the mirror's gate must be a drain of its row"
    }
    foreach net $upper_nets index [draw::indices $upper_nets] {
        set track_up($net) [expr {$top_edge + 0.55 + $pitch * $index}]
        set span_up($net) {}
    }
    set lower_nets [draw::drain_nets [dict get $lower_row units]]
    foreach net $lower_nets index [draw::indices $lower_nets] {
        set track_down($net) [expr {$bottom - 0.55 - $pitch * $index}]
        set span_down($net) {}
    }
    set ring_top [expr {$track_up([lindex $upper_nets end]) + 0.5}]
    set ring_bottom [expr {$track_down([lindex $lower_nets end]) - 0.5}]
    draw::column_wires [dict get $upper_row units] 3 $ring_top track_up span_up
    draw::column_wires [dict get $lower_row units] 1 $ring_bottom track_down span_down

    # One gate strap over both contact rows, lifted to the upper row's drain track of the gate net
    lassign [draw::long_bar [dict get $upper_row units]] ax1 ay1 ax2 ay2
    lassign [draw::long_bar [dict get $lower_row units]] bx1 by1 bx2 by2
    draw::rect metal1 [expr {min($ax1, $bx1)}] $by1 [expr {max($ax2, $bx2)}] $ay2
    lift_strap [dict get $upper_row units] $gate_net [draw::snap [expr {($ay1 + $ay2) / 2.0}]] $track_up($gate_net) span_up

    # Dummies tied to the substrate ring, up from the upper row and down from the lower one
    set ties [concat [tie_dummies [dict get $upper_row dummies] $ring_top up] \
        [ring_columns [dict get $upper_row units] track_up]]
    tie_dummies [dict get $lower_row dummies] $ring_bottom down

    set ring_left [expr {$left - 0.55}]
    set ring_right [expr {$right + 0.55}]
    set exits {}
    foreach {tracks spans nets_of_row} {track_up span_up upper_nets track_down span_down lower_nets} {
        foreach net [set $nets_of_row] {
            set y [set ${tracks}($net)]
            lassign [draw::span [set ${spans}($net)]] low high
            if {$net eq [dict get $nets $second d]} {
                set end [expr {$ring_right + $half}]
                draw::hwire metal2 $y $low $end
                lappend exits [list $net right $end $y]
            } else {
                set end [expr {$ring_left - $half}]
                draw::hwire metal2 $y $high $end
                lappend exits [list $net left $end $y]
            }
        }
    }
    draw::flush_vias

    lassign [draw::ring substrate $ring_left $ring_bottom $ring_right $ring_top {t 100 b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    return [dict create cell ${top}_mirror exits $exits ties $ties \
        left [expr {$ring_left - $half}] right [expr {$ring_right + $half}] \
        bottom [expr {$ring_bottom - $half}] top [expr {$ring_top + $half}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Second stage: a row of M6's copies

proc layout::stage_block {sizes nets} {
    variable top
    set half [kit::rule ring_half]

    set entry [dict get $sizes devices M6]
    set cell [mos_cell $entry [dict get $entry nf] top]
    set net [dict get $nets M6]
    draw::new_cell ${top}_stage
    set items {}
    for {set index 1} {$index <= [dict get $entry count]} {incr index} {
        lappend items [list $cell M6_$index $net]
    }
    set placed [draw::row $items]
    tally M6 [expr {[dict get $entry nf] * [dict get $entry count]}] [expr {[dict get $entry w] / [dict get $entry nf]}] \
        "[dict get $entry count] of [dict get $entry nf] in one row"
    draw::check_sources $placed
    lassign [draw::row_extent $placed] left bottom right top_edge
    set ring_bottom [expr {$bottom - [kit::rule tap_clearance]}]

    # Drains on one track across the channel
    set track [draw::snap [expr {($bottom + $top_edge) / 2.0}]]
    set xs {}
    foreach mos $placed {
        lassign [dict get $mos gate] - gy1
        foreach column [dict get $mos columns] index [draw::indices [dict get $mos columns]] {
            if {$index % 2 == 0} {
                draw::via 1 $column $track
                lappend xs $column
            } else {
                draw::vwire metal1 $column $gy1 $ring_bottom [kit::rule column]
            }
        }
    }
    lassign [draw::span $xs] x1 x2
    draw::hwire metal2 $track $x1 $x2
    set middle [draw::snap [expr {($x1 + $x2) / 2.0}]]
    draw::stack $middle $track 2 [kit::plate bottom]

    # Gate strap, lifted on metal 2 out of the ring
    lassign [draw::long_bar $placed] bx1 by1 bx2 by2
    draw::rect metal1 $bx1 $by1 $bx2 $by2
    set ring_top [expr {$by2 + 0.5 + [kit::rule strap_margin]}]
    set gate_x [draw::gate_middle [lindex $placed [expr {[llength $placed] / 2}]]]
    set via_y [draw::snap [expr {($by1 + $by2) / 2.0 + [kit::rule lift]}]]
    draw::via 1 $gate_x $via_y
    draw::vwire metal2 $gate_x $via_y [expr {$ring_top + $half}]
    draw::flush_vias

    lassign [draw::ring substrate [expr {$left - 0.55}] $ring_bottom [expr {$right + 0.55}] $ring_top {b 100}] \
        ring_left ring_bottom ring_right ring_top
    load $top

    return [dict create cell ${top}_stage \
        gate [list [dict get $net g] $gate_x [expr {$ring_top + $half}]] \
        drain [list [dict get $net d] $middle $track] \
        left [expr {$ring_left - $half}] right [expr {$ring_right + $half}] \
        bottom [expr {$ring_bottom - $half}] top [expr {$ring_top + $half}] \
        ring_left $ring_left ring_right $ring_right ring_top $ring_top ring_bottom $ring_bottom]
}

# Blocks

proc layout::shift {block dx dy} {
    dict set block x [expr {([dict exists $block x] ? [dict get $block x] : 0) + $dx}]
    dict set block y [expr {([dict exists $block y] ? [dict get $block y] : 0) + $dy}]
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
        dict set block exits [lmap exit [dict get $block exits] {
            lassign $exit net side x y
            list $net $side [expr {$x + $dx}] [expr {$y + $dy}]
        }]
    }
    foreach key {gate drain} {
        if {[dict exists $block $key]} {
            lassign [dict get $block $key] net x y
            dict set block $key [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
        }
    }
    if {[dict exists $block ties]} {
        dict set block ties [lmap tie [dict get $block ties] {
            lassign $tie x width
            list [expr {$x + $dx}] $width
        }]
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
    variable sizes_path

    # Magic would otherwise write crash backups outside build/ during a long run
    crashbackups stop

    lappend ::auto_path $root
    package require gyre

    # A file that can't be drawn leaves no layout behind, old or new
    foreach stale [glob -nocomplain -directory $output *.mag *.gds] {
        file delete $stale
    }

    set sizes [::gyre::sizes::read $sizes_path]
    set kitname [dict get $sizes kit]
    set generator [file join $root layout kits $kitname.tcl]
    if {![file isfile $generator]} {
        error "kit '$kitname' has no layout generator ([::gyre::relative $generator])"
    }
    uplevel #0 [list source [file join $root layout draw.tcl]]
    uplevel #0 [list source $generator]
    set description [::gyre::kit::load $kitname]
    kit::setup $description $output
    set topology [::gyre::design::topology]

    # What the floorplan can't draw
    set expected {Cc M1 M2 M3 M4 M6 M7 MB MT Rz}
    foreach names [list [dict keys [dict get $sizes devices]] [dict keys [dict get $topology nets]]] {
        if {[lsort $names] ne $expected} {
            error "the floorplan places exactly $expected, not [lsort $names]"
        }
    }
    dict for {instance entry} [dict get $sizes devices] {
        if {[dict get [::gyre::kit::device $description [dict get $entry model]] kind] ne "mos"} {
            continue
        }
        set finger [expr {[dict get $entry w] / [dict get $entry nf]}]
        set widest [expr {2 * ([kit::rule tap_reach] - 1.5)}]
        if {$finger > $widest} {
            error "$instance: fingers of [::gyre::show $finger] um, and every row is drawn between taps, which holds fingers of up to [::gyre::show $widest] um"
        }
    }
    if {[dict get $sizes devices Rz count] != 1} {
        error "Rz: count [dict get $sizes devices Rz count], and Rz is drawn as one bar"
    }
    set nets [dict get $topology nets]

    cellname create $top
    load $top

    # Blocks and passives
    set pair [pair_block $sizes $nets [group $topology pair]]
    set bias [bias_block $sizes $nets [group $topology bias]]
    set mirror [mirror_block $sizes $nets [group $topology mirror]]
    set stage [stage_block $sizes $nets]

    set cap [dict get $sizes devices Cc]
    set res [dict get $sizes devices Rz]
    set cap_cell [kit::mim [dict get $cap model] [dict get $cap w] [dict get $cap l] [dict get $cap count]]
    lassign [kit::shape $cap_cell plate] - plate_bottom - plate_top
    set slot [expr {max($plate_top - $plate_bottom, [dict get $pair top] - [dict get $pair bottom])}]
    set bar [kit::bar [dict get $res model] [dict get $res w] [dict get $res l] $slot 2.0]
    set res_cell [dict get $bar cell]

    # Trunks left of the blocks
    set pitch [kit::rule pitch]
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
        set trunk_x($net) [expr {1.0 + $index * $pitch}]
        incr index
    }
    set left_edge [expr {1.0 + ($index - 1) * $pitch + 1.2}]

    # Bottom row: mirror, second stage and resistor, their tap rings on one rail
    set rail_y 1.0
    set mirror [shift $mirror [expr {$left_edge - [dict get $mirror left]}] \
        [expr {$rail_y - [dict get $mirror ring_bottom]}]]
    set pair [shift $pair [expr {$left_edge - [dict get $pair left]}] \
        [expr {[dict get $mirror top] + 1.5 - [dict get $pair bottom]}]]
    set n1_x [expr {[dict get $pair right] + 1.0}]
    set column_a [expr {max([dict get $mirror right] + 0.75, $n1_x)}]
    set stage [shift $stage [expr {$column_a + 0.75 - [dict get $stage left]}] \
        [expr {$rail_y - [dict get $stage ring_bottom]}]]
    set column_b [expr {[dict get $stage right] + 0.75}]

    # Cc over the second stage, and Rz in a slot as tall as Cc on its right, the lower end of Rz level
    # with the lowest top plate
    lassign [kit::shape $cap_cell plate] px1 py1 px2 py2
    lassign [lindex [kit::shape $cap_cell tiles] 0] tx1 ty1 tx2 ty2
    lassign [kit::shape $res_cell ring] rx1 ry1 rx2 ry2
    lassign [kit::shape $res_cell upper] ux1 uy1 ux2 uy2
    lassign [kit::shape $res_cell lower] lx1 ly1 lx2 ly2
    set half [kit::rule ring_half]

    set route_y [expr {max([dict get $mirror top], [dict get $stage top]) + 0.75}]

    # The route takes the height of a track of the pair (its own net) that it would pass too close to, or
    # moves up clear of it, never down towards the blocks under it
    foreach y [lsort -real [lmap exit [exits_of [list $pair] right] {lindex $exit 3}]] {
        if {abs($y - $route_y) < $pitch} {
            set route_y [expr {$y >= $route_y ? $y : $y + $pitch}]
        }
    }
    set cap_y [expr {$route_y + 1.7 - $py1}]
    set res_left [expr {max([dict get $stage right] + 1.0, $n1_x + 1.2 + $px2 - $px1 + 1.5)}]
    set cap_x [expr {$res_left - 1.5 + $px1}]
    set plate [list [expr {$cap_x - $px2}] [expr {$cap_y + $py1}] [expr {$cap_x - $px1}] [expr {$cap_y + $py2}]]
    set top_plate [list [expr {$cap_x - $tx2}] [expr {$cap_y + $ty1}] [expr {$cap_x - $tx1}] [expr {$cap_y + $ty2}]]
    set strap [kit::plate wire]
    set stack_y [expr {[lindex $top_plate 1] + $strap / 2.0}]

    set res_x [expr {$res_left - $rx1}]
    set res_y [expr {$stack_y - [draw::snap [expr {($ly1 + $ly2) / 2.0}]]}]
    set res_top [expr {$ry2 + $res_y}]
    set upper_pad [list [draw::snap [expr {($ux1 + $ux2) / 2.0 + $res_x}]] [draw::snap [expr {($uy1 + $uy2) / 2.0 + $res_y}]]]
    set lower_pad [list [draw::snap [expr {($lx1 + $lx2) / 2.0 + $res_x}]] $stack_y]
    set column_b [expr {$res_x + $rx2 + 0.75}]
    set res_tie [draw::snap [expr {($rx1 + $rx2) / 2.0 + $res_x}]]

    # Current sources on top
    set bias_bottom [expr {max([dict get $pair top] + 1.3, [lindex $plate 3] + 1.0, $res_top + 1.0)}]
    set bias [shift $bias [expr {$left_edge - [dict get $bias left]}] [expr {$bias_bottom - [dict get $bias bottom]}]]

    set lefts [exits_of [list $pair $bias $mirror] left]
    load $top
    foreach block [list $pair $bias $mirror $stage] {
        draw::place [dict get $block cell] [string map [list ${top}_ {}] [dict get $block cell]] \
            [dict get $block x] [dict get $block y]
    }
    draw::place $cap_cell Cc $cap_x $cap_y h
    draw::place $res_cell Rz $res_x $res_y

    # Left trunks
    foreach net $trunk_nets {
        set ys {}
        foreach exit $lefts {
            lassign $exit name - x y
            if {$name eq $net} {
                draw::hwire metal2 $y $x $trunk_x($net)
                draw::via 1 $trunk_x($net) $y
                lappend ys $y
            }
        }
        draw::vwire metal1 $trunk_x($net) {*}[draw::span $ys]
    }
    foreach exit $lefts {
        lassign $exit net - x y
        if {$net ni $trunk_nets} {
            draw::hwire metal2 $y $x 0.5
            set single($net) [list 0.3 [expr {$y - 0.2}] 0.7 [expr {$y + 0.2}] metal2]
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
        draw::hwire metal2 $y $x $n1_x
        draw::via 1 $n1_x $y
        lappend ys $y
    }
    foreach exit [exits_of [list $mirror] right] {
        lassign $exit net - x y
        draw::hwire metal2 $y $x $column_a
        draw::via 1 $column_a $y
        if {$column_a == $n1_x} {
            lappend ys $y
        } else {
            draw::via 1 $column_a $route_y
            draw::vwire metal1 $column_a $route_y $y
        }
    }
    draw::vwire metal1 $n1_x {*}[draw::span $ys]
    draw::via 1 $n1_x $route_y
    draw::hwire metal2 $route_y $n1_x $column_b

    lassign [dict get $stage gate] - gate_x gate_y
    draw::vwire metal2 $gate_x $gate_y $route_y

    lassign $upper_pad pad_x pad_y
    draw::via 1 $column_b $route_y
    draw::vwire metal1 $column_b $route_y $pad_y
    draw::via 1 $column_b $pad_y
    draw::hwire metal2 $pad_y $column_b $pad_x
    draw::via 1 $pad_x $pad_y

    # Rz to the top plate of Cc, and its ring down to the rail
    if {[dict get $nets Cc c0] ne [dict get $nets Rz r1]} {
        error "the floorplan expects Rz r1 on the top plate of Cc"
    }
    if {[dict get $nets Rz sub] ne [dict get $nets M3 b]} {
        error "Rz sits on the substrate, so its sub pin must be [dict get $nets M3 b]"
    }
    lassign $lower_pad pad_x pad_y
    lassign $top_plate top_x1 top_y1 top_x2 top_y2
    if {$stack_y > $top_y2 - $strap / 2.0} {
        error "Cc: a square of [::gyre::show [dict get $cap l]] um is too short to reach from Rz"
    }
    draw::stack $pad_x $stack_y 1 [kit::plate top]
    draw::hwire metal[kit::plate top] $stack_y $pad_x [expr {$top_x2 - 1.0}] $strap
    draw::vwire metal1 $res_tie $rail_y [expr {$res_y + $ry1 + $half}] 0.5

    # Output on the metal of the bottom plate of Cc
    set output_net [dict get $nets M6 d]
    if {[dict get $nets M7 d] ne $output_net || [dict get $nets Cc c1] ne $output_net} {
        error "the floorplan expects the M6 and M7 drains on the bottom plate of Cc"
    }
    lassign [dict get $stage drain] - drain_x drain_y
    lassign $plate plate_x1 plate_y1 plate_x2 plate_y2
    set join_y [expr {$plate_y1 + 0.75}]
    set plate_metal metal[kit::plate bottom]
    draw::vwire $plate_metal $drain_x $drain_y $join_y 0.5
    set entry_x [expr {min(max($drain_x, $plate_x1 + 0.75), $plate_x2 - 0.75)}]
    if {$entry_x != $drain_x} {
        draw::hwire $plate_metal $join_y $drain_x $entry_x 0.5
    }
    set out_label [list [expr {$drain_x - 0.25}] [expr {$route_y - 0.5}] [expr {$drain_x + 0.25}] [expr {$route_y + 0.5}] $plate_metal]

    lassign [dict get $bias out_track] track_y track_x1 track_x2
    set drop_x [draw::snap [expr {min(max(($track_x1 + $track_x2) / 2.0, $plate_x1 + 0.75), $plate_x2 - 0.75)}]]
    draw::hwire metal2 $track_y [expr {min($drop_x, $track_x1)}] [expr {max($drop_x, $track_x2)}]
    draw::stack $drop_x $track_y 2 [kit::plate bottom]
    draw::vwire $plate_metal $drop_x $track_y [expr {$plate_y2 - 0.75}] 0.5

    # Supplies: vdd from the pair's well ring across its substrate ring to the bias ring, and vss from the
    # mirror's ring to the pair's
    foreach {low high crossings ties} [list \
        [dict get $pair well_top] [dict get $bias ring_bottom] [list [dict get $pair ring_top]] {} \
        [dict get $mirror ring_top] [dict get $pair ring_bottom] {} [dict get $mirror ties]] {
        set left [expr {max([dict get $pair well_left], [dict get $bias ring_left], [dict get $mirror ring_left]) + 1.0}]
        set right [expr {min([dict get $pair well_right], [dict get $bias ring_right], [dict get $mirror ring_right]) - 1.0}]
        foreach fraction {0.25 0.75} {
            set x [beside_ties [draw::snap [expr {$left + $fraction * ($right - $left)}]] $ties]
            draw::strap $x $low $high 0.5 $crossings
        }
    }
    draw::hwire metal1 $rail_y [dict get $mirror ring_left] $res_tie [kit::rule column]
    draw::flush_vias

    # Ports
    set bias_middle [draw::snap [expr {([dict get $bias ring_left] + [dict get $bias ring_right]) / 2.0}]]
    set ring_top [dict get $bias ring_top]
    set column [expr {[kit::rule column] / 2.0}]
    set places([dict get $nets MB b]) [list [expr {$bias_middle - 0.5}] [expr {$ring_top - $column}] \
        [expr {$bias_middle + 0.5}] [expr {$ring_top + $column}] metal1]
    set places([dict get $nets M3 b]) [list [expr {$column_a - 0.5}] [expr {$rail_y - $column}] \
        [expr {$column_a + 0.5}] [expr {$rail_y + $column}] metal1]
    foreach net $trunk_nets {
        set places($net) [list [expr {$trunk_x($net) - 0.2}] [expr {[dict get $pair y] - 0.5}] \
            [expr {$trunk_x($net) + 0.2}] [expr {[dict get $pair y] + 0.5}] metal1]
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
        draw::pin $port [incr index] [dict get $topology directions $port] $layer $x1 $y1 $x2 $y2
    }
    check_drawn $sizes $description

    # Output files
    file mkdir $output
    cd $output
    foreach cell [concat [kit::drawn] [list ${top}_pair ${top}_bias ${top}_mirror ${top}_stage $top]] {
        load $cell
        save $cell
    }
    load $top
    gds write $top.gds
    kit::finish $top.gds
    cd $root

    select top cell
    lassign [box values] x1 y1 x2 y2
    set grid [kit::rule grid]
    set width [expr {($x2 - $x1) * $grid}]
    set height [expr {($y2 - $y1) * $grid}]
    puts "$top: [format {%.3f x %.3f um, %.1f um2} $width $height [expr {$width * $height}]]"
    variable notes
    foreach instance [dict get $sizes order] {
        if {[dict exists $notes $instance]} {
            puts "$instance: [dict get $notes $instance]"
        }
    }
    puts "Cc: [dict get $cap count] square[expr {[dict get $cap count] > 1 ? "s" : ""}] of [::gyre::show [dict get $cap w]] x [::gyre::show [dict get $cap l]] um in one column"
    puts "Rz: [expr {[dict get $bar segments] == 1 ? "one straight bar" : "one bar folded in [dict get $bar segments] segments of [::gyre::show [dict get $bar segment]] um"}], [::gyre::show [dict get $res l]] um long"
}

if {[catch {layout::build} message]} {
    set path $layout::sizes_path
    catch {set path [::gyre::relative $path]}
    puts stderr "layout of $path: $message"
    exit 1
}
exit 0
