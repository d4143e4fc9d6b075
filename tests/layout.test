# Layouts of our own sizes files, drawn by make as a user would and held to signoff's DRC and LVS

set cases tests/cases/layout

# The layout is drawn again each time, because the cases read what the generator prints
proc make_layout {sizes} {
    file delete build/layout/[file rootname [file tail $sizes]]/miller_opamp.gds
    if {[catch {exec make -s design-layout SIZES=$sizes 2>@1} output]} {
        error "make design-layout SIZES=$sizes failed: $output"
    }
    return $output
}

# DRC and LVS of one design; LVS holds every device to its sizes within 1 %
proc signoff_drawn {name {config signoff/miller_sky130.toml}} {
    catch {exec signoff run $config -D design=$name --only drc,lvs 2>@1} text
    foreach check {drc lvs} {
        if {![regexp -line "^PASS +$check " $text]} {
            error "signoff $check on $name:\n$text"
        }
    }
    if {![regexp {SIGNOFF PARTIAL[^\n]*$} [string trim $text]]} {
        error "signoff on $name:\n$text"
    }
}

# Pair of 2 fingers each, M7 in 3 copies, one Cc square, Rz folded in 5 segments
case layout_small_clean {
    set output [make_layout $::cases/layout_small.sizes]
    foreach line {"M1: 2 units of 1 over two rows" "M7: 3 units of one finger" "Cc: 1 square of 20 x 20 um"
            "Rz: one bar folded in 5 segments"} {
        if {[string first $line $output] < 0} { error "the generator did not print '$line':\n$output" }
    }
    signoff_drawn layout_small
}

# Pair of 24 fingers each in six copies (three a row, so a row ends A B), the mirror folded into two rows,
# M7 in 16 copies, M6 in two copies, Cc in three squares
case layout_wide_clean {
    set output [make_layout $::cases/layout_wide.sizes]
    foreach line {"M1: 6 units of 4 over two rows" "M3: 2 units of 4 over two rows" "M7: 16 units of one finger"
            "M6: 2 of 6 in one row"
            "Cc: 3 squares of 15 x 15 um"} {
        if {[string first $line $output] < 0} { error "the generator did not print '$line':\n$output" }
    }
    signoff_drawn layout_wide
}

# Odd copy counts, split in halves for the matched groups, pair fingers of 15 um with a well tap between
# the rows, the widest Cc squares and a 0.69 um Rz
case layout_odd_clean {
    set output [make_layout $::cases/layout_odd.sizes]
    foreach line {"M1: 6 units of 1 over two rows" "M3: 2 units of 2 in one row" "MT: 3 units of one finger"
            "M6: 3 of 7 in one row" "Cc: 2 squares of 30 x 30 um"} {
        if {[string first $line $output] < 0} { error "the generator did not print '$line':\n$output" }
    }
    signoff_drawn layout_odd
}

# A file the generator can't draw stops make with the instance and the reason, and leaves no layout,
# not even one drawn before
case layout_refuses_two_bars {
    set old build/layout/rz_two_bars/miller_opamp.gds
    file mkdir [file dirname $old]
    close [open $old w]
    file mtime $old 0
    if {![catch {exec make -s design-layout SIZES=$::cases/rz_two_bars.sizes 2>@1} output]} {
        error "make design-layout drew Rz as two bars:\n$output"
    }
    if {![string match "*layout of tests/cases/layout/rz_two_bars.sizes: Rz: count 2, and Rz is drawn as one bar*" $output]} {
        error "no reason given:\n$output"
    }
    if {[file exists $old]} { error "$old is still there" }
}

# Every device at its smallest: clean in LVS, but KLayout's hvi.2a (thick-oxide spacing) fires along one
# transistor row, so this case is a listed miss until the generator keeps that space
case layout_min_clean {
    make_layout $::cases/layout_min.sizes
    signoff_drawn layout_min
}

# IHP SG13G2

proc python_exe {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE must name the python that has KLayout's module"
    }
    return $::env(PYTHON_EXE)
}

# The IHP source as make layout draws it: the two-finger mirror, M6 in one row and Cc in two squares
case layout_ihp_source {
    if {[catch {exec make -s -W layout/kits/ihp-sg13g2.tcl build/layout/ihp/miller_opamp.gds 2>@1} output]} {
        error "make of the IHP source's layout failed:\n$output"
    }
    foreach line {"M1: 2 units of 6 over two rows" "M3: 2 units of 1 in one row, ABBA" "M6: 1 of 69 in one row"
            "M7: 8 units of one finger" "Cc: 2 squares of 25.1 x 25.1 um" "Rz: one straight bar, 13.23 um long"} {
        if {[string first $line $output] < 0} { error "the generator did not print '$line':\n$output" }
    }
}

