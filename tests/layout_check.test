# Our own layout check (layout/checks/ring_centroid.py) on the drawn designs and on layouts of patched generators

set check_cases tests/cases/layout_check

proc ring_centroid {gds args} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE must name the python that has KLayout's module"
    }
    set code [catch {exec $::env(PYTHON_EXE) layout/checks/ring_centroid.py {*}$args $gds 2>@1} output]
    return [list $code $output]
}

proc check_passes {gds} {
    lassign [ring_centroid $gds] code output
    if {$code || ![string match "*ring_centroid $gds: pass" $output]} {
        error "the check missed on $gds:\n$output"
    }
    return $output
}

proc check_misses {gds pattern args} {
    lassign [ring_centroid $gds {*}$args] code output
    if {!$code} {
        error "the check passed $gds:\n$output"
    }
    if {![regexp -line -- $pattern $output]} {
        error "the check failed $gds, but not with '$pattern':\n$output"
    }
    return $output
}

proc centroid_offset {output block} {
    if {![regexp -line "^$block: centroid offset (\\S+) nm \\(\\S+ to \\S+: dx (\\S+), dy (\\S+) nm\\)" $output -> offset dx dy]} {
        error "no $block centroid offset printed:\n$output"
    }
    return [list $offset $dx $dy]
}

# A layout of a sizes file drawn by a copy of the generator with a patch applied, as the Makefile runs
# Magic with the rcfile of the file's kit; the copy shares the tool, kits and designs of the repository
# through links
proc patched_layout {name patch sizes} {
    set folder runs/tests/layout_check/$name
    file delete -force $folder
    file mkdir $folder
    file copy layout $folder/layout
    foreach shared {gyre kits designs} {
        file link -symbolic $folder/$shared [file normalize $shared]
    }
    file copy $sizes $folder
    if {[catch {exec patch -p1 -d $folder -i [file normalize $patch] 2>@1} output]} {
        error "$patch does not apply:\n$output"
    }
    set tech [dict get {sky130 sky130A ihp-sg13g2 ihp-sg13g2} [dict get [::gyre::sizes::read $sizes] kit]]
    set rc $::env(PDK_ROOT)/$tech/libs.tech/magic/$tech.magicrc
    set here [pwd]
    cd $folder
    set ::env(GYRE_SIZES) [file tail $sizes]
    set ::env(GYRE_LAYOUT) build
    set code [catch {exec magic -dnull -noconsole -rcfile $rc layout/miller_opamp.tcl 2>@1} output]
    unset ::env(GYRE_SIZES) ::env(GYRE_LAYOUT)
    cd $here
    if {$code || ![file isfile $folder/build/miller_opamp.gds]} {
        error "the patched generator drew no layout:\n$output"
    }
    return $folder/build/miller_opamp.gds
}

# The block and the hand design, as make layout draws them
case layout_check_block {
    if {[catch {exec make -s build/layout/sky130.searched/miller_opamp.gds 2>@1} output]} {
        error "make of the block's layout failed:\n$output"
    }
    check_passes build/layout/sky130.searched/miller_opamp.gds
}

case layout_check_hand {
    if {[catch {exec make -s build/layout/sky130/miller_opamp.gds 2>@1} output]} {
        error "make of the hand design's layout failed:\n$output"
    }
    check_passes build/layout/sky130/miller_opamp.gds
}

# The generator's cases that it draws clean (not the refused rz_two_bars, not the listed miss layout_min)
foreach sizes {layout_small layout_wide layout_odd} {
    case layout_check_$sizes [list apply {{name} {
        if {[catch {exec make -s design-layout SIZES=tests/cases/layout/$name.sizes 2>@1} output]} {
            error "make design-layout SIZES=tests/cases/layout/$name.sizes failed:\n$output"
        }
        check_passes build/layout/$name/miller_opamp.gds
    }} $sizes]
}

# The guard_ring_gap fault on the hand design: 1 um of the ring's right side left out
case layout_check_ring_gap {
    set gds [patched_layout ring_gap tests/faults/guard_ring_gap.patch designs/miller_opamp/sky130.sizes]
    check_misses $gds {^MISS no closed p\+ tap ring encloses the 16 gates of M1 and M2$}
}

