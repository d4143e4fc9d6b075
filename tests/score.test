# Candidates scored in sessions: their netlists, their figures against gyre figures, the offset estimate
# against mismatch samples, and runs that fail

set corners {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125}
set block designs/miller_opamp/sky130.sizes
set source designs/miller_opamp/ihp.sizes
set kit [::gyre::kit::load sky130]

# A netlist without the comment lines it begins with, which name the schematic it came from
proc after_comments {path} {
    set lines [split [::gyre::slurp $path] \n]
    while {[llength $lines] && [string index [lindex $lines 0] 0] eq "*"} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

# The candidate's netlist and decks are the ones make design writes for the same sizes file
case score_candidate_is_make_design {
    foreach {sizes name} {tests/cases/sizes/ibias_0u6.sizes ibias_0u6 designs/miller_opamp/ihp.sizes ihp} {
        make_design $sizes
        set folder runs/tests/score/candidate/$name
        set made [::gyre::figures::candidate [::gyre::sizes::read $sizes] $folder]
        if {[after_comments [dict get $made netlist]] ne [after_comments build/netlist/$name/miller_opamp.spice]} {
            error "the candidate netlist of $sizes is not build/netlist/$name/miller_opamp.spice"
        }
        foreach bench {op ac offset} {
            if {[::gyre::slurp $folder/benches/$bench.spice] ne [::gyre::slurp build/benches/$name/$bench.spice]} {
                error "the candidate's $bench deck of $sizes is not build/benches/$name/$bench.spice"
            }
        }
    }
}

# Every figure of the op, ac and offset benches from the sessions against gyre figures, one deck a corner,
# within 0.5 % (phase margin within 0.2 degrees) at all seven corners in three sessions. The UGB at -40 C
# and at 125 C of one session must differ by far more than the bar, so that the agreement shows the
# models taken to each temperature.
proc sessions_match_figures {kitname sizes_path folder} {
    global corners
    set scored [::gyre::figures::score $kitname [::gyre::sizes::read $sizes_path] $folder $corners]
    set sessions [lsort -unique [lmap corner $corners {dict get $scored $corner folder}]]
    if {[llength $sessions] != 3} { error "[llength $sessions] sessions: $sessions" }
    set compared 0
    foreach corner $corners {
        set result [dict get $scored $corner]
        if {![dict get $result ok]} { error "$corner: [dict get $result reason]" }
        set figures [::gyre::figures $kitname $corner $sizes_path 0 {op ac offset}]
        foreach bench {op ac offset} {
            if {![dict get $figures $bench ok]} { error "gyre figures $corner $bench: [dict get $figures $bench reason]" }
            foreach name [dict get $::gyre::benches $bench] {
                set mine [dict get $result figures $name]
                set other [dict get $figures $bench figures $name]
                set bar [expr {$name eq "pm_deg" ? 0.2 : 0.005 * abs($other)}]
                if {abs($mine - $other) > $bar} { error "$corner $name: session $mine, gyre figures $other" }
                incr compared
            }
        }
    }
    if {$compared != 49} { error "compared $compared figures, not 49" }
    set cold [dict get $scored tt_m40 figures ugb_khz]
    set hot [dict get $scored tt_125 figures ugb_khz]
    if {$cold < 1.2 * $hot} { error "UGB $cold kHz at -40 C and $hot kHz at 125 C" }
}

case score_sessions_match_figures_sky130 {
    sessions_match_figures sky130 $block runs/tests/score/sky130
}

case score_sessions_match_figures_ihp {
    sessions_match_figures ihp-sg13g2 $source runs/tests/score/ihp
}

# abs(mean) + 3 sigma of mismatch samples of a design's offset deck by our runner, seeds 1 to COUNT
proc sample_figure {kitname sizes_path corner count} {
    set kit [::gyre::kit::load $kitname]
    set jobs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend jobs [dict create name $seed folder runs/tests/score/samples/[::gyre::design::name $sizes_path]/$seed \
            kit $kit figures vos_mv deck [::gyre::bench_deck $kitname offset $sizes_path $corner $seed]]
    }
    set values {}
    dict for {seed result} [::gyre::runner::run $jobs] {
        if {![dict get $result ok]} { error "sample $seed: [dict get $result reason]" }
        lappend values [dict get $result figures vos_mv]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]] / ($count - 1))}]
    return [dict create values $values worst [expr {abs($mean) + 3 * $sigma}]]
}

# The sigma of 40 samples is known to about 11 %, so the estimate must come within 25 % of the 40-sample
# figure. Twice or half the sigma misses that.
proc estimate_within {estimate figure} {
    if {abs($estimate / $figure - 1) > 0.25} {
        error "offset estimate [format %.3f $estimate] mV, 40-sample figure [format %.3f $figure] mV"
    }
}

proc scored_offset {kitname sizes_path folder corner} {
    set result [dict get [::gyre::figures::score $kitname [::gyre::sizes::read $sizes_path] $folder $corner] $corner]
    if {![dict get $result ok]} { error [dict get $result reason] }
    return [dict get $result offset]
}

case score_offset_estimate_block {
    set folder runs/tests/score/offset_block
    set offset [scored_offset sky130 $block $folder tt_27]
    set samples [sample_figure sky130 $block tt_27 40]
    estimate_within [dict get $offset estimate_mv] [dict get $samples worst]

    # samples of the candidate's own files are the same runs
    set own [::gyre::figures::samples sky130 $folder tt_27 3]
    if {![dict get $own ok]} { error [dict get $own reason] }
    if {[dict get $own values] ne [lrange [dict get $samples values] 0 2]} {
        error "the candidate's samples [dict get $own values], the block's [lrange [dict get $samples values] 0 2]"
    }

    foreach scale {2 0.5} {
        refused {offset estimate} {
            estimate_within [expr {abs([dict get $offset systematic_mv]) + 3 * $scale * [dict get $offset sigma_mv]}] \
                [dict get $samples worst]
        }
    }
}

