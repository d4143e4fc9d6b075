# The evolutionary sizer: its ranking, its box, its verdict on figures, and its loop on an analytic
# stand-in score with a known optimum, without ngspice

file mkdir runs/tests/search
set sky130 [::gyre::kit::load sky130]
set rows [::gyre::search::rows sky130]

# Passive fits of the stand-in runs, so that no ngspice run draws Cc and Rz
set standin_fits {Cc {model mim kind cap a 2e-15 b 1e-16} Rz {model xhigh kind res w 0.35 r10 60000 r20 120000}}

# Figures at one corner that meet every limit and every target
proc good_figures {args} {
    return [dict merge {iq_ua 5.5 gain_db 85 ugb_khz 700 pm_deg 65 offset_mv 6} $args]
}

proc candidate {figures {estimated 1}} {
    set verdict [::gyre::search::judge $::rows [dict create tt_27 [dict create ok 1 figures $figures]]]
    if {!$estimated} {
        dict set verdict estimated 0
    }
    return [dict create verdict $verdict]
}

proc ranks_first {a b} {
    foreach {first second} [list $a $b $b $a] sign {-1 1} {
        if {[::gyre::search::compare $first $second] != $sign} { return 0 }
    }
    return 1
}

# Ranking pairs in both orders
case search_ranking_pairs {
    set feasible [candidate [good_figures]]
    set infeasible [candidate [good_figures gain_db 58]]
    if {![ranks_first $feasible $infeasible]} { error "an infeasible candidate outranked a feasible one" }
    if {![ranks_first [candidate [good_figures pm_deg 54]] [candidate [good_figures pm_deg 50]]]} {
        error "of two infeasible candidates the larger violation ranked first"
    }
    if {![ranks_first [candidate [good_figures gain_db 81]] [candidate [good_figures gain_db 78]]]} {
        error "of two feasible candidates the one further from the targets ranked first"
    }
    if {![ranks_first [candidate [good_figures iq_ua 5.0]] [candidate [good_figures iq_ua 5.5]]]} {
        error "of two that meet every target the larger Iq ranked first"
    }
    if {![ranks_first [candidate [good_figures offset_mv 11.9]] [candidate [good_figures offset_mv 12.5]]]} {
        error "an offset over its limit outranked one under it"
    }
    # Unmeasured offset: a candidate with no estimate never outranks one with, whatever its other rows
    set unmeasured [candidate [good_figures] 0]
    set measured [candidate [good_figures gain_db 59.7 offset_mv 12.6]]
    if {![ranks_first $measured $unmeasured]} { error "a candidate whose offset was not estimated outranked one whose was" }
}

# 59.99 dB misses the 60 dB limit and 60.00 dB meets it
case search_gain_at_limit {
    set below [dict get [candidate [good_figures gain_db 59.99]] verdict]
    set at [dict get [candidate [good_figures gain_db 60.00]] verdict]
    if {[::gyre::search::meets_limits $below] || [dict get $below violation] <= 0} { error "59.99 dB met the limit" }
    if {![::gyre::search::meets_limits $at] || [dict get $at violation] != 0} { error "60.00 dB missed the limit" }
    near "violation at 59.99 dB" [dict get $below violation] [expr {0.01 / 60}] 1e-12
}

# The worst corner decides, whichever order the corners come in
case search_worst_corner_both_orders {
    set low [dict create ok 1 figures [good_figures pm_deg 54]]
    set high [dict create ok 1 figures [good_figures pm_deg 70]]
    foreach results [list [dict create ss_125 $low ff_125 $high] [dict create ff_125 $high ss_125 $low]] {
        set verdict [::gyre::search::judge $::rows $results]
        near "worst phase margin" [dict get $verdict worst pm_deg least] 54 0
        near "violation" [dict get $verdict violation] [expr {1.0 / 55}] 1e-12
    }
}

# A failed corner, a garbled figure and a missing figure make the candidate infeasible with the largest
# violation, and no figure of it is read
case search_failed_deck {
    foreach results [list \
        [dict create tt_27 [dict create ok 1 figures [good_figures]] ff_125 [dict create ok 0 reason "measure failed"]] \
        [dict create tt_27 [dict create ok 1 figures [good_figures gain_db nan]]] \
        [dict create tt_27 [dict create ok 1 figures [good_figures gain_db 8x5]]] \
        [dict create tt_27 [dict create ok 1 figures [dict remove [good_figures] pm_deg]]]] {
        set verdict [::gyre::search::judge $::rows $results]
        if {[dict get $verdict estimated] || [dict get $verdict violation] != $::gyre::search::large || [dict get $verdict worst] ne {}} {
            error "read as figures: $verdict"
        }
        if {![ranks_first [candidate [good_figures gain_db 20]] [dict create verdict $verdict]]} { error "a failed candidate outranked a bad one" }
    }
}

