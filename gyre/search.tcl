# Release 3: a (mu + lambda) evolutionary sizer over the free sizes of a design. Every L and model stays
# as the start's sizes file has it. The W of each matched pair and of every free transistor, a family's
# unit width and its copy counts, Cc, Rz and the reference current move inside the kit's search box, and
# every candidate keeps the topology's group rules.

namespace eval ::gyre::search {
    variable parents 4
    variable children 16
    variable generations 40
    variable step 0.05
    variable step_min 0.002
    variable step_max 0.3
    variable large 1e9
}

# The free variables of a start: name, kind, low and high end of the box, the start's value, and for a
# group's variables the devices it sets. Kinds: mos (W of a free device or of a matched group), unit (a
# family's finger width), count (copies of a family member, a whole number on a linear scale), cap, res
# and current.
proc ::gyre::search::variables {kit sizes} {
    if {![dict exists $kit search_box]} {
        error "kit '[dict get $kit name]' has no search box"
    }
    set box [dict get $kit search_box]
    foreach key {w_over_l_max cc rz ibias count} {
        if {![dict exists $box $key]} {
            error "kit '[dict get $kit name]' gives no $key in its search box"
        }
    }
    lassign [dict get $box count] count_low count_high
    set topology [::gyre::design::topology]

    # A group's first device present stands for it
    set grouped {}
    dict for {name group} [dict get $topology groups] {
        set members [::gyre::groups::members $sizes $group]
        if {[llength $members]} {
            dict set grouped [lindex $members 0] [list [dict get $group arrangement] $members]
            foreach member [lrange $members 1 end] {
                dict set grouped $member follower
            }
        }
    }

    set variables {}
    foreach name [dict get $sizes order] {
        set entry [dict get $sizes devices $name]
        set device [::gyre::kit::device $kit [dict get $entry model]]
        set kind [dict get $device kind]
        set how [expr {[dict exists $grouped $name] ? [dict get $grouped $name] : {}}]
        if {$how eq "follower"} {
            continue
        }
        switch -- $kind {
            mos {
                if {[lindex $how 0] eq "family"} {
                    set members [lindex $how 1]
                    set high [expr {min([dict get $device finger_max], [dict get $box w_over_l_max] * [dict get $entry l] / $count_high)}]
                    lappend variables [dict create name $name.unit kind unit low [dict get $device finger_min] high $high \
                        value [expr {[dict get $entry w] / [dict get $entry nf]}] devices $members]
                    foreach member [lrange $members 1 end] {
                        lappend variables [dict create name $member.count kind count low $count_low high $count_high \
                            value [dict get $sizes devices $member count] devices [list $member]]
                    }
                } else {
                    lappend variables [dict create name $name kind mos low [dict get $device finger_min] \
                        high [expr {[dict get $box w_over_l_max] * [dict get $entry l]}] value [dict get $entry w] \
                        devices [expr {$how eq {} ? [list $name] : [lindex $how 1]}]]
                }
            }
            cap - res {
                lassign [dict get $box [expr {$kind eq "cap" ? "cc" : "rz"}]] low high
                lappend variables [dict create name $name kind $kind low $low high $high value {} devices [list $name]]
            }
        }
    }
    lassign [dict get $box ibias] low high
    lappend variables [dict create name ibias kind current low $low high $high value [dict get $sizes ibias] devices {}]
    return $variables
}

# A value on the box's scale, 0 at the low end and 1 at the high end, and back: logarithmic, but linear
# for a count, which is rounded to a whole number
proc ::gyre::search::unit {variable value} {
    set low [dict get $variable low]
    set high [dict get $variable high]
    if {[dict get $variable kind] eq "count"} {
        return [expr {($value - $low) / double($high - $low)}]
    }
    return [expr {log($value / $low) / log($high / $low)}]
}

proc ::gyre::search::value {variable u} {
    set low [dict get $variable low]
    set high [dict get $variable high]
    if {[dict get $variable kind] eq "count"} {
        return [expr {int(round($low + $u * ($high - $low)))}]
    }
    return [expr {$low * exp($u * log($high / $low))}]
}

proc ::gyre::search::clip {u} {
    return [expr {min(1.0, max(0.0, $u))}]
}

