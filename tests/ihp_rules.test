# Our own scripts for two IHP rules (layout/checks/lu_b.py and metal_space.py) on cases written at test
# time, each read a second time by the kit's own KLayout deck, and both scripts on the IHP layout

set ihp_rules_folder runs/tests/ihp_rules
set ihp_rules_metal {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

proc ihp_rules_python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE must name the python that has KLayout's module"
    }
    return $::env(PYTHON_EXE)
}

# The cases, written once a run by the committed writer
proc ihp_rules_file {name} {
    if {![info exists ::ihp_rules_written]} {
        file delete -force $::ihp_rules_folder
        if {[catch {exec [ihp_rules_python] tests/cases/ihp_rules/write_cases.py $::ihp_rules_folder 2>@1} output]} {
            error "the case writer failed:\n$output"
        }
        set ::ihp_rules_written 1
    }
    return $::ihp_rules_folder/$name
}

# Our reading: exit code and output of one script, without the line that exec adds on a non-zero exit
proc ihp_rules_ours {script gds args} {
    set code [catch {exec [ihp_rules_python] layout/checks/$script.py $gds {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# The kit's deck on a layout: exit code and output of tests/cases/ihp_rules/kit_deck.py
proc ihp_rules_deck {gds folder tables} {
    set code [catch {exec [ihp_rules_python] tests/cases/ihp_rules/kit_deck.py $gds $folder {*}$tables 2>@1} output]
    return [list $code $output]
}

# The kit's reading of every case of a family, from one run of its deck on the cell of each case:
# case -> sorted rules with items, among the rules judged here
proc ihp_rules_kit {family name} {
    if {![info exists ::ihp_rules_kit_$family]} {
        set ::ihp_rules_kit_$family [ihp_rules_kit_run $family]
    }
    set readings [set ::ihp_rules_kit_$family]
    if {[dict exists $readings error]} {
        error [dict get $readings error]
    }
    if {![dict exists $readings $name]} {
        return {}
    }
    return [lsort [dict get $readings $name]]
}

proc ihp_rules_kit_run {family} {
    set tables [dict get {metal {metal1 metaln topmetal2} lu_b latchup} $family]
    set judged [dict get [list metal $::ihp_rules_metal lu_b LU.b] $family]
    lassign [ihp_rules_deck [ihp_rules_file kit_$family.gds] $::ihp_rules_folder/deck_$family $tables] code output
    if {$code || ![regexp -line {^rules: (.*)$} $output -> rules]} {
        return [list error "the kit's deck did not run on the $family cases:\n$output"]
    }
    foreach rule $judged {
        if {$rule ni $rules} {
            return [list error "the kit's deck reported no rule $rule on the $family cases:\n$output"]
        }
    }
    set readings {}
    foreach {- cell rule} [regexp -all -line -inline {^(\S+) (\S+) \d+$} $output] {
        if {$cell eq "cases"} {
            return [list error "the kit's deck reported $rule outside every case:\n$output"]
        }
        if {$rule in $judged} {
            dict lappend readings $cell $rule
        }
    }
    return $readings
}

# Rules that our metal script misses, and the closest space it prints under one rule
proc ihp_rules_missed {output} {
    set missed {}
    foreach {- rule} [regexp -all -line -inline {^MISS (\S+) (?:Metal\d|TopMetal2): } $output] {
        lappend missed $rule
    }
    return [lsort $missed]
}

proc ihp_rules_rules {rules} {
    return [expr {[llength $rules] ? [join $rules {, }] : "nothing"}]
}

proc ihp_rules_closest {output rule} {
    if {[regexp -line "^(?:MISS )?[string map {. \\.} $rule] \\S+: no space under " $output]} {
        return none
    }
    if {![regexp -line "^(?:MISS )?[string map {. \\.} $rule] \\S+: closest space (\\S+) um at \\((\\S+), (\\S+)\\) um" $output -> space x y]} {
        error "no closest space under $rule printed:\n$output"
    }
    return [list $space $x $y]
}

# A metal case: the rules the case breaks as the rule is written, and per rule its closest space
# ('none' for no space in reach) and optionally its place
proc ihp_rules_metal_case {name expected figures} {
    set expected [lsort $expected]
    lassign [ihp_rules_ours metal_space [ihp_rules_file $name.gds]] code output
    set ours [ihp_rules_missed $output]
    if {$ours ne $expected || $code != ([llength $expected] > 0)} {
        error "our script flags [ihp_rules_rules $ours] (exit $code) where the rule as written flags [ihp_rules_rules $expected]:\n$output"
    }
    foreach {rule figure} $figures {
        set closest [ihp_rules_closest $output $rule]
        if {$figure eq "none" || $closest eq "none"} {
            if {$figure ne $closest} {
                error "$rule: our script reads $closest where $figure is expected:\n$output"
            }
            continue
        }
        near "$rule closest space (um)" [lindex $closest 0] [lindex $figure 0] 0.0005
        if {[llength $figure] == 3} {
            near "$rule place x (um)" [lindex $closest 1] [lindex $figure 1] 0.002
            near "$rule place y (um)" [lindex $closest 2] [lindex $figure 2] 0.002
        }
    }
    set kit [ihp_rules_kit metal $name]
    if {$kit ne $expected} {
        error "the kit's deck flags [ihp_rules_rules $kit] where the rule as written and our script flag [ihp_rules_rules $expected]"
    }
}

proc ihp_rules_largest {output} {
    if {![regexp -line {^(?:MISS )?LU\.b: largest distance to a substrate tie (\S+) um at \((\S+), (\S+)\) um} $output -> distance x y]} {
        error "no largest distance printed:\n$output"
    }
    return [list $distance $x $y]
}

# An LU.b case: pass or miss as the rule is written, with the largest distance and its place
proc ihp_rules_lu_b_case {name verdict distance x y} {
    lassign [ihp_rules_ours lu_b [ihp_rules_file $name.gds]] code output
    if {$code != ($verdict eq "miss") || ![string match "*lu_b *: [expr {$verdict eq {miss} ? {1 miss} : {pass}}]" $output]} {
        error "our script does not $verdict on $name (exit $code):\n$output"
    }
    lassign [ihp_rules_largest $output] measured at_x at_y
    near "largest distance (um)" $measured $distance 0.0015
    near "place x (um)" $at_x $x 0.002
    near "place y (um)" $at_y $y 0.002
    set kit [expr {[llength [ihp_rules_kit lu_b $name]] ? "miss" : "pass"}]
    if {$kit ne $verdict} {
        error "the kit's deck reads $kit where the rule as written and our script read $verdict"
    }
}

proc ihp_rules_refused {script gds pattern args} {
    lassign [ihp_rules_ours $script $gds {*}$args] code output
    if {!$code} {
        error "$script passed $gds:\n$output"
    }
    if {![regexp -line -- $pattern $output]} {
        error "$script failed $gds, but not with '$pattern':\n$output"
    }
    return $output
}

# Metal cases. Every pair has one line wider than twice the rule's width and one narrow line, both
# lines wide in the both_wide cases. Each expected space is the gap drawn (rule value and 5 nm).
set ihp_rules_metal_cases {
    m1e_space_inside    {}      {M1.e 0.225}
    m1e_space_past      M1.e    {M1.e {0.215 0.7075 1.0}}
    m1e_width_under     {}      {M1.e none}
    m1e_width_over      M1.e    {M1.e {0.215 0.4125 1.0}}
    m1e_run_under       {}      {M1.e none}
    m1e_run_over        M1.e    {M1.e {0.215 0.7075 1.4975}}
    m1e_both_wide       M1.e    {M1.e 0.215}
    m1f_space_inside    {}      {M1.f 0.605}
    m1f_space_past      M1.f    {M1.f 0.595}
    m1f_width_under     {}      {M1.f none}
    m1f_width_over      M1.f    {M1.f 0.595}
    m1f_run_under       {}      {M1.f none}
    m1f_run_over        M1.f    {M1.f 0.595}
    mne_space_inside    {}      {M2.e 0.245}
    mne_space_past      M2.e    {M2.e 0.235}
    mne_width_under     {}      {M2.e none}
    mne_width_over      M2.e    {M2.e 0.235}
    mne_run_under       {}      {M2.e none}
    mne_run_over        M2.e    {M2.e 0.235}
    mne_both_wide       M2.e    {M2.e 0.235}
    mnf_space_inside    {}      {M2.f 0.605}
    mnf_space_past      M2.f    {M2.f 0.595}
    mnf_width_under     {}      {M2.f none}
    mnf_width_over      M2.f    {M2.f 0.595}
    mnf_run_under       {}      {M2.f none}
    mnf_run_over        M2.f    {M2.f 0.595}
    mnf_both_wide       M2.f    {M2.f 0.595}
    tm2br_space_inside  {}      {TM2.bR 5.005}
    tm2br_space_past    TM2.bR  {TM2.bR 4.995}
    tm2br_width_under   {}      {TM2.bR none}
    tm2br_width_over    TM2.bR  {TM2.bR 4.995}
    tm2br_run_under     {}      {TM2.bR none}
    tm2br_run_over      TM2.bR  {TM2.bR 4.995}
    tm2br_both_wide     TM2.bR  {TM2.bR 4.995}
    tm2br_under_ind     {}      {TM2.bR none}
    v5_short_run        {}      {M1.e none}
    v5_wide_pair        M1.f    {M1.f {0.4 12.2 6.0} M1.e 0.4}
    mn_each_layer       {M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f}
                                {M2.e 0.235 M3.e 0.235 M4.e 0.235 M5.e 0.235 M2.f 0.595 M3.f 0.595 M4.f 0.595 M5.f 0.595}
    m1e_worse_first     M1.e    {M1.e {0.19 0.695 1.0}}
    m1e_worse_second    M1.e    {M1.e {0.19 5.695 1.0}}
}

foreach {name expected figures} $ihp_rules_metal_cases {
    case ihp_rules_$name [list ihp_rules_metal_case $name $expected $figures]
}

# LU.b cases. A strip 0.15 um wide beside a tall tie: our script reads its far edge, so the strip
# of lu_b_inside ends 19.995 um from the tie and that of lu_b_past begins 20.005 um from it.
set ihp_rules_lu_b_cases {
    lu_b_inside         pass    19.995  19.995  0.0
    lu_b_past           miss    20.155  20.155  0.0
    lu_b_far_part       miss    20.005  20.005  0.0
    lu_b_diagonal       miss    21.196  19.551  8.186
    lu_b_nwell          pass    19.9    19.9    0.0
    lu_b_worse_second   miss    25.15   25.15   0.0
    lu_b_worse_first    miss    25.15   -25.15  0.0
}

foreach {name verdict distance x y} $ihp_rules_lu_b_cases {
    case ihp_rules_$name [list ihp_rules_lu_b_case $name $verdict $distance $x $y]
}

# Missing layers. N+ with no substrate tie anywhere is a miss of LU.b for both readings. A layout
# without Metal1, or without N+ outside an NWell, has nothing for the rule to judge, which our
# scripts refuse and the kit's deck passes.
case ihp_rules_lu_b_no_tie {
    ihp_rules_refused lu_b [ihp_rules_file lu_b_no_tie.gds] {^MISS N\+ Activ outside an NWell, but no substrate tie}
    if {[ihp_rules_kit lu_b lu_b_no_tie] ne "LU.b"} {
        error "the kit's deck passes N+ with no substrate tie"
    }
}

case ihp_rules_lu_b_no_nplus {
    ihp_rules_refused lu_b [ihp_rules_file lu_b_no_nplus.gds] {^MISS no N\+ Activ outside an NWell, so LU\.b has nothing to judge$}
    if {![llength [ihp_rules_kit lu_b lu_b_no_nplus]]} {
        error "the kit's deck passes a layout with no N+ outside an NWell, which our script refuses"
    }
}

case ihp_rules_metal_no_metal1 {
    set output [ihp_rules_refused metal_space [ihp_rules_file metal_no_metal1.gds] {^MISS no Metal1 \(8/0\) in the layout$}]
    if {![string match "*metal_space *: 1 miss" $output]} {
        error "a layout without Metal1 is more than one miss:\n$output"
    }
    if {![llength [ihp_rules_kit metal metal_no_metal1]]} {
        error "the kit's deck passes a layout without Metal1, which our script refuses"
    }
}

# Inputs that are not a layout: both scripts and the kit's deck refuse them
foreach {input pattern} {
    not_a_layout.gds {not a readable GDS \(Stream has unknown format}
    truncated.gds    {not a readable GDS \(Unexpected end-of-file}
    missing.gds      {not a readable GDS \(no such file\)$}
} {
    foreach {script tables} {lu_b latchup metal_space {metal1 metaln topmetal2}} {
        case ihp_rules_${script}_[file rootname $input] [list apply {{script tables input pattern} {
            set gds [ihp_rules_file $input]
            ihp_rules_refused $script $gds "^MISS [string map {. \\.} $gds]: $pattern"
            lassign [ihp_rules_deck $gds $::ihp_rules_folder/deck_${script}_[file rootname $input] $tables] code output
            if {!$code || ![string match "the kit's deck wrote no report*" $output]} {
                error "the kit's deck did not refuse $gds:\n$output"
            }
        }} $script $tables $input $pattern]
    }
}

# Rule values without a key the scripts need
case ihp_rules_lu_b_value_missing {
    ihp_rules_refused lu_b [ihp_rules_file lu_b_inside.gds] {^MISS .*rules_without_lu_b\.json: no value for LU_b$} \
        --rules [ihp_rules_file rules_without_lu_b.json]
}

case ihp_rules_metal_value_missing {
    ihp_rules_refused metal_space [ihp_rules_file m1e_space_inside.gds] {^MISS .*rules_without_tm2_br_cr\.json: no value for TM2_bR_cr$} \
        --rules [ihp_rules_file rules_without_tm2_br_cr.json]
}

# The cases that the kit's deck reads otherwise stay as listed misses, which would also hide a fault of
# our own reading there, so our reading of them is held here on its own
case ihp_rules_our_reading_of_kit_misses {
    foreach {name rule space} {m1e_both_wide M1.e 0.215 mne_both_wide M2.e 0.235 mnf_both_wide M2.f 0.595
                               tm2br_both_wide TM2.bR 4.995 v5_wide_pair M1.f 0.4} {
        lassign [ihp_rules_ours metal_space [ihp_rules_file $name.gds]] code output
        if {!$code || [ihp_rules_missed $output] ne $rule} {
            error "our script does not miss $rule alone on $name:\n$output"
        }
        near "$name closest space (um)" [lindex [ihp_rules_closest $output $rule] 0] $space 0.0005
    }
    foreach {name distance} {lu_b_far_part 20.005 lu_b_diagonal 21.196} {
        lassign [ihp_rules_ours lu_b [ihp_rules_file $name.gds]] code output
        if {!$code} {
            error "our script passes $name:\n$output"
        }
        near "$name largest distance (um)" [lindex [ihp_rules_largest $output] 0] $distance 0.0015
    }
    ihp_rules_refused lu_b [ihp_rules_file lu_b_no_nplus.gds] {nothing to judge$}
    ihp_rules_refused metal_space [ihp_rules_file metal_no_metal1.gds] {^MISS no Metal1 }
}

# The layer numbers of our scripts against the kit's deck and its layer properties
case ihp_rules_kit_layers {
    set ours [regexp -all -inline {"([\w.]+)": \((\d+), (\d+)\)} [::gyre::slurp layout/checks/sg13g2.py]]
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
    set deck [::gyre::slurp $kit/drc/rule_decks/layers_def.drc]
    set properties [::gyre::slurp $kit/sg13g2.lyp]
    if {[llength $ours] != 48} {
        error "layout/checks/sg13g2.py names [expr {[llength $ours] / 4}] layers, where 12 are expected"
    }
    foreach {- name number purpose} $ours {
        set deck_name [string tolower [string map {.block _block} $name]]
        if {![string match *_block $deck_name]} {
            append deck_name _drw
        }
        if {![regexp -line "^$deck_name = get_polygons\\($number, $purpose\\)$" $deck]} {
            error "$name is $number/$purpose in our scripts, but not $deck_name in the kit's layers_def.drc"
        }
        set shown [expr {[string match *.* $name] ? $name : "$name.drawing"}]
        if {![regexp "<name>[string map {. \\.} $shown]</name>\\s*<source>$number/$purpose</source>" $properties]} {
            error "$name is $number/$purpose in our scripts, but not $shown in the kit's sg13g2.lyp"
        }
    }
}

# Both scripts on the IHP layout, as make ihp-rules runs them. The layout must exist and pass.
case ihp_rules_layout {
    set gds build/layout/ihp/miller_opamp.gds
    if {[catch {exec make -s ihp-rules 2>@1} output]} {
        error "make ihp-rules failed:\n$output"
    }
    foreach script {lu_b metal_space} {
        if {![regexp -line "^$script $gds: pass$" $output]} {
            error "$script did not pass $gds:\n$output"
        }
    }
}