# Steps past the box are clipped to its ends, and the ends give the box's sizes
case search_step_clipped {
    if {[::gyre::search::clip 1.3] != 1.0 || [::gyre::search::clip -0.2] != 0.0 || [::gyre::search::clip 0.4] != 0.4} { error "clip" }
    expr {srand(7)}
    set individual [dict create u [lrepeat 9 0.999] step 0.3]
    for {set index 0} {$index < 50} {incr index} {
        set individual [::gyre::search::mutate $individual]
        foreach u [dict get $individual u] {
            if {$u < 0 || $u > 1} { error "coordinate $u left the box" }
        }
        if {[dict get $individual step] > $::gyre::search::step_max || [dict get $individual step] < $::gyre::search::step_min} {
            error "step [dict get $individual step] left its range"
        }
    }
    set start [::gyre::sizes::read designs/miller_opamp/sky130.sizes]
    set variables [::gyre::search::variables $::sky130 $start]
    set m6 [lsearch -exact [lmap variable $variables {dict get $variable name}] M6]
    near "M6 at the top of the box (um)" [::gyre::search::value [lindex $variables $m6] 1.0] 1000.0 1e-9
    near "M6 at the bottom (um)" [::gyre::search::value [lindex $variables $m6] 0.0] 0.42 1e-12
}

# The variables come from the topology's groups: the bias family's unit and the copies of MT and M7,
# one W for each matched pair, M6's W, the passives and the reference current
case search_variables_from_groups {
    set start [::gyre::sizes::read designs/miller_opamp/sky130.sizes]
    set variables [::gyre::search::variables $::sky130 $start]
    set names [lmap variable $variables {dict get $variable name}]
    if {$names ne {MB.unit MT.count M7.count M1 M3 M6 Cc Rz ibias}} { error "variables $names" }
    set pair [lindex $variables [lsearch -exact $names M1]]
    if {[dict get $pair devices] ne {M1 M2}} { error "the pair's W sets [dict get $pair devices]" }
    near "MB's unit (um)" [dict get [lindex $variables 0] value] 2.0 1e-12
    near "M7's copies" [dict get [lindex $variables 2] value] 8 0
}

# A count stepped past either end of its box is clipped to 1 or 16, and a count is a whole number
case search_count_clipped {
    set variables [::gyre::search::variables $::sky130 [::gyre::sizes::read designs/miller_opamp/sky130.sizes]]
    set count [lindex $variables 1]
    foreach {u wanted} {1.3 16 1.0 16 -0.2 1 0.0 1 0.5 9 0.48 8} {
        set value [::gyre::search::value $count [::gyre::search::clip $u]]
        if {$value != $wanted || ![string is integer -strict $value]} { error "u = $u gives $value copies, not $wanted" }
    }
    near "u of 8 copies" [::gyre::search::unit $count 8] [expr {7.0 / 15}] 1e-12
}

# A thousand children of a fixed seed, drawn from the migrated-like start and from the box's corners,
# never break a group rule, and each count lies from 1 to 16
case search_children_keep_groups {
    set topology [::gyre::design::topology]
    set start [::gyre::sizes::read designs/miller_opamp/sky130.sizes]
    set variables [::gyre::search::variables $::sky130 $start]
    expr {srand(4242)}
    set parents [list [dict create u [lmap variable $variables {::gyre::search::clip [::gyre::search::unit $variable [expr {[dict get $variable value] eq {} ? [dict get $variable low] : [dict get $variable value]}]]}] step 0.3] \
        [dict create u [lrepeat [llength $variables] 0.0] step 0.3] [dict create u [lrepeat [llength $variables] 1.0] step 0.3]]
    for {set index 0} {$index < 1000} {incr index} {
        set child [::gyre::search::mutate [lindex $parents [expr {$index % 3}]]]
        set sizes [::gyre::search::sizes $::sky130 $start $variables $::standin_fits $child]
        set problems [::gyre::groups::problems $sizes $topology]
        if {$problems ne {}} { error "child $index: [lindex $problems 0 1]" }
        foreach device {MT M7} {
            set copies [dict get $sizes devices $device count]
            if {$copies < 1 || $copies > 16} { error "child $index: $device has $copies copies" }
        }
        dict for {device entry} [dict get $sizes devices] {
            if {[catch {::gyre::sizes::check $::sky130 [::gyre::kit::device $::sky130 [dict get $entry model]] $device $entry "child $index"} message]} {
                error $message
            }
        }
    }
}