# A normal draw from Tcl's generator, which srand seeds once a run
proc ::gyre::search::normal {} {
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# Self-adaptive log-normal mutation: the step first, then every coordinate, clipped to the box
proc ::gyre::search::mutate {individual} {
    variable step_min
    variable step_max
    set coordinates [dict get $individual u]
    set tau [expr {1.0 / sqrt([llength $coordinates])}]
    set step [expr {min($step_max, max($step_min, [dict get $individual step] * exp($tau * [normal])))}]
    set moved [lmap u $coordinates {clip [expr {$u + $step * [normal]}]}]
    return [dict create u $moved step $step]
}

# The sizes of an individual: every L and model of the start, widths legalised on fingers near the
# start's finger width, a family's unit on the grid times each member's fingers, counts as drawn,
# passives from their fits, and then the topology's group rules
proc ::gyre::search::sizes {kit start variables fits individual} {
    set grid [dict get $kit grid]
    set sizes $start
    foreach variable $variables u [dict get $individual u] {
        set name [dict get $variable name]
        set value [value $variable $u]
        switch -- [dict get $variable kind] {
            current {
                dict set sizes ibias $value
            }
            mos {
                set device [lindex [dict get $variable devices] 0]
                set entry [dict get $start devices $device]
                set finger [expr {[dict get $entry w] / [dict get $entry nf]}]
                set drawn [::gyre::kit::legalise $kit [dict get $entry model] $value [expr {max(1, round($value / $finger))}]]
                dict set sizes devices $device w [dict get $drawn w]
                dict set sizes devices $device nf [dict get $drawn nf]
            }
            unit {
                set finger [expr {max([dict get $variable low], round($value / $grid) * $grid)}]
                foreach device [dict get $variable devices] {
                    dict set sizes devices $device w [expr {$finger * [dict get $start devices $device nf]}]
                }
            }
            count {
                dict set sizes devices [lindex [dict get $variable devices] 0] count $value
            }
            cap - res {
                set drawn [::gyre::migrate::draw $kit [dict get $fits $name] $value]
                foreach key {w l count} {
                    dict set sizes devices $name $key [dict get $drawn $key]
                }
            }
        }
    }
    return [::gyre::groups::legalise $kit $sizes [::gyre::design::topology]]
}

# The verdict on a candidate's figures at its corners: the summed violation of the rows except offset,
# the offset's, the distance to the design targets, and the worst of each figure
proc ::gyre::search::judge {rows results} {
    variable large
    set targets [::gyre::design::targets]
    set worst {}
    foreach corner [dict keys $results] {
        set result [dict get $results $corner]
        if {![dict get $result ok]} {
            return [dict create estimated 0 violation $large offset_violation $large distance $large worst {} \
                reason "$corner: [dict get $result reason]"]
        }
        dict for {figure value} [dict get $result figures] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                return [dict create estimated 0 violation $large offset_violation $large distance $large worst {} \
                    reason "$corner: $figure is '$value', not a number"]
            }
            if {![dict exists $worst $figure]} {
                dict set worst $figure [dict create least $value greatest $value]
            } else {
                dict set worst $figure least [expr {min([dict get $worst $figure least], $value)}]
                dict set worst $figure greatest [expr {max([dict get $worst $figure greatest], $value)}]
            }
        }
    }
    set violation 0.0
    set offset_violation 0.0
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $worst $figure]} {
            return [dict create estimated 0 violation $large offset_violation $large distance $large worst {} \
                reason "no figure $figure"]
        }
        set shortfall 0.0
        if {[dict exists $row min]} {
            set limit [dict get $row min]
            set shortfall [expr {max(0.0, ($limit - [dict get $worst $figure least]) / abs(double($limit)))}]
        }
        if {[dict exists $row max]} {
            set limit [dict get $row max]
            set shortfall [expr {$shortfall + max(0.0, ([dict get $worst $figure greatest] - $limit) / abs(double($limit)))}]
        }
        if {$figure eq "offset_mv"} {
            set offset_violation [expr {$offset_violation + $shortfall}]
        } else {
            set violation [expr {$violation + $shortfall}]
        }
    }
    set distance 0.0
    dict for {figure target} $targets {
        lassign $target sense limit
        set value [dict get $worst $figure [expr {$sense eq "min" ? "least" : "greatest"}]]
        set miss [expr {$sense eq "min" ? $limit - $value : $value - $limit}]
        set distance [expr {$distance + max(0.0, $miss / abs(double($limit)))}]
    }
    return [dict create estimated 1 violation $violation offset_violation $offset_violation distance $distance \
        worst $worst reason {}]
}

