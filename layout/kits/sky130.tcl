# How SKY130 draws the layout's devices, taps and wires, by the kit's own Magic generators

namespace eval kit {
    variable kit_name sky130
    variable library sky130
    variable cells {}
    variable shapes
    variable device_names {}
    variable scratch {}

    variable layers {
        metal1 m1 metal2 m2 metal3 m3 metal4 m4
    }

    # Cc lies between metal 3 and metal 4, and the strap to its top plate is 1 um wide
    variable plates {bottom 3 top 4 wire 1.0}

    # Distances in um; the wiring's clearances hold for the 5 V devices and metals 1 to 4. Tap rings
    # carry metal 1 only on the sides that the floorplan names, so supply straps cross the others on
    # metal 1 (hop 0). The decks check no notch of metal 1 (layout_odd keeps one of 0.05 um and passes).
    variable rules {
        grid 0.005
        wire 0.4
        notch 0
        column 0.23
        column_half 0.085
        diffusion_edge 0.145
        ring_half 0.145
        well_half 0.145
        well_surround 0.33
        tap_clearance 0.55
        strap_margin 0
        hop 0
        strap_inset 0.02
        strap_overhang 0.03
        spacing 0.6
        pitch 0.8
        ring_gap 1.1
        lift 0.25
        level 0.9
        track_spread 1.5
        tap_reach 14.5
        wide_metal 3.0
    }

    # Via stacks: half cut, half pad, the metals below and above, and the cut layer
    variable vias {
        1 {0.13 0.18 m1 m2 via1}
        2 {0.14 0.19 m2 m3 via2}
        3 {0.16 0.25 m3 m4 via3}
    }
}

source [file join [file dirname [info script]] gencell.tcl]

# Device names of the tool's kit description (pfet, nfet, mim, xhigh), and a folder for trial extractions
proc kit::setup {description folder} {
    variable device_names
    variable scratch
    set scratch [file join $folder extract]
    dict for {model device} [dict get $description devices] {
        dict set device_names $model [dict get $device name]
    }
}

# Magic's GDS is complete on SKY130
proc kit::finish {gds} {}


# Transistors

# One device of nf fingers, its gate contacts on the top or bottom edge
proc kit::transistor {model finger length nf contact} {
    set top [expr {$contact eq "top"}]
    return [generate [device_name $model] [list w $finger l $length nf $nf guard 0 \
        topc $top botc [expr {!$top}]] {w l nf}]
}

proc kit::measure {type parameters} {
    switch -glob -- $type {
        *fet_* {
            set pmos [string match *pfet* $type]
            set gate [draw::extent [expr {$pmos ? "mvpfet" : "mvnfet"}]]
            lassign [draw::extent [expr {$pmos ? "mvpdc" : "mvndc"}]] x1 - x2
            set nf [dict get $parameters nf]
            set half [rule column_half]
            set step [expr {($x2 - $x1 - 2 * $half) / $nf}]
            set columns {}
            for {set index 0} {$index <= $nf} {incr index} {
                lappend columns [draw::snap [expr {$x1 + $half + $index * $step}]]
            }
            if {abs([lindex $columns end] - ($x2 - $half)) > 1e-6} {
                error "$type: contact columns off the grid"
            }
            return [dict create gate $gate columns $columns poly [draw::extent pc] nf $nf]
        }
        *cap_mim* {
            set tiles [draw::pieces mimcc [dict get $parameters ny]]
            return [dict create plate [draw::extent m3] cap [draw::extent mimcap] tiles $tiles]
        }
        *res_* {
            set ends [draw::pieces xpc 2]
            return [dict create lower [lindex $ends 0] upper [lindex $ends 1] ring [draw::extent mvpsd]]
        }
    }
}

# Capacitor

# Squares of a MIM capacitor in one column of the kit's array, plates joined in metal 4 by the generator
proc kit::mim {model w l count} {
    return [generate [device_name $model] [list w $w l $l nx 1 ny $count] {w l}]
}

# Resistor