# One finger of M1 exchanged with one of M2 on layout_small, whose pair is one finger a unit, AB over BA.
# A finger at L = 2 um with 0.29 um of diffusion each side, 0.6 um from the next, makes a pitch of
# 2 + 2 x 0.29 + 0.6 = 3.18 um. Exchanged, the rows read BA over BA: both M1 fingers sit half a pitch
# right of the middle and both M2 fingers half a pitch left of it, so the centroids are 3180 nm apart.
case layout_check_finger_exchange {
    set gds [patched_layout finger_exchange $::check_cases/finger_exchange.patch tests/cases/layout/layout_small.sizes]
    set output [check_misses $gds {^MISS pair: centroids of M1 and M2 \S+ nm apart, more than 5 nm$}]
    lassign [centroid_offset $output pair] offset dx dy
    near "pair centroid offset (nm)" $offset 3180 5
    near "M1 to M2 in x (nm)" $dx 3180 5
    near "M1 to M2 in y (nm)" $dy 0 5
    lassign [centroid_offset $output mirror] offset
    near "mirror centroid offset (nm)" $offset 0 0.01
}

# The same for the mirror of layout_small, one row of one finger a unit, ABBA. At L = 10 um its pitch is
# 10 + 2 x 0.29 + 0.6 = 11.18 um. Exchanged, the row reads BABA: M3 (drains on nmir) sits on the second
# and fourth places and M4 (drains on n1) on the first and third, one pitch apart.
case layout_check_mirror_exchange {
    set gds [patched_layout mirror_exchange $::check_cases/mirror_exchange.patch tests/cases/layout/layout_small.sizes]
    set output [check_misses $gds {^MISS mirror: centroids of M3 and M4 \S+ nm apart, more than 5 nm$}]
    lassign [centroid_offset $output mirror] offset dx dy
    near "mirror centroid offset (nm)" $offset 11180 5
    near "M3 to M4 in x (nm)" $dx 11180 5
    lassign [centroid_offset $output pair] offset
    near "pair centroid offset (nm)" $offset 0 0.01
}

# Just inside and just past the limit of one grid step (5 nm). An M1 finger of layout_small moved right
# by 10 nm moves the centroid of its two fingers by 5 nm. An M2 finger moved right by 20 nm moves the
# M2 centroid by 10 nm, the other way round.
case layout_check_one_step_passes {
    set gds [patched_layout one_step $::check_cases/shift_one_step.patch tests/cases/layout/layout_small.sizes]
    lassign [centroid_offset [check_passes $gds] pair] offset dx
    near "pair centroid offset (nm)" $offset 5 0.01
    near "M1 to M2 in x (nm)" $dx 5 0.01
}

case layout_check_two_steps_miss {
    set gds [patched_layout two_steps $::check_cases/shift_two_steps.patch tests/cases/layout/layout_small.sizes]
    set output [check_misses $gds {^MISS pair: centroids of M1 and M2 10.0 nm apart, more than 5 nm$}]
    lassign [centroid_offset $output pair] offset dx
    near "M1 to M2 in x (nm)" $dx -10 0.01
}

# The lower row of layout_small's pair without its right dummy: the nearest gate level with the row is
# then one of another block, far out and on no supply
case layout_check_no_end_dummy {
    set gds [patched_layout no_end_dummy $::check_cases/no_end_dummy.patch tests/cases/layout/layout_small.sizes]
    set output [check_misses $gds {^MISS pair row 1 from the bottom \(2 gates\), right end: no dummy gate tied to a supply$}]
    if {[llength [regexp -all -line -inline {^MISS } $output]] != 1} {
        error "the check missed more than the right end of the lower row:\n$output"
    }
}

case layout_check_no_label {
    set gds [patched_layout no_label $::check_cases/no_label.patch tests/cases/layout/layout_small.sizes]
    check_misses $gds {^MISS no label inp in the GDS$}
}