# The binding rows of a kit's limits, as the search reads them: figure, min, max; offset as one
# ceiling on abs(mean) plus 3 sigma
proc ::gyre::search::rows {kitname} {
    set rows {}
    foreach row [::gyre::limits [::gyre::limits_file $kitname]] {
        if {[dict exists $row stretch]} {
            continue
        }
        set figure [lindex [split [dict get $row figure] .] end]
        if {[dict exists $row statistic]} {
            lappend rows [dict create figure offset_mv max [dict get $row max]]
        } else {
            lappend rows [dict merge [dict create figure $figure] [dict filter $row key min max]]
        }
    }
    return $rows
}

proc ::gyre::search::meets_limits {verdict} {
    return [expr {[dict get $verdict estimated] && [dict get $verdict violation] == 0 && [dict get $verdict offset_violation] == 0}]
}

proc ::gyre::search::meets_targets {verdict} {
    return [expr {[meets_limits $verdict] && [dict get $verdict distance] == 0}]
}

# Ranking in tiers, for lsort -command: an estimated offset first, then the summed violation of the
# rows except offset, then the offset's, then among those that meet every limit the distance to the
# targets, and last Iq
proc ::gyre::search::compare {a b} {
    set va [dict get $a verdict]
    set vb [dict get $b verdict]
    if {[dict get $va estimated] != [dict get $vb estimated]} {
        return [expr {[dict get $va estimated] ? -1 : 1}]
    }
    foreach key {violation offset_violation} {
        if {[dict get $va $key] != [dict get $vb $key]} {
            return [expr {[dict get $va $key] < [dict get $vb $key] ? -1 : 1}]
        }
    }
    if {![meets_limits $va]} {
        return 0
    }
    if {[dict get $va distance] != [dict get $vb distance]} {
        return [expr {[dict get $va distance] < [dict get $vb distance] ? -1 : 1}]
    }
    set ia [dict get $va worst iq_ua greatest]
    set ib [dict get $vb worst iq_ua greatest]
    return [expr {$ia < $ib ? -1 : ($ia > $ib ? 1 : 0)}]
}

# One log line of a candidate
proc ::gyre::search::line {candidate variables} {
    set verdict [dict get $candidate verdict]
    set values [lmap variable $variables u [dict get $candidate u] {format %.4g [value $variable $u]}]
    set figures {}
    foreach {figure side} {gain_db least pm_deg least ugb_khz least iq_ua greatest offset_mv greatest} {
        lappend figures [expr {[dict exists $verdict worst $figure] ? [format %.4g [dict get $verdict worst $figure $side]] : "-"}]
    }
    return [join [list [dict get $candidate count] [dict get $candidate generation] {*}$values {*}$figures \
        [format %.4g [dict get $verdict violation]] [format %.4g [dict get $verdict offset_violation]] \
        [format %.4g [dict get $verdict distance]] [meets_limits $verdict] [meets_targets $verdict]] \t]
}

proc ::gyre::search::header {variables} {
    return [join [list count generation {*}[lmap variable $variables {dict get $variable name}] gain_db pm_deg ugb_khz \
        iq_ua offset_mv violation offset_violation distance limits targets] \t]
}