# Odd copy counts of the pair, M6 and M7, pair fingers of 2 um with their tracks between the rows, three
# Cc squares, on signoff's IHP deck and LVS
case layout_ihp_clean {
    set output [make_layout $::cases/layout_ihp.sizes]
    foreach line {"M1: 6 units of 1 over two rows" "MT: 3 units of one finger" "M6: 3 of 9 in one row"
            "M7: 7 units of one finger" "Cc: 3 squares of 20 x 20 um" "Rz: one straight bar, 20 um long"} {
        if {[string first $line $output] < 0} { error "the generator did not print '$line':\n$output" }
    }
    signoff_drawn layout_ihp signoff/miller_ihp.toml
}

# The kit description's cap_cmim limits are those of the kit's Magic generator, which raises a smaller side
# to its minimum and cuts a larger one to its maximum, each with only a warning
case layout_ihp_cap_limits {
    set kit [::gyre::kit::load ihp-sg13g2]
    set generator [::gyre::slurp [file join [dict get $kit root] libs.tech magic ihp-sg13g2-cap.tcl]]
    if {![regexp {proc sg13g2::cap_cmim_defaults \{\} \{(.*?)\n\}} $generator -> defaults]} {
        error "the kit's Magic generator has no cap_cmim defaults"
    }
    set cap [::gyre::kit::device $kit cap_cmim]
    foreach {ours theirs} {w_min wmin l_min lmin w_max wmax l_max lmax} {
        if {![regexp "\\m$theirs\\s+(\[0-9.\]+)" $defaults -> value]} {
            error "the generator gives no $theirs for cap_cmim"
        }
        near "cap_cmim $ours" [dict get $cap $ours] $value 1e-9
    }
}

# A sizes file with a Cc side just under the generator's 2 um is refused before anything is drawn
case layout_ihp_cap_below_min {
    set sizes runs/tests/layout/ihp_cap_small.sizes
    file mkdir [file dirname $sizes]
    set text [string map {"Cc        cap_cmim      20    20    1   3" "Cc        cap_cmim      1.995 20    1   3"} \
        [::gyre::slurp $::cases/layout_ihp.sizes]]
    if {[string first "1.995" $text] < 0} { error "the case's Cc line was not found" }
    set channel [open $sizes w]
    puts -nonewline $channel $text
    close $channel
    refused {w of Cc is 1.995 um, outside the kit's 2} { ::gyre::sizes::read $sizes }
}

# nSD and EXTBlock over the rhigh bar of the IHP source, equal to the bar's own pSD and clear of the
# ring's; a layout with no rhigh and a file that is no GDS are refused
proc ihp_marks {gds} {
    set code [catch {exec [python_exe] layout/kits/ihp-sg13g2-marks.py $gds 2>@1} output]
    return [list $code $output]
}

case layout_ihp_resistor_marks {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = [c for c in layout.each_cell() if c.name.startswith("rhigh_")][0]
def region(number):
    return db.Region(cell.shapes(layout.layer(number, 0))).merged()
nsd, extblock, psd, body = region(7), region(111), region(14), region(128)
bar = [p for p in psd.each() if not db.Region(p).interacting(body).is_empty()]
print(len(bar), (nsd ^ extblock).is_empty(), (nsd ^ db.Region(bar)).is_empty(), nsd.count())
}
    set output [exec [python_exe] -c $script build/layout/ihp/miller_opamp.gds]
    if {$output ne "1 True True 1"} {
        error "nSD and EXTBlock don't match the bar's own pSD: $output"
    }
}

case layout_ihp_marks_refused {
    file mkdir runs/tests/layout
    file copy -force build/layout/sky130/miller_opamp.gds runs/tests/layout/no_rhigh.gds
    lassign [ihp_marks runs/tests/layout/no_rhigh.gds] code output
    if {!$code || ![string match "*no rhigh cell*" $output]} { error "a layout with no rhigh was marked:\n$output" }

    set channel [open runs/tests/layout/not_gds.gds w]
    puts $channel "not a layout"
    close $channel
    lassign [ihp_marks runs/tests/layout/not_gds.gds] code output
    if {!$code || ![string match "*can't be read*" $output]} { error "a file that is no GDS was taken:\n$output" }
}