# In the IHP source the mirror carries most of sigma, so the estimate without its share misses the bar
case score_offset_estimate_ihp_mirror {
    set offset [scored_offset ihp-sg13g2 $source runs/tests/score/offset_ihp tt_27]
    set samples [sample_figure ihp-sg13g2 $source tt_27 40]
    estimate_within [dict get $offset estimate_mv] [dict get $samples worst]
    if {[dict get $offset mirror_mv] <= [dict get $offset pair_mv]} { error "the mirror's share is not the larger: $offset" }
    refused {offset estimate} {
        estimate_within [expr {abs([dict get $offset systematic_mv]) + 3 * [dict get $offset pair_mv]}] [dict get $samples worst]
    }
}

# The block's decks with one replaced, run in sessions
proc replaced_decks {folder bench text} {
    global block
    set made [::gyre::figures::candidate [::gyre::sizes::read $block] $folder]
    return [list [dict replace [dict get $made decks] $bench $text] [dict get $made netlist]]
}

proc failed_corner {results corner pattern} {
    set result [dict get $results $corner]
    if {[dict get $result ok]} { error "$corner passed: [dict get $result figures]" }
    if {![regexp -- $pattern [dict get $result reason]]} { error "$corner: '[dict get $result reason]' lacks '$pattern'" }
    if {[dict size [dict get $result figures]]} { error "$corner failed, and gave figures [dict get $result figures]" }
}

# The crossing at 90 dB is never reached at 125 C, which fails that corner alone. It runs first, so an error
# line printed out of order would land on the next corner.
case score_measure_never_triggers {
    set folder runs/tests/score/never
    file mkdir $folder
    exec scripts/xschem-netlist sky130 tests/cases/benches/ac_crossing_90db.sch $folder/ac_crossing_90db.spice 2>@1
    set text [::gyre::feed_ibias [::gyre::slurp $folder/ac_crossing_90db.spice] 0.5e-6 ac_crossing_90db]
    lassign [replaced_decks $folder ac $text] decks netlist
    set results [::gyre::figures::run_sessions $kit {tt_125 tt_27 tt_m40} $decks $netlist $folder]
    failed_corner $results tt_125 {^ac: .*measure ugb_hz failed}
    foreach corner {tt_27 tt_m40} {
        if {![dict get $results $corner ok]} { error "$corner: [dict get $results $corner reason]" }
        if {![dict exists $results $corner figures ugb_khz]} { error "$corner gave no crossing" }
    }
}

# A figure that is not a number fails its corner and is never read as one
case score_garbled_figure {
    set folder runs/tests/score/garbled
    lassign [replaced_decks $folder op [::gyre::slurp tests/cases/decks/garbled_op.sp]] decks netlist
    set results [::gyre::figures::run_sessions $kit {tt_27 ff_125} $decks $netlist $folder]
    foreach corner {tt_27 ff_125} {
        failed_corner $results $corner {op: figure iq_ua can't be read}
    }
}

# A session that quits with an error code fails every corner in it, though it printed a figure first
case score_session_exit_code {
    set folder runs/tests/score/crash
    lassign [replaced_decks $folder op [::gyre::slurp tests/cases/decks/crash.sp]] decks netlist
    set results [::gyre::figures::run_sessions $kit {tt_27 tt_125} $decks $netlist $folder]
    foreach corner {tt_27 tt_125} {
        failed_corner $results $corner {exited with code 3.*stopped before its end marker}
    }
}

# An ngspice error at one corner fails that corner alone. ngspice prints errors unbuffered and its figures
# through a buffer, so this holds only while the runner keeps the two in order.
case score_error_at_one_corner {
    set folder runs/tests/score/hot
    lassign [replaced_decks $folder op [::gyre::slurp tests/cases/decks/error_when_hot.sp]] decks netlist
    set results [::gyre::figures::run_sessions $kit {tt_m40 tt_125 tt_27} $decks $netlist $folder]
    failed_corner $results tt_125 {^op: ngspice: Error: .*nosuch}
    foreach corner {tt_m40 tt_27} {
        if {![dict get $results $corner ok]} { error "$corner: [dict get $results $corner reason]" }
    }
}

# A bench that runs again at a temperature of its own fails every corner
case score_wrong_temperature {
    set folder runs/tests/score/temperature
    set made [::gyre::figures::candidate [::gyre::sizes::read $block] $folder]
    set extra [dict create op [dict create lines {"option temp=50" op} figures {}]]
    set results [::gyre::figures::run_sessions $kit {tt_27 tt_125} [dict get $made decks] [dict get $made netlist] $folder $extra]
    failed_corner $results tt_27 {^op: ran at TEMP 27, 50, not 27$}
    failed_corner $results tt_125 {^op: ran at TEMP 50, 125, not 125$}
}

# Sizes that the kit refuses fail every corner before anything runs
case score_candidate_refused {
    set sizes [::gyre::sizes::read $block]
    dict set sizes devices M1 w 0.2
    set results [::gyre::figures::score sky130 $sizes runs/tests/score/refused {tt_27 ss_125}]
    foreach corner {tt_27 ss_125} {
        failed_corner $results $corner {^candidate: .*M1 has fingers of 0.1 um}
    }
    refused {give each corner once} { ::gyre::figures::score sky130 $sizes runs/tests/score/refused {tt_27 tt_27} }
    refused {has no corner 'tt_85'} { ::gyre::figures::score sky130 $sizes runs/tests/score/refused {tt_85} }
}