# The search aims at the targets of the design's folder: 63.5 degrees meets the phase margin target,
# 63.4 does not
case search_targets_from_design {
    if {[dict get [::gyre::design::targets] pm_deg] ne {min 63.5}} { error "targets [::gyre::design::targets]" }
    set at [dict get [candidate [good_figures pm_deg 63.5]] verdict]
    set below [dict get [candidate [good_figures pm_deg 63.4]] verdict]
    if {![::gyre::search::meets_targets $at]} { error "63.5 degrees missed the target" }
    if {[::gyre::search::meets_targets $below] || ![::gyre::search::meets_limits $below]} { error "63.4 degrees met the target, or missed a limit" }
}

# Both designs the search may start from lie inside the box
case search_box_holds_designs {
    foreach path {designs/miller_opamp/sky130.sizes designs/miller_opamp/sky130.migrated.sizes} {
        set start [::gyre::sizes::read $path]
        foreach variable [::gyre::search::variables $::sky130 $start] {
            set value [dict get $variable value]
            if {$value eq {}} {
                set entry [dict get $start devices [dict get $variable name]]
                set fit [::gyre::migrate::fit $::sky130 [dict get $entry model] [dict get $entry w] runs/tests/search/fits]
                set value [::gyre::search::passive_value $::sky130 $entry $fit]
            }
            if {$value < [dict get $variable low] || $value > [dict get $variable high]} {
                error "$path: [dict get $variable name] at [format %.4g $value] lies outside [dict get $variable low] to [dict get $variable high]"
            }
        }
    }
}

# A stand-in score with a known optimum: every figure is best at one point of the box and meets its
# target within a squared distance of 0.05 of it
proc standin {sizes folder corners} {
    set start [::gyre::sizes::read designs/miller_opamp/sky130.sizes]
    set distance 0.0
    set index 0
    foreach variable [::gyre::search::variables $::sky130 $start] {
        set name [dict get $variable name]
        set device [lindex [dict get $variable devices] 0]
        switch -- [dict get $variable kind] {
            current { set value [dict get $sizes ibias] }
            mos     { set value [dict get $sizes devices $device w] }
            unit    { set value [expr {[dict get $sizes devices $device w] / [dict get $sizes devices $device nf]}] }
            count   { set value [dict get $sizes devices $device count] }
            default { set value [::gyre::search::passive_value $::sky130 [dict get $sizes devices $name] [dict get $::standin_fits $name]] }
        }
        set u [::gyre::search::unit $variable $value]
        set distance [expr {$distance + ($u - (0.3 + 0.04 * $index)) ** 2}]
        incr index
    }
    set figures [dict create gain_db [expr {100 - 400 * $distance}] pm_deg [expr {75 - 230 * $distance}] \
        ugb_khz [expr {900 - 5000 * $distance}] iq_ua [expr {4 + 40 * $distance}] offset_mv [expr {5 + 60 * $distance}]]
    return [dict create tt_27 [dict create ok 1 figures $figures]]
}

proc standin_run {start seed folder {generations 25}} {
    return [::gyre::search::run sky130 designs/miller_opamp/sky130.sizes [dict create start $start seed $seed parents 4 \
        children 16 generations $generations corners tt_27 folder $folder stop targets scorer standin fits $::standin_fits]]
}

# Both starts reach the stand-in's targets within 25 generations at three seeds
case search_standin_optimum {
    foreach start {migrated random} {
        foreach seed {1 2 3} {
            set result [standin_run $start $seed runs/tests/search/standin_${start}_$seed]
            if {[dict get $result first_targets] eq {}} { error "$start seed $seed met no target in 25 generations" }
            puts "  $start seed $seed: first meeting every limit [dict get $result first_limits], every target [dict get $result first_targets]"
        }
    }
}