# Inputs that are not a layout
case layout_check_not_gds {
    file mkdir runs/tests/layout_check
    set gds runs/tests/layout_check/not_a_layout.gds
    set channel [open $gds w]
    puts $channel "miller_opamp: not a layout"
    close $channel
    check_misses $gds {^MISS .*not a readable GDS}
}

case layout_check_truncated_gds {
    file mkdir runs/tests/layout_check
    set gds runs/tests/layout_check/truncated.gds
    set channel [open build/layout/sky130/miller_opamp.gds rb]
    set head [read $channel 4000]
    close $channel
    set channel [open $gds wb]
    puts -nonewline $channel $head
    close $channel
    check_misses $gds {^MISS }
}

case layout_check_no_file {
    check_misses runs/tests/layout_check/missing.gds {^MISS .*not a readable GDS}
}

# IHP SG13G2, read with the kit's layer numbers

case layout_check_ihp_source {
    if {[catch {exec make -s build/layout/ihp/miller_opamp.gds 2>@1} output]} {
        error "make of the IHP source's layout failed:\n$output"
    }
    set output [check_passes build/layout/ihp/miller_opamp.gds]
    foreach line {"kit: ihp-sg13g2" "pair: centroid offset 0.0 nm" "mirror: centroid offset 0.0 nm" "ring: on vss"} {
        if {[string first $line $output] < 0} { error "the check did not print '$line':\n$output" }
    }
}

case layout_check_ihp_case {
    if {[catch {exec make -s design-layout SIZES=tests/cases/layout/layout_ihp.sizes 2>@1} output]} {
        error "make design-layout SIZES=tests/cases/layout/layout_ihp.sizes failed:\n$output"
    }
    check_passes build/layout/layout_ihp/miller_opamp.gds
}

case layout_check_ihp_ring_gap {
    set gds [patched_layout ihp_ring_gap $::check_cases/ihp_ring_gap.patch designs/miller_opamp/ihp.sizes]
    check_misses $gds {^MISS no closed p\+ tap ring encloses the 24 gates of M1 and M2$}
}

# The first two units of the upper row exchanged on layout_ihp, whose pair is six units of one finger a
# side, ABBAAB over BAABBA. A finger at L = 1 um with its contact columns 0.19 um from the gate and 0.15
# um of diffusion beyond them is 1.68 um of diffusion, 0.6 um from the next, a pitch of 2.28 um. M1 moves
# one pitch right and M2 one pitch left in one of its six units each, so the centroids come 2 x 2280 / 6
# = 760 nm apart.
case layout_check_ihp_finger_exchange {
    set gds [patched_layout ihp_finger_exchange $::check_cases/finger_exchange.patch tests/cases/layout/layout_ihp.sizes]
    set output [check_misses $gds {^MISS pair: centroids of M1 and M2 \S+ nm apart, more than 5 nm$}]
    lassign [centroid_offset $output pair] offset dx dy
    near "pair centroid offset (nm)" $offset 760 5
    near "M1 to M2 in x (nm)" $dx 760 5
    near "M1 to M2 in y (nm)" $dy 0 5
}

# The kit named on the command line, or else found from the GDS's diffusion layer
case layout_check_kit_named {
    lassign [ring_centroid build/layout/sky130/miller_opamp.gds --kit sky130] code output
    if {$code || ![string match "*kit: sky130\n*" $output]} { error "the named kit was not taken:\n$output" }
    check_misses build/layout/sky130/miller_opamp.gds {^MISS layers missing from the GDS: NWell \(31/0\)} --kit ihp-sg13g2
    check_misses build/layout/ihp/miller_opamp.gds {^MISS layers missing from the GDS: nwell \(64/20\)} --kit sky130
    check_misses build/layout/sky130/miller_opamp.gds {^MISS no kit 'nokit': the check knows sky130, ihp-sg13g2$} --kit nokit
}

case layout_check_kit_unknown {
    file mkdir runs/tests/layout_check
    set script {
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("miller_opamp")
top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
layout.write(sys.argv[1])
}
    exec $::env(PYTHON_EXE) -c $script runs/tests/layout_check/no_diffusion.gds
    check_misses runs/tests/layout_check/no_diffusion.gds {^MISS the GDS holds the diffusion layer of no known kit}
}

