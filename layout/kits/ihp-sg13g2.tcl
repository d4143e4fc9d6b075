# How IHP SG13G2 draws the layout's devices, taps and wires, by the kit's own Magic generators

namespace eval kit {
    variable kit_name ihp-sg13g2
    variable library sg13g2
    variable cells {}
    variable shapes
    variable device_names {}

    variable layers {
        metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 metal6 m6
    }

    # Cc lies between Metal5 and TopMetal1, whose strap must be at least 1.64 um wide
    variable plates {bottom 5 top 6 wire 1.64}

    # Distances in um for the 3.3 V devices. A p+ tap of 0.34 um keeps the thick oxide that Magic grows
    # around it at least 0.86 um wide (TGO.f). An n+ tap is 1 um wide, as signoff's notes on the kit's
    # deck ask (NBL.a), and the two rings of the pair stand 0.62 um from the n-well edge on each side
    # (NW.e1, NW.f1). Every ring side carries Metal1 (see tap_ring), so rings stand further from a gate
    # strap's via (strap_margin) and the vdd straps hop over the pair's substrate ring on Metal2 (hop).
    # The p+ ring under an nmos row keeps its pSD 0.4 um from the gates (pSD.j1), rows stay within 20 um
    # of a tap (LU.b), and a notch of Metal1 narrower than 0.22 um is refused (M1.b, M1.e).
    variable rules {
        grid 0.005
        wire 0.4
        notch 0.22
        column 0.26
        column_half 0.08
        diffusion_edge 0.15
        ring_half 0.17
        well_half 0.5
        well_surround 0.62
        tap_clearance 0.6
        strap_margin 0.15
        hop 0.95
        strap_inset 0.02
        strap_overhang 0.03
        spacing 0.6
        pitch 0.8
        ring_gap 1.95
        lift 0.25
        level 0.9
        track_spread 1.5
        tap_reach 19.0
        wide_metal 10.0
    }

    # Via stacks: half cut, half pad, the metals below and above, and the cut layer. Pads of 0.4 um keep
    # the minimum area of Metal2 to Metal5 where a stack passes through them.
    variable vias {
        1 {0.1 0.2 m1 m2 via1}
        2 {0.1 0.2 m2 m3 via2}
        3 {0.1 0.2 m3 m4 via3}
        4 {0.1 0.2 m4 m5 via4}
        5 {0.31 0.82 m5 m6 via5}
    }

    # Clearance of the rhigh bar from its substrate ring, so that the bar's pSD stays clear of the ring's
    # and can be matched by nSD alone
    variable bar_clearance 0.8

    variable marks [file join [file dirname [file normalize [info script]]] ihp-sg13g2-marks.py]
}

source [file join [file dirname [info script]] gencell.tcl]

# Device names of the tool's kit description. The kit's rcfile sets Magic's units to microns, where the
# geometry reads internal units.
proc kit::setup {description folder} {
    variable device_names
    units internal
    dict for {model device} [dict get $description devices] {
        dict set device_names $model [dict get $device name]
    }
}


# Transistors

# One device of nf fingers, its gate contacts on the top or bottom edge. The generator's vias are left
# out, so that each terminal ends on Metal1 as the floorplan expects.
proc kit::transistor {model finger length nf contact} {
    set top [expr {$contact eq "top"}]
    return [generate [device_name $model] [list w $finger l $length nf $nf guard 0 \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0] {w l nf}]
}

proc kit::measure {type parameters} {
    switch -glob -- $type {
        *_pmos -
        *_nmos {
            set pmos [string match *pmos $type]
            set gate [draw::extent [expr {$pmos ? "hvpfet" : "hvnfet"}]]
            lassign [draw::extent [expr {$pmos ? "hvpdc" : "hvndc"}]] x1 - x2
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
        cap_cmim {
            set tiles [draw::pieces mimcc [dict get $parameters ny]]
            return [dict create plate [draw::extent m5] cap [draw::extent mimcap] tiles $tiles]
        }
        rhigh {
            set ends [draw::pieces pc 2]
            return [dict create lower [lindex $ends 0] upper [lindex $ends 1] ring [draw::extent psd]]
        }
    }
}

# Capacitor

# Squares of a MIM capacitor in one column, their plates joined by the generator. A guard ring would
# make the generator draw an RF capacitor, so none is asked for.
proc kit::mim {model w l count} {
    return [generate [device_name $model] [list w $w l $l nx 1 ny $count] {w l}]
}

# Resistor

# One straight rhigh bar in a p+ substrate ring contacted on every side. Its end contacts are single
# cuts ('bar 0'), as signoff's notes on the kit's deck ask (CntB.h1). The bar stays straight whatever
# its slot, which costs height where it is taller than Cc, because signoff reads a bent rhigh that no
# PCell drew as up to 2 w longer a bend.
proc kit::bar {model w l slot shortest} {
    variable bar_clearance
    set cell [generate [device_name $model] [list w $w l $l nx 1 snake 0 bar 0 vias 0 \
        guard 1 hv_guard 0 full_metal 1 glc 1 grc 1 gtc 1 gbc 1 \
        res_diff_spacing $bar_clearance end_spacing $bar_clearance] {w l}]
    return [dict create cell $cell segments 1 segment $l]
}

# Magic writes rhigh without the nSD and EXTBlock that the deck needs to see the resistor, so both are
# added to the GDS, coincident with the pSD that Magic draws over the bar
proc kit::finish {gds} {
    variable marks
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE must name the python that has KLayout's module, to add nSD and EXTBlock to $gds"
    }
    exec $::env(PYTHON_EXE) $marks $gds 2>@1
}

# Taps

# A tap ring on its centre lines, half its width and height from (x, y), by the kit's guard ring routine.
# Kind well is an n+ tap in its own n-well, substrate a p+ tap. Every side is contacted under Metal1,
# because no part of a tap may lie more than 6 um from a contact (LU.d), so wires cross a ring on metal 2.
# Sides {side coverage} set how far the contacts of the sides named run; the others run whole.
proc kit::tap_ring {kind x y half_width half_height sides} {
    draw::point $x $y
    sg13g2::guard_ring [expr {2 * $half_width}] [expr {2 * $half_height}] [taps $kind $sides {}]
}

# A straight tap from x - half_width to x + half_width on y, drawn as a ring of no height whose ends
# carry no contacts
proc kit::tap_strip {kind x y half_width sides} {
    draw::point $x $y
    sg13g2::guard_ring [expr {2 * $half_width}] 0 [taps $kind $sides {glc 0 grc 0}]
}

proc kit::taps {kind sides more} {
    set parameters [dict merge $sg13g2::ruleset {
        glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 full_metal 1
        viagt 0 viagb 0 viagl 0 viagr 0
    }]
    if {$kind eq "well"} {
        dict set parameters plus_diff_type hvnsd
        dict set parameters plus_contact_type hvnsc
        dict set parameters sub_type nwell
        dict set parameters guard_sub_type nwell
        dict set parameters guard_sub_surround 0.62
        dict set parameters diff_width [expr {2 * [rule well_half]}]
    } else {
        dict set parameters plus_diff_type hvpsd
        dict set parameters plus_contact_type hvpsc
        dict set parameters sub_type psub
        dict set parameters diff_width [expr {2 * [rule ring_half]}]
    }
    dict for {side coverage} $sides {
        dict set parameters [expr {$side in {t b} ? "tbcov" : "rlcov"}] $coverage
    }
    return [dict merge $parameters $more]
}