# One seed gives one history; another seed another
case search_same_seed_same_log {
    standin_run random 5 runs/tests/search/again_a 3
    standin_run random 5 runs/tests/search/again_b 3
    standin_run random 6 runs/tests/search/again_c 3
    set a [::gyre::slurp runs/tests/search/again_a/log.tsv]
    if {$a ne [::gyre::slurp runs/tests/search/again_b/log.tsv]} { error "seed 5 gave two histories" }
    if {[lrange [split $a \n] 1 end] eq [lrange [split [::gyre::slurp runs/tests/search/again_c/log.tsv] \n] 1 end]} {
        error "seeds 5 and 6 gave the same history"
    }
}

# Refusals before anything runs, each with a population of one for one generation, so that a missed
# refusal runs two candidates and fails fast rather than starting a full search
case search_refusals {
    foreach {arguments pattern} {
        {sky130 designs/miller_opamp/sky130.sizes -start best -seed 1} {-start takes migrated or random, not 'best'}
        {sky130 designs/miller_opamp/sky130.sizes -start random -seed 1.5} {-seed takes a whole number, not '1.5'}
        {sky130 designs/miller_opamp/sky130.sizes -start random -seed -3} {-seed takes a whole number, not '-3'}
        {sky130 designs/miller_opamp/ihp.sizes -start migrated -seed 1} {ihp.sizes is sized for kit 'ihp-sg13g2', not 'sky130'}
        {nokit designs/miller_opamp/sky130.sizes -start migrated -seed 1} {unknown kit 'nokit'}
        {sky130 designs/miller_opamp/sky130.sizes -start random -seed 1 -population 0} {-population takes a whole number of at least 1}
        {sky130 designs/miller_opamp/sky130.sizes -start random -seed 1 -generations x} {-generations takes a whole number of at least 1, not 'x'}
        {sky130 designs/miller_opamp/sky130.sizes -start random -seed 1 -stop first} {-stop takes never, limits or targets, not 'first'}
    } {
        foreach option {-population -generations} {
            if {$option ni $arguments} {
                lappend arguments $option 1
            }
        }
        set code [catch {exec tclsh bin/gyre search {*}$arguments 2>@1} output]
        if {!$code || ![string match "*$pattern*" $output]} { error "$arguments: $output" }
    }
    # The loop refuses an unknown start too, for a caller that does not come through the command
    refused {^-start takes migrated or random, not 'best'$} {
        ::gyre::search::run sky130 designs/miller_opamp/sky130.sizes [dict create start best seed 1 parents 1 children 1 \
            generations 1 corners tt_27 folder runs/tests/search/best stop never scorer standin fits $::standin_fits]
    }
}

# Seeds are read as decimal: 010 seeds the generator as 10 does (Tcl would read it as octal 8), and
# 08 is a seed, not a refusal
case search_seed_decimal {
    standin_run random 010 runs/tests/search/seed_010 2
    standin_run random 10 runs/tests/search/seed_10 2
    standin_run random 8 runs/tests/search/seed_8 2
    standin_run random 08 runs/tests/search/seed_08 2
    foreach {a b} {010 10 08 8} {
        if {[::gyre::slurp runs/tests/search/seed_$a/log.tsv] ne [::gyre::slurp runs/tests/search/seed_$b/log.tsv]} {
            error "seed $a gave another history than seed $b"
        }
    }
    if {[::gyre::slurp runs/tests/search/seed_10/log.tsv] eq [::gyre::slurp runs/tests/search/seed_8/log.tsv]} {
        error "seeds 10 and 8 gave one history"
    }
    if {[::gyre::whole seed 010 0] != 10 || [::gyre::whole seed 0 0] != 0} { error "seed read wrongly" }
    set code [catch {exec tclsh bin/gyre search sky130 designs/miller_opamp/sky130.migrated.sizes -start random -seed 010 \
        -population 1 -generations 1 -corners tt_27 2>@1} output]
    if {$code || ![string match "*log runs/search/sky130.migrated_random_10/log.tsv*" $output]} { error "-seed 010: $output" }
    if {![string match "* -seed 10 *" [::gyre::slurp runs/search/sky130.migrated_random_10/log.tsv]]} { error "the log names another seed" }
}