# The whole search. options: start (migrated or random), seed, parents, children, generations, corners,
# folder, stop (never, limits or targets), scorer (a command prefix called with sizes, folder and corners),
# and for a hand-over a sampler (a command prefix called with a candidate's folder, returning ok, reason,
# offset_mv and corner of its 40 samples). With a sampler, only a candidate that keeps its offset over
# the samples counts for the stop rule.
proc ::gyre::search::run {kitname start_path options} {
    variable step
    set kit [::gyre::kit::load $kitname]
    set start [::gyre::sizes::read $start_path]
    if {[dict get $start kit] ne $kitname} {
        error "$start_path is sized for kit '[dict get $start kit]', not '$kitname'"
    }
    set how [dict get $options start]
    if {$how ni {migrated random}} {
        error "-start takes migrated or random, not '$how'"
    }
    set seed [::gyre::whole seed [dict get $options seed] 0]
    foreach key {parents children generations} {
        dict set options $key [::gyre::whole $key [dict get $options $key]]
    }
    set rows [rows $kitname]
    set variables [variables $kit $start]
    set folder [dict get $options folder]
    file delete -force $folder
    file mkdir $folder

    # Passives are drawn from two simulated sizes each, once a run, unless the caller brings the fits
    set fits [expr {[dict exists $options fits] ? [dict get $options fits] : {}}]
    foreach variable $variables {
        if {[dict exists $fits [dict get $variable name]]} {
            continue
        }
        if {[dict get $variable kind] in {cap res}} {
            set name [dict get $variable name]
            set entry [dict get $start devices $name]
            dict set fits $name [::gyre::migrate::fit $kit [dict get $entry model] [dict get $entry w] [file join $folder passives]]
        }
    }

    expr {srand($seed)}
    set first {}
    if {$how eq "migrated"} {
        set origin [dict create u {} step $step]
        foreach variable $variables {
            set value [dict get $variable value]
            if {$value eq {}} {
                set entry [dict get $start devices [dict get $variable name]]
                set value [passive_value $kit $entry [dict get $fits [dict get $variable name]]]
            }
            if {$value < [dict get $variable low] * (1 - 1e-9) || $value > [dict get $variable high] * (1 + 1e-9)} {
                error "$start_path: [dict get $variable name] at [format %.4g $value] lies outside the box, [format %.4g [dict get $variable low]] to [format %.4g [dict get $variable high]]"
            }
            dict lappend origin u [clip [unit $variable $value]]
        }
        lappend first $origin
        while {[llength $first] < [dict get $options parents]} {
            lappend first [mutate $origin]
        }
    } else {
        while {[llength $first] < [dict get $options parents]} {
            lappend first [dict create u [lmap variable $variables {expr {rand()}}] step $step]
        }
    }

    set log [open [file join $folder log.tsv] w]
    puts $log "# bin/gyre search $kitname [::gyre::relative [file normalize $start_path]] -start $how -seed $seed -parents [dict get $options parents] -children [dict get $options children] -generations [dict get $options generations] -corners [join [dict get $options corners] ,]"
    puts $log [header $variables]
    set context [dict create kit $kit start $start variables $variables fits $fits rows $rows \
        scorer [dict get $options scorer] corners [dict get $options corners] folder $folder]
    set stop [dict get $options stop]
    set sampler [expr {[dict exists $options sampler] ? [dict get $options sampler] : {}}]
    set count 0
    set first_limits {}
    set first_targets {}
    set handed {}
    set sampled {}
    set population {}
    set all {}
    set generation 0
    set batch $first
    while 1 {
        set evaluated {}
        foreach individual $batch {
            set candidate [candidate $context $individual [incr count] $generation]
            set verdict [dict get $candidate verdict]
            if {$first_limits eq {} && [meets_limits $verdict]} {
                set first_limits $count
            }
            if {$first_targets eq {} && [meets_targets $verdict]} {
                set first_targets $count
            }
            puts $log [line $candidate $variables]
            flush $log
            lappend evaluated $candidate
        }
        lappend all {*}$evaluated
        set population [lrange [lsort -command ::gyre::search::compare [concat $population $evaluated]] 0 [dict get $options parents]-1]

        # A run that hands over stops only on a candidate that kept its offset over the samples
        if {$sampler eq {}} {
            if {($stop eq "limits" && $first_limits ne {}) || ($stop eq "targets" && $first_targets ne {})} {
                break
            }
        } elseif {$stop ne "never" && $first_targets ne {}} {
            set handed [hand_over $sampler $all $log sampled]
            if {$handed ne {}} {
                break
            }
        }
        if {$generation >= [dict get $options generations]} {
            break
        }
        incr generation
        set batch {}
        for {set index 0} {$index < [dict get $options children]} {incr index} {
            lappend batch [mutate [lindex $population [expr {int(rand() * [llength $population])}]]]
        }
    }
    if {$sampler ne {} && $handed eq {}} {
        set handed [hand_over $sampler $all $log sampled]
    }
    set ranked [lsort -command ::gyre::search::compare $all]
    set summary "# simulated $count; first meeting every limit [expr {$first_limits eq {} ? "none" : $first_limits}]; first meeting every target [expr {$first_targets eq {} ? "none" : $first_targets}]; best violation [format %.4g [dict get [lindex $ranked 0] verdict violation]]"
    if {$sampler ne {}} {
        append summary "; handed over [expr {$handed eq {} ? "none" : "candidate [dict get $handed count]"}]"
    }
    puts $log $summary
    close $log
    return [dict create count $count first_limits $first_limits first_targets $first_targets ranked $ranked \
        variables $variables log [file join $folder log.tsv] handed $handed]
}