# An xhigh bar in a substrate ring, folded into an odd number of equal segments while it is taller than
# its slot and each segment stays at least the shortest given. Magic's extraction reads a snake longer
# than the sum of its segments (by about 1.07 um plus 0.13 um a segment on the 0.35 um bar), so each
# folded bar is extracted and its segments set again until the extracted length is the file's.
proc kit::bar {model w l slot shortest} {
    variable cells
    set type [device_name $model]_[string map {. p} [format %.2f $w]]
    set cell [generate $type [list w $w l $l guard 1 hv_guard 1 viagb 100] {w l}]
    set chosen [list $cell 1 $l]
    set trials {}
    for {set segments 3} {1} {incr segments 2} {
        lassign [shape $cell ring] - y1 - y2
        if {$y2 - $y1 <= $slot || $l / $segments < $shortest} {
            break
        }
        lassign [folded $type $w $l $segments] cell length
        set chosen [list $cell $segments $length]
    }
    lassign $chosen cell segments length

    # Trial bars are dropped, so that only the bar drawn is saved
    dict for {key name} $cells {
        if {[string match ${type}_* $name] && $name ne $cell} {
            cellname delete $name
            dict unset cells $key
        }
    }
    if {$segments > 1} {
        set cell [landed $cell]
    }
    return [dict create cell $cell segments $segments segment $length]
}

# The kit's snake leaves its end contacts in local interconnect, so a cell around it lands metal 1 on both
# as the straight bar has it
proc kit::landed {bar} {
    variable cells
    variable shapes
    set name ${bar}_landed
    set parent [cellname list self]
    draw::new_cell $name
    draw::place $bar bar 0 0
    foreach end {lower upper} {
        lassign [shape $bar $end] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2.0}]
        draw::rect viali [expr {$middle - 0.095}] [expr {$y1 + 0.085}] [expr {$middle + 0.095}] [expr {$y2 - 0.085}]
        draw::rect metal1 [expr {$middle - 0.125}] [expr {$y1 + 0.025}] [expr {$middle + 0.125}] [expr {$y2 - 0.025}]
    }
    set shapes($name) $shapes($bar)
    dict set cells [list landed $bar] $name
    load $parent
    return $name
}

# Segments are kept to whole steps of two grid units: an odd step puts the snake's half lengths off the
# grid, and Magic then extracts about 0.5 um more
proc kit::folded {type w l segments} {
    set step [expr {2 * [rule grid]}]
    set length [expr {$step * round(($l - 1.07 - 0.13 * $segments) / $segments / $step)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set cell [generate $type [list w $w l $length nx $segments snake 1 guard 1 hv_guard 1 viagb 100] {w l}]
        set drawn [extracted $cell]
        set next [expr {$step * round(($length + ($l - $drawn) / $segments) / $step)}]
        if {abs($next - $length) < 1e-9} {
            break
        }
        set length $next
    }
    if {abs($drawn - $l) > max(0.002 * $l, $segments * [rule grid])} {
        error "Rz: a bar of $l um folded in $segments segments extracts as $drawn um"
    }
    return [list $cell $length]
}

# Length of a resistor cell as Magic extracts it
proc kit::extracted {cell} {
    variable scratch
    set folder $scratch
    file mkdir $folder
    set here [pwd]
    set parent [cellname list self]
    cd $folder
    load $cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    set text [::gyre::slurp $cell.spice]
    load $parent
    cd $here
    file delete -force $folder
    if {![regexp {\sl=(\S+)} $text -> length]} {
        error "no length in the extracted $cell"
    }
    return [magic::spice2float $length]
}

# Taps

# A tap ring on its centre lines, half its width and height from (x, y), by the kit's guard ring routine.
# Kind well is an n+ tap in its own n-well, substrate a p+ tap. Sides {side coverage} get metal 1 over
# their contacts; contacts on two sides that meet must stop short of the corner, where their strips would
# overlap.
proc kit::tap_ring {kind x y half_width half_height sides} {
    draw::point $x $y
    sky130::guard_ring [expr {2 * $half_width}] [expr {2 * $half_height}] [taps $kind $sides {}]
}

# A straight tap from x - half_width to x + half_width on y, drawn as a ring of no height whose ends
# carry no contacts
proc kit::tap_strip {kind x y half_width sides} {
    draw::point $x $y
    sky130::guard_ring [expr {2 * $half_width}] 0 [taps $kind $sides {glc 0 grc 0}]
}

proc kit::taps {kind sides more} {
    set parameters [dict merge $sky130::ruleset {
        glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 full_metal 1
        viagt 0 viagb 0 viagl 0 viagr 0
    } $more]
    if {$kind eq "well"} {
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
    return $parameters
}