# The counts that the run reports are the first log rows that meet every limit and every target, at
# seeds whose first such rows come late and early
case search_first_counts {
    foreach seed {1 2 3} {
        set result [standin_run random $seed runs/tests/search/first_$seed 25]
        set lines [split [string trim [::gyre::slurp [dict get $result log]]] \n]
        set columns [split [lindex $lines 1] \t]
        set first [dict create limits {} targets {}]
        foreach line [lrange $lines 2 end] {
            if {[string match #* $line]} { continue }
            set fields [split $line \t]
            foreach name {limits targets} {
                if {[dict get $first $name] eq {} && [lindex $fields [lsearch -exact $columns $name]] == 1} {
                    dict set first $name [lindex $fields 0]
                }
            }
        }
        if {[dict get $first targets] eq {}} { error "seed $seed: no row met every target" }
        foreach name {limits targets} {
            if {[dict get $result first_$name] ne [dict get $first $name]} {
                error "seed $seed: the run reports [dict get $result first_$name] as first meeting every $name, the log [dict get $first $name]"
            }
        }
    }
}

# Two individuals at opposite ends of the box draw different Cc and Rz, each at its end of the box
case search_passives_follow_individual {
    set start [::gyre::sizes::read designs/miller_opamp/sky130.migrated.sizes]
    set variables [::gyre::search::variables $::sky130 $start]
    set drawn {}
    foreach u {0.0 1.0} {
        set sizes [::gyre::search::sizes $::sky130 $start $variables $::standin_fits [dict create u [lrepeat [llength $variables] $u] step 0.05]]
        foreach name {Cc Rz} {
            set index [lsearch -exact [lmap variable $variables {dict get $variable name}] $name]
            set value [::gyre::search::passive_value $::sky130 [dict get $sizes devices $name] [dict get $::standin_fits $name]]
            set end [expr {$u ? [dict get [lindex $variables $index] high] : [dict get [lindex $variables $index] low]}]
            if {abs($value - $end) > 0.05 * $end} { error "$name at u = $u draws [format %.4g $value], not its end [format %.4g $end]" }
            dict set drawn $name $u [dict get $sizes devices $name]
        }
    }
    foreach name {Cc Rz} {
        if {[dict get $drawn $name 0.0] eq [dict get $drawn $name 1.0]} { error "$name is drawn alike at both ends of the box" }
    }
}

# The step's sense and spread: with the generator at one seed, the step after a mutation is the step
# before times exp(tau N), N the first normal draw of that seed; over 2000 draws its log ratio has mean
# near 0 and standard deviation near tau = 1/sqrt(coordinates)
case search_step_lognormal {
    set coordinates 9
    set tau [expr {1.0 / sqrt($coordinates)}]
    foreach seed {3 4 5} {
        expr {srand($seed)}
        set first [::gyre::search::normal]
        expr {srand($seed)}
        set moved [::gyre::search::mutate [dict create u [lrepeat $coordinates 0.5] step 0.05]]
        near "step at seed $seed" [dict get $moved step] [expr {0.05 * exp($tau * $first)}] 1e-12
    }
    expr {srand(11)}
    set sum 0.0
    set squares 0.0
    set draws 2000
    for {set index 0} {$index < $draws} {incr index} {
        set ratio [expr {log([dict get [::gyre::search::mutate [dict create u [lrepeat $coordinates 0.5] step 0.05]] step] / 0.05)}]
        set sum [expr {$sum + $ratio}]
        set squares [expr {$squares + $ratio ** 2}]
    }
    set mean [expr {$sum / $draws}]
    set sigma [expr {sqrt($squares / $draws - $mean ** 2)}]
    near "mean log step ratio" $mean 0 0.03
    near "sigma of the log step ratio" $sigma $tau [expr {0.1 * $tau}]
}

# A stand-in hand-over with -stop targets: the sampler's offset is over the 8 mV target for the first
# candidates it samples, so the run goes on past them to one that keeps its offset. Every sampled
# candidate is logged with its sampled offset beside its estimate.
namespace eval ::standin_sampler { variable calls 0 failures 0 }
proc standin_sampler {folder} {
    incr ::standin_sampler::calls
    set offset [expr {$::standin_sampler::calls <= $::standin_sampler::failures ? 9.01 : 7.5}]
    return [dict create ok 1 reason {} offset_mv $offset corner ss_125]
}

proc sampled_run {failures folder generations} {
    set ::standin_sampler::calls 0
    set ::standin_sampler::failures $failures
    return [::gyre::search::run sky130 designs/miller_opamp/sky130.sizes [dict create start random seed 2 parents 4 \
        children 16 generations $generations corners tt_27 folder $folder stop targets scorer standin fits $::standin_fits \
        sampler standin_sampler]]
}

case search_hand_over_goes_on {
    set result [sampled_run 3 runs/tests/search/hand_over 25]
    set handed [dict get $result handed]
    if {$handed eq {}} { error "nothing handed over" }
    set text [::gyre::slurp [dict get $result log]]
    set failed [regexp -all {# hand-over check of candidate \d+: offset 9\.01 mV at ss_125 over its samples, estimated [0-9.]+ mV; over the 8 mV target, not handed over} $text]
    if {$failed != 3} { error "$failed failed hand-overs logged, not 3" }
    if {![regexp "# hand-over check of candidate [dict get $handed count]: offset 7\\.50 mV at ss_125 over its samples, estimated \[0-9.\]+ mV; handed over" $text]} {
        error "the handed-over candidate is not logged"
    }
    if {[dict get $handed count] <= [dict get $result first_targets] || [dict get $result count] < [dict get $handed count]} {
        error "handed over candidate [dict get $handed count] of [dict get $result count], first meeting every target [dict get $result first_targets]"
    }
    if {![string match "*; handed over candidate [dict get $handed count]\n" $text]} { error "the summary names no hand-over" }
}

# A sampler that no candidate passes: the run goes through every generation and hands over nothing
case search_hand_over_none {
    set result [sampled_run 1000000 runs/tests/search/hand_over_none 2]
    if {[dict get $result handed] ne {}} { error "handed over candidate [dict get [dict get $result handed] count]" }
    if {[dict get $result count] != 4 + 2 * 16} { error "[dict get $result count] candidates, not all 36" }
    if {![string match "*; handed over none\n" [::gyre::slurp [dict get $result log]]]} { error "the summary names no failed hand-over" }
}

# The short log keeps eight columns of every row, and a log that lacks one of them is refused
case search_brief {
    set result [standin_run random 1 runs/tests/search/brief 2]
    ::gyre::search::brief [dict get $result log] runs/tests/search/brief/short.tsv
    set lines [lmap line [split [string trim [::gyre::slurp runs/tests/search/brief/short.tsv]] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    set header [split [lindex $lines 0] \t]
    if {$header ne {count generation violation offset_violation distance limits targets iq_ua}} { error "header $header" }
    if {[llength $lines] != 1 + [dict get $result count]} { error "[llength $lines] lines" }
    set log [lmap line [split [string trim [::gyre::slurp [dict get $result log]]] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    set columns [split [lindex $log 0] \t]
    foreach line [lrange $lines 1 end] whole [lrange $log 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} { error "a row of [llength $fields] fields: $line" }
        foreach name $header field $fields {
            set wanted [lindex [split $whole \t] [lsearch -exact $columns $name]]
            if {$field ne $wanted} { error "$name is '$field' in the short log and '$wanted' in the log" }
        }
    }
    set lines [split [::gyre::slurp [dict get $result log]] \n]
    set at [lsearch -exact $columns iq_ua]
    set cut [lmap line $lines {join [lreplace [split $line \t] $at $at] \t}]
    ::gyre::runner::write runs/tests/search/brief/no_iq.tsv [join $cut \n]
    refused {no_iq.tsv has no column iq_ua} { ::gyre::search::brief runs/tests/search/brief/no_iq.tsv runs/tests/search/brief/no_iq_short.tsv }
    if {[file exists runs/tests/search/brief/no_iq_short.tsv]} { error "a short log was written from a log without iq_ua" }
}

# The short form that CI runs: both starts from the migrated design, four children a generation for two
# generations at tt_27 and ff_125, scored by ngspice with the offset estimate and no Monte Carlo. It asserts
# that the loop runs and that one seed gives one log, and nothing about reaching the limits.
# Seed 11 keeps its run folder apart from those of the study (seeds 1 to 6), which a test run alongside
# the study once emptied.
foreach start {migrated random} {
    case search_short_form_$start [list apply {{start} {
        set logs {}
        foreach pass {1 2} {
            set code [catch {exec tclsh bin/gyre search sky130 designs/miller_opamp/sky130.migrated.sizes -start $start -seed 11 \
                -population 4 -generations 2 -corners tt_27,ff_125 2>@1} output]
            if {$code} { error "pass $pass: $output" }
            puts "  pass $pass: [lindex [split $output \n] 0]"
            set log runs/search/sky130.migrated_${start}_11/log.tsv
            lappend logs [::gyre::slurp $log]
            file copy -force $log runs/tests/search/short_${start}_$pass.tsv
        }
        if {[lindex $logs 0] ne [lindex $logs 1]} { error "seed 11 gave two logs (runs/tests/search/short_${start}_*.tsv)" }
        set lines [lmap line [split [string trim [lindex $logs 0]] \n] {expr {[string match #* $line] ? [continue] : $line}}]
        if {[llength $lines] != 13} { error "[llength $lines] log lines, not a header and 12 candidates" }
        foreach line [lrange $lines 1 end] {
            set fields [split $line \t]
            if {[lindex $fields 12] eq "-"} { error "a candidate with no figures: $line" }
        }
    }} $start]
}

# The study's tables hold the counts that their committed short logs give: for each run, the candidates
# simulated, the first that met every limit and the first that met every design target. The first study
# (targets of release 3, logs under doc/search/first/) stays beside the second.
foreach {title folder runs} {"The study" doc/search 12 "The first study" doc/search/first 6} {
    case "search_study_counts_[string map {{ } _} [string tolower $title]]" [list apply {{title folder runs} {
        set text [::gyre::slurp doc/search.rst]
        if {![regexp "\\.\\. list-table:: $title\n(.*?)\n\n(?=\\S)" $text -> table]} { error "doc/search.rst has no table '$title'" }
        set cells [lmap line [split $table \n] {expr {[regexp {^\s+(?:\* )?- (.*)$} $line -> cell] ? [string trim $cell] : [continue]}}]
        set rows [lrange [lmap {a b c d e f g} $cells {list $a $b $c $d $e $f $g}] 1 end]
        if {[llength $rows] != $runs} { error "[llength $rows] runs in the table, not $runs" }
        foreach row $rows {
            lassign $row start seed simulated limits targets
            set path $folder/${start}_$seed.tsv
            set count 0
            set first_limits none
            set first_targets none
            foreach line [split [string trim [::gyre::slurp $path]] \n] {
                set fields [split $line \t]
                if {[string match #* $line] || [lindex $fields 0] eq "count"} { continue }
                incr count
                if {$first_limits eq "none" && [lindex $fields 5] == 1} { set first_limits [lindex $fields 0] }
                if {$first_targets eq "none" && [lindex $fields 6] == 1} { set first_targets [lindex $fields 0] }
            }
            foreach {name table log} [list simulated $simulated $count limits $limits $first_limits targets $targets $first_targets] {
                if {$table ne $log} { error "$start seed $seed: the table gives $name $table, the log $log" }
            }
        }
    }} $title $folder $runs]
}

# The short form with -out and -log from the searched design, which meets every target at its start:
# the search samples the offset of its first target-meeting candidate at every corner and writes it out
# as a sizes file that gyre sizes accepts, and the short log holds its header's columns in every row
case search_short_form_out {
    set out runs/tests/search/out/handed.sizes
    set short runs/tests/search/out/short.tsv
    file delete -force [file dirname $out]
    set code [catch {exec tclsh bin/gyre search sky130 designs/miller_opamp/sky130.searched.sizes -start migrated -seed 1 \
        -population 4 -generations 2 -corners tt_27,ff_125 -stop targets -out $out -log $short 2>@1} output]
    if {$code} { error $output }
    if {![string match "*wrote $out*" $output]} { error $output }
    set code [catch {exec tclsh bin/gyre sizes $out 2>@1} checked]
    if {$code} { error "gyre sizes refused the handed-over file: $checked" }
    if {![regexp {^# written by bin/gyre search sky130 designs/miller_opamp/sky130.searched.sizes .*; candidate \d+, offset [0-9.]+ mV at \w+ over 40 samples} [::gyre::slurp $out]]} {
        error "the file does not say what wrote it"
    }
    set lines [lmap line [split [string trim [::gyre::slurp $short]] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    set width [llength [split [lindex $lines 0] \t]]
    if {[llength $lines] < 2} { error "the short log holds no candidate" }
    foreach line $lines {
        set fields [split $line \t]
        if {[llength $fields] != $width} { error "a short-log row of [llength $fields] fields under a header of $width" }
        if {[llength [concat {*}$fields]] != $width} { error "a short-log field holds more than one word: $line" }
    }
    if {![string match "*# hand-over check of candidate *" [::gyre::slurp $short]]} { error "the short log records no hand-over" }
}