# The hand-over check: every candidate that meets every design target and has not been sampled yet, best
# ranked first, until one keeps its offset within the target over its samples. Each one sampled is logged
# with its sampled offset beside its estimate. Returns that candidate, or nothing.
proc ::gyre::search::hand_over {sampler candidates log sampled_name} {
    set targets [::gyre::design::targets]
    upvar 1 $sampled_name sampled
    set ceiling [lindex [dict get $targets offset_mv] 1]
    foreach candidate [lsort -command ::gyre::search::compare $candidates] {
        set count [dict get $candidate count]
        if {![meets_targets [dict get $candidate verdict]] || $count in $sampled} {
            continue
        }
        lappend sampled $count
        set samples [{*}$sampler [dict get $candidate folder]]
        if {![dict get $samples ok]} {
            error "candidate $count, offset samples: [dict get $samples reason]"
        }
        set offset [dict get $samples offset_mv]
        set estimate [dict get $candidate verdict worst offset_mv greatest]
        set kept [expr {$offset <= $ceiling}]
        puts $log [format "# hand-over check of candidate %d: offset %.2f mV at %s over its samples, estimated %.2f mV; %s" \
            $count $offset [dict get $samples corner] $estimate \
            [expr {$kept ? "handed over" : "over the $ceiling mV target, not handed over"}]]
        flush $log
        if {$kept} {
            dict set candidate offset_mv $offset
            dict set candidate offset_corner [dict get $samples corner]
            return $candidate
        }
    }
    return {}
}

# One candidate scored and judged: its sizes from the individual, its figures from the scorer in a
# folder of its own. Sizes that the kit refuses make it infeasible, as a failed run does.
proc ::gyre::search::candidate {context individual count generation} {
    set folder [file join [dict get $context folder] candidates $count]
    set candidate [dict merge $individual [dict create count $count generation $generation folder $folder]]
    set corners [dict get $context corners]
    if {[catch {sizes [dict get $context kit] [dict get $context start] [dict get $context variables] \
            [dict get $context fits] $individual} sizes]} {
        set results [dict create [lindex $corners 0] [dict create ok 0 reason $sizes]]
    } else {
        dict set candidate sizes $sizes
        set results [{*}[dict get $context scorer] $sizes $folder $corners]
    }
    dict set candidate verdict [judge [dict get $context rows] $results]
    return $candidate
}

# The value of a start's passive, from its geometry and fit
proc ::gyre::search::passive_value {kit entry fit} {
    if {[dict get $fit kind] eq "res"} {
        set r10 [dict get $fit r10]
        return [expr {$r10 + ([dict get $entry l] - 10) * ([dict get $fit r20] - $r10) / 10.0}]
    }
    set side [dict get $entry w]
    return [expr {[dict get $entry count] * ([dict get $fit a] * $side * $side + [dict get $fit b] * $side)}]
}

# gyre search KIT SIZES -start migrated|random -seed N [-population M] [-generations G] [-corners LIST]
# [-stop never|limits|targets] [-out PATH] [-log PATH] [-j N]
proc ::gyre::cmd_search {kitname path args} {
    set options [options $args [list start {} seed {} population 16 generations 40 \
        corners tt_27,tt_m40,tt_125,ss_m40,ss_125,ff_m40,ff_125 stop never out {} log {} j {}]]
    if {![file isfile $path]} {
        error "$path: no such sizes file"
    }
    ::gyre::kit::load $kitname
    set seed [whole seed [dict get $options seed] 0]
    set population [whole population [dict get $options population]]
    set generations [whole generations [dict get $options generations]]
    set parallel [jobs [dict get $options j]]
    set stop [dict get $options stop]
    if {$stop ni {never limits targets}} {
        error "-stop takes never, limits or targets, not '$stop'"
    }
    set corners [split [dict get $options corners] ,]
    set design [design::name $path]
    set folder [file join $::gyre::home runs search "${design}_[dict get $options start]_$seed"]
    set run [dict create start [dict get $options start] seed $seed parents [expr {min(4, $population)}] \
        children $population generations $generations corners $corners folder $folder stop $stop \
        scorer [list ::gyre::search::score $parallel]]
    if {[dict get $options out] ne {}} {
        dict set run sampler [list ::gyre::search::sampled $kitname $parallel]
    }
    set result [search::run $kitname $path $run]
    puts "simulated [dict get $result count] candidates; first meeting every limit: [search::shown [dict get $result first_limits]]; first meeting every design target: [search::shown [dict get $result first_targets]]"
    puts "log [relative [dict get $result log]]"
    if {[dict get $options log] ne {}} {
        search::brief [dict get $result log] [dict get $options log]
        puts "short log [relative [file normalize [dict get $options log]]]"
    }
    if {[dict get $options out] eq {}} {
        return 0
    }
    set handed [dict get $result handed]
    if {$handed eq {}} {
        puts "no candidate met every design target and kept its offset over 40 samples; nothing written"
        return 1
    }
    set command "bin/gyre search $kitname [relative [file normalize $path]] -start [dict get $options start] -seed $seed -population $population -generations $generations -stop $stop"
    search::write $handed [dict get $options out] $command
    return 0
}

