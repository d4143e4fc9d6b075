# Layouts of our own sizes files, drawn by make as a user would and held to signoff's DRC and LVS

set cases tests/cases/layout

proc make_layout {sizes} {
    if {[catch {exec make -s design-layout SIZES=$sizes 2>@1} output]} {
        error "make design-layout SIZES=$sizes failed: $output"
    }
    return $output
}

# DRC and LVS of one design; LVS holds every device to its sizes within 1 %
proc signoff_drawn {name} {
    catch {exec signoff run signoff/miller_sky130.toml -D design=$name --only drc,lvs 2>@1} text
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