proc ::gyre::search::shown {count} {
    return [expr {$count eq {} ? "none" : "candidate $count"}]
}

# The scorer of the search: the candidate's figures at the corners asked for, with the offset estimate
# as its offset figure
proc ::gyre::search::score {parallel sizes folder corners} {
    set results {}
    dict for {corner result} [::gyre::figures::score [dict get $sizes kit] $sizes $folder $corners $parallel] {
        if {![dict get $result ok]} {
            dict set results $corner [dict create ok 0 reason [dict get $result reason]]
            continue
        }
        set figures [dict filter [dict get $result figures] key iq_ua gain_db ugb_khz pm_deg]
        dict set figures offset_mv [dict get $result offset estimate_mv]
        dict set results $corner [dict create ok 1 figures $figures]
    }
    return $results
}

# The sampler of the hand-over: abs(mean) plus 3 sigma of 40 offset samples at every corner of the kit,
# and the corner where it is greatest
proc ::gyre::search::sampled {kitname parallel folder} {
    set kit [::gyre::kit::load $kitname]
    set worst {}
    foreach corner [dict keys [dict get $kit corners]] {
        set samples [::gyre::figures::samples $kitname $folder $corner 40 $parallel]
        if {![dict get $samples ok]} {
            return [dict create ok 0 reason "$corner: [dict get $samples reason]"]
        }
        if {$worst eq {} || [dict get $samples worst_mv] > [lindex $worst 0]} {
            set worst [list [dict get $samples worst_mv] $corner]
        }
    }
    return [dict create ok 1 reason {} offset_mv [lindex $worst 0] corner [lindex $worst 1]]
}

# The handed-over candidate as a sizes file, which must read back before it replaces PATH
proc ::gyre::search::write {candidate path command} {
    set header "written by $command; candidate [dict get $candidate count], offset [format %.2f [dict get $candidate offset_mv]] mV at [dict get $candidate offset_corner] over 40 samples"
    file mkdir [file dirname $path]
    set partial $path.partial
    ::gyre::runner::write $partial [::gyre::sizes::text [dict get $candidate sizes] $header]
    if {[catch {::gyre::sizes::read $partial} message]} {
        file delete $partial
        error "the handed-over sizes do not read back: $message"
    }
    file rename -force $partial $path
    puts "wrote [::gyre::relative [file normalize $path]]"
}

# The short log of a run, one line a candidate: count, generation, the three tiers, whether it meets
# every limit and every target, and its worst Iq
proc ::gyre::search::brief {log path} {
    set lines [split [string trim [::gyre::slurp $log]] \n]
    if {[catch {exec git -C $::gyre::home describe --always --dirty} commit]} {
        error "can't name the commit: $commit"
    }
    set header [lindex $lines 0]
    set columns [split [lindex $lines 1] \t]
    set keep {count generation violation offset_violation distance limits targets iq_ua}
    set indices [lmap name $keep {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            error "$log has no column $name"
        }
        set index
    }]
    set out [list "$header, on commit $commit; short log written by gyre search -log" [join $keep \t]]
    foreach line [lrange $lines 2 end] {
        if {[string match #* $line]} {
            lappend out $line
            continue
        }
        set fields [split $line \t]
        lappend out [join [lmap index $indices {lindex $fields $index}] \t]
    }
    file mkdir [file dirname $path]
    ::gyre::runner::write $path [join $out \n]\n
}
