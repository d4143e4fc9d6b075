# Bench decks and the figures of a design

namespace eval ::gyre {
    variable benches {
        op     {iq_ua}
        ac     {gain_db ugb_khz pm_deg gain_margin_db f180_khz}
        offset {vos_mv}
        psrr   {psrr_db}
        noise  {vn_nv vn_10khz_nv}
        slew   {sr_rise_v_us sr_fall_v_us}
        cmrr   {cmrr_db cmrr_dc_db}
        swing  {swing_low_v swing_high_v}
    }
}

# A design's deck of one bench: the bench netlisted by xschem for the design's kit, its reference
# current the design's own
proc ::gyre::write_deck {sizes_path bench out} {
    variable home
    variable benches
    if {![dict exists $benches $bench]} {
        error "no bench '$bench': the benches are [join [dict keys $benches] {, }]"
    }
    set sizes [sizes::read $sizes_path]
    file mkdir [file dirname $out]
    set text [netlist_bench [dict get $sizes kit] $bench $out.netlisted]
    set schematic [file join $home benches $bench.sch]
    runner::write $out.partial [feed_ibias $text [dict get $sizes ibias] [relative $schematic]]
    file rename -force $out.partial $out
    return $out
}

# The text of one bench netlisted by xschem for a kit, by way of a scratch file
proc ::gyre::netlist_bench {kitname bench scratch} {
    variable home
    set schematic [file join $home benches $bench.sch]
    if {[catch {exec [file join $home scripts xschem-netlist] $kitname $schematic $scratch 2>@1} message]} {
        error "netlisting $bench failed: $message"
    }
    set text [slurp $scratch]
    file delete $scratch
    return $text
}

# A netlisted bench with its {ibias} placeholder replaced by a current in A
proc ::gyre::feed_ibias {text ibias source} {
    set value [format %.12g [expr {$ibias * 1e6}]]u
    set count [regsub -all -line -nocase {^(Ibias[ \t]+\S+[ \t]+\S+[ \t]+)\{ibias\}[ \t]*$} $text "\\1$value" text]
    if {$count != 1} {
        error "$source must feed its Ibias source exactly once from {ibias}, and its netlist has $count such lines"
    }
    return $text
}

# The reference current that a deck's Ibias line feeds, in A
proc ::gyre::deck_ibias {text source} {
    set values [regexp -all -inline -line -nocase {^Ibias[ \t]+\S+[ \t]+\S+[ \t]+(\S+)[ \t]*$} $text]
    if {[llength $values] != 2} {
        error "$source has [expr {[llength $values] / 2}] Ibias lines, not one"
    }
    if {[catch {number [lindex $values 1]} value]} {
        error "$source feeds Ibias '[lindex $values 1]', which is not a number"
    }
    return $value
}

# One bench deck of a design composed at a corner (and a mismatch seed), with the design's netlist.
# A deck whose Ibias is not the sizes file's is stale and refused.
proc ::gyre::bench_deck {kitname bench sizes_path corner {seed {}}} {
    set kit [kit::load $kitname]
    set sizes [sizes::read $sizes_path]
    if {[dict get $sizes kit] ne $kitname} {
        error "$sizes_path is sized for kit '[dict get $sizes kit]', not '$kitname'"
    }
    set netlist [design::netlist $sizes_path]
    if {![file isfile $netlist]} {
        error "no netlist [relative $netlist]: [design::hint $sizes_path]"
    }
    set path [design::deck $sizes_path $bench]
    if {![file isfile $path]} {
        error "no bench deck [relative $path]: [design::hint $sizes_path]"
    }
    set text [slurp $path]
    set fed [deck_ibias $text [relative $path]]
    set wanted [dict get $sizes ibias]
    if {abs($fed - $wanted) > 1e-9 * $wanted} {
        error "[relative $path] feeds Ibias [show [expr {$fed * 1e6}]] uA, and $sizes_path gives [show [expr {$wanted * 1e6}]] uA: [design::hint $sizes_path]"
    }
    return [runner::compose $kit $corner $text $seed [list $netlist]]
}

# Every bench at one corner, or only the benches named, by our own runner, for the netlist of a sizes file
proc ::gyre::figures {kitname corner {sizes_path {}} {parallel 0} {only {}}} {
    variable home
    variable benches
    set kit [kit::load $kitname]
    if {$sizes_path eq {}} {
        set sizes_path [design::sizes $kitname]
    }
    set design [design::name $sizes_path]
    foreach bench $only {
        if {![dict exists $benches $bench]} {
            error "no bench '$bench': the benches are [join [dict keys $benches] {, }]"
        }
    }
    set jobs {}
    dict for {bench wanted} $benches {
        if {[llength $only] && $bench ni $only} {
            continue
        }
        lappend jobs [dict create name $bench folder [file join $home runs figures $design $corner $bench] \
            kit $kit deck [bench_deck $kitname $bench $sizes_path $corner] figures $wanted]
    }
    return [runner::run $jobs $parallel]
}

# Candidates of the search

namespace eval ::gyre::figures {
    # Benches that a candidate is run on
    variable scored {op ac offset}


    variable marker gyre-session
    variable netlisted
    variable coefficients
}

# A bench netlisted for a kit, kept for the process while its schematic is unchanged
proc ::gyre::figures::bench_text {kitname bench folder} {
    variable netlisted
    set schematic [file join $::gyre::home benches $bench.sch]
    set stamp [expr {[file isfile $schematic] ? [file mtime $schematic] : {}}]
    set key $kitname/$bench
    if {![info exists netlisted($key)] || [lindex $netlisted($key) 0] ne $stamp} {
        file mkdir $folder
        set netlisted($key) [list $stamp [::gyre::netlist_bench $kitname $bench [file join $folder $bench.netlisted]]]
    }
    return [lindex $netlisted($key) 1]
}

# A candidate's files in its folder, made as for a user's design: its sizes file, its schematic typed out,
# the schematic netlisted, and the decks of the benches fed its reference current. Returns sizes (as read
# back), netlist and decks (bench -> text).
proc ::gyre::figures::candidate {sizes folder} {
    variable scored
    set kit [::gyre::kit::load [dict get $sizes kit]]
    file mkdir $folder
    set path [file join $folder candidate.sizes]
    ::gyre::runner::write $path [::gyre::sizes::text $sizes]
    set written [::gyre::sizes::read $path]
    same_sizes $sizes $written

    set netlist [::gyre::design::type_out $kit $written [file join $folder miller_opamp.sch] [file join $folder miller_opamp.spice]]

    set decks {}
    file mkdir [file join $folder benches]
    foreach bench $scored {
        set text [::gyre::feed_ibias [bench_text [dict get $kit name] $bench [file join $folder benches]] \
            [dict get $written ibias] benches/$bench.sch]
        ::gyre::runner::write [file join $folder benches $bench.spice] $text
        dict set decks $bench $text
    }
    return [dict create sizes $written netlist [file normalize $netlist] decks $decks]
}

# The sizes read back from the written file must be the ones asked for, to the file's resolution
proc ::gyre::figures::same_sizes {asked written} {
    if {abs([dict get $written ibias] - [dict get $asked ibias]) > 1e-12} {
        error "ibias [dict get $asked ibias] A is written as [dict get $written ibias] A"
    }
    if {[dict get $written order] ne [dict get $asked order]} {
        error "the devices [dict get $asked order] are written as [dict get $written order]"
    }
    foreach instance [dict get $asked order] {
        set old [dict get $asked devices $instance]
        set new [dict get $written devices $instance]
        foreach field {model nf count} {
            if {[dict get $old $field] ne [dict get $new $field]} {
                error "$field of $instance, [dict get $old $field], is written as [dict get $new $field]"
            }
        }
        foreach field {w l} {
            if {abs([dict get $new $field] - [dict get $old $field]) > 1e-6} {
                error "$field of $instance, [dict get $old $field] um, is written as [dict get $new $field] um"
            }
        }
    }
}

# A netlisted deck split into its circuit, without its title, comments, blank lines and .end, and the
# lines of its one control block
proc ::gyre::figures::split_deck {text source} {
    set lines [split [string trimright $text] \n]
    set circuit {}
    set body {}
    set blocks 0
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$inside} {
            if {$word eq ".endc"} {
                set inside 0
            } else {
                lappend body $line
            }
        } elseif {$word eq ".control"} {
            set inside 1
            incr blocks
        } elseif {$word ne "" && ![string match {\**} $word] && $word ne ".end"} {
            lappend circuit $line
        }
    }
    if {$blocks != 1 || $inside} {
        error "$source must have one closed control block, and it has $blocks"
    }
    return [list $circuit $body]
}

# The topology's input pair and first-stage mirror, the two groups whose mismatch the offset estimate adds
proc ::gyre::figures::matched {} {
    set groups [dict get [::gyre::design::topology] groups]
    foreach name {pair mirror} {
        if {![dict exists $groups $name]} {
            error "the topology has no group '$name', which the offset estimate needs"
        }
        dict set found $name [dict get $groups $name devices]
    }
    return $found
}

# Op-point figures printed after the op bench's own, for the offset estimate: name, device, parameter
proc ::gyre::figures::probes {} {
    set probes {}
    dict for {name devices} [matched] {
        lappend probes ${name}_gm [lindex $devices 0] gm ${name}_id [lindex $devices 0] current
    }
    return $probes
}

# Lines that print the op-point figures of the offset estimate, summed over each device's copies
proc ::gyre::figures::probe_lines {kit sizes netlist} {
    set probes [probes]
    set devices [::gyre::region_devices $kit $sizes [::gyre::slurp $netlist] $netlist]
    set lines {}
    foreach {name base parameter} $probes {
        set terms {}
        dict for {instance device} $devices {
            if {[dict get $device base] ne $base} {
                continue
            }
            set model [dict get $device model]
            set key $parameter
            if {$key eq "current"} {
                set key [dict get [::gyre::kit::device $kit $model] current]
            }
            lappend terms "abs(@[::gyre::kit::probe $kit $model xdut.$instance]\[$key\])"
        }
        lappend lines "let $name = [join $terms { + }]" "print $name"
    }
    return $lines
}

# One ngspice session for the corners that load the same models, with one circuit for the benches whose
# circuits are the same (op and offset). The first circuit is the deck's own, and any other is sourced
# from a file beside it. Each bench's control body runs once a corner, after its temperature is set and
# a marker that names bench and corner is printed. Every plot is destroyed first, so that an analysis that
# fails can't leave the last corner's vectors to be printed. Returns a list of {corners loads job}, loads
# being the number of circuits sourced. Extra lines can follow a bench's body (bench -> lines).
proc ::gyre::figures::sessions {kit corners decks netlist folder {extra {}}} {
    variable marker
    set groups {}
    foreach corner $corners {
        dict lappend groups [::gyre::kit::models $kit $corner] $corner
    }

    set circuits {}
    dict for {bench text} $decks {
        lassign [split_deck $text $bench] circuit body
        if {[dict exists $extra $bench]} {
            lappend body {*}[dict get $extra $bench]
        }
        dict lappend circuits [join $circuit \n] $bench
        set bodies($bench) $body
    }

    set sessions {}
    set names {}
    dict for {models members} $groups {
        set first [lindex $members 0]
        set name [dict get $kit corners $first process]
        if {$name in $names} {
            set name $first
        }
        lappend names $name
        set job_folder [file normalize [file join $folder $name]]

        set control {}
        set files {}
        set index 0
        dict for {circuit benches} $circuits {
            if {$index == 0} {
                set main $circuit
            } else {
                set file circuit$index.sp
                dict set files $file [::gyre::runner::compose $kit $first "* [join $benches {, }]\n$circuit" {} [list $netlist]]
                lappend control "echo $marker load $index" "source [file join $job_folder $file]"
            }
            foreach corner $members {
                foreach bench $benches {
                    lappend control "option temp=[::gyre::kit::temperature $kit $corner]" "destroy all" \
                        "echo $marker run $bench $corner" {*}$bodies($bench)
                }
            }
            incr index
        }
        lappend control "echo $marker end"

        set title "* session $name: [join [dict keys $decks] {, }] at [join $members {, }]"
        set deck [::gyre::runner::compose $kit $first [join [list $title $main .control {*}$control .endc] \n] {} [list $netlist]]
        lappend sessions [dict create corners $members loads [expr {$index - 1}] \
            job [dict create name $name folder $job_folder kit $kit deck $deck files $files figures {}]]
    }
    return $sessions
}

# A session's log cut at its markers: key (preamble, load N, run BENCH CORNER, end) -> text
proc ::gyre::figures::segments {text} {
    variable marker
    set segments [dict create preamble {}]
    set key preamble
    foreach line [split $text \n] {
        if {[regexp "^$marker\\s+(.*\\S)\\s*$" $line -> key]} {
            if {[dict exists $segments $key]} {
                set key "repeated $key"
            }
            dict set segments $key {}
            continue
        }
        dict append segments $key $line\n
    }
    return $segments
}

# Results of one session, corner -> {ok reason figures}. What voids the whole run (an exit code, a missing
# end marker, an error while the deck or a sourced circuit was read) fails every corner of it; anything
# else fails only the corner of its bench. Each bench's run must report its analyses at the corner's
# temperature.
proc ::gyre::figures::read_session {kit session result wanted} {
    set log [file join [dict get $result folder] run.log]
    set text [expr {[file isfile $log] ? [::gyre::slurp $log] : {}}]
    set segments [segments $text]

    set shared {}
    if {[dict get $result status] ne ""} {
        lappend shared [dict get $result status]
    }
    if {![dict exists $segments end]} {
        lappend shared "the session stopped before its end marker"
    }
    set common [dict get $segments preamble]
    for {set index 1} {$index <= [dict get $session loads]} {incr index} {
        if {[dict exists $segments "load $index"]} {
            append common [dict get $segments "load $index"]
        }
    }
    if {[dict exists $segments end]} {
        append common [dict get $segments end]
    }
    set verdict [::gyre::runner::judge $common {}]
    if {![dict get $verdict ok]} {
        lappend shared [dict get $verdict reason]
    }
    foreach key [dict keys $segments "repeated *"] {
        lappend shared "marker [string range $key 9 end] came twice"
    }

    set results {}
    foreach corner [dict get $session corners] {
        set problems $shared
        set figures {}
        dict for {bench names} $wanted {
            set key "run $bench $corner"
            if {![dict exists $segments $key]} {
                lappend problems "$bench: no run"
                continue
            }
            set text [dict get $segments $key]
            set verdict [::gyre::runner::judge $text $names]
            if {![dict get $verdict ok]} {
                lappend problems "$bench: [dict get $verdict reason]"
            }
            set celsius [::gyre::kit::temperature $kit $corner]
            set temperatures [lsort -unique -real [lmap {match value} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text] {set value}]]
            if {[llength $temperatures] != 1 || abs([lindex $temperatures 0] - $celsius) > 1e-6} {
                lappend problems "$bench: ran at TEMP [join [lmap value $temperatures {::gyre::show $value}] {, }], not $celsius"
            }
            set figures [dict merge $figures [dict get $verdict figures]]
        }
        if {[llength $problems]} {
            dict set results $corner [dict create ok 0 reason [join $problems {; }] figures {}]
        } else {
            dict set results $corner [dict create ok 1 reason {} figures $figures]
        }
    }
    return $results
}

# Run bench decks in sessions: corner -> {ok reason figures folder}. Extra lines can follow a bench's
# control body, as bench -> {lines LINES figures NAMES}, and the figures they print are then wanted too.
proc ::gyre::figures::run_sessions {kit corners decks netlist folder {extra {}} {parallel 0}} {
    set wanted {}
    set lines {}
    dict for {bench text} $decks {
        set names [dict get $::gyre::benches $bench]
        if {[dict exists $extra $bench]} {
            lappend names {*}[dict get $extra $bench figures]
            dict set lines $bench [dict get $extra $bench lines]
        }
        dict set wanted $bench $names
    }
    set sessions [sessions $kit $corners $decks $netlist $folder $lines]
    set results [::gyre::runner::run [lmap session $sessions {dict get $session job}] $parallel]
    set found {}
    foreach session $sessions {
        set result [dict get $results [dict get $session job name]]
        dict for {corner entry} [read_session $kit $session $result $wanted] {
            dict set found $corner [dict replace $entry folder [dict get $result folder]]
        }
    }
    set out {}
    foreach corner $corners {
        dict set out $corner [dict get $found $corner]
    }
    return $out
}

# A candidate's figures at each corner, from its sizes dict (as sizes::read returns it), run in FOLDER.
# Returns corner -> {ok 0|1 reason TEXT figures DICT offset DICT folder PATH}. The figures are those of
# the op, ac and offset benches and the op-point figures of the offset estimate, and offset holds the
# estimate and its parts in mV (estimate_mv systematic_mv sigma_mv pair_mv mirror_mv). A corner that fails
# has a reason and no figures.
proc ::gyre::figures::score {kitname sizes folder corners {parallel 0}} {
    set probes [probes]
    set kit [::gyre::kit::load $kitname]
    if {[dict get $sizes kit] ne $kitname} {
        error "the candidate is sized for kit '[dict get $sizes kit]', not '$kitname'"
    }
    if {![llength $corners] || [llength [lsort -unique $corners]] != [llength $corners]} {
        error "give each corner once, and at least one: '$corners'"
    }
    foreach corner $corners {
        ::gyre::kit::models $kit $corner
    }

    if {[catch {
        set made [candidate $sizes $folder]
        set sizes [dict get $made sizes]
        set lines [probe_lines $kit $sizes [dict get $made netlist]]
    } message]} {
        set out {}
        foreach corner $corners {
            dict set out $corner [dict create ok 0 reason "candidate: $message" figures {} offset {} folder $folder]
        }
        return $out
    }

    set extra [dict create op [dict create lines $lines figures [lmap {name base parameter} $probes {set name}]]]
    set results [run_sessions $kit $corners [dict get $made decks] [dict get $made netlist] $folder $extra $parallel]
    set out {}
    dict for {corner result} $results {
        dict set result offset {}
        if {[dict get $result ok]} {
            if {[catch {offset_estimate $kit $sizes [dict get $result figures]} offset]} {
                dict set result ok 0
                dict set result reason "offset estimate: $offset"
                dict set result figures {}
            } else {
                dict set result offset $offset
            }
        }
        dict set out $corner $result
    }
    return $out
}

# Matching coefficients of the kit's transistors as its model files give them: model -> {vt V beta B},
# one device's sigma at 1 um2 of gate (beta relative, 0 where the kit models none)
proc ::gyre::figures::matching {kit} {
    variable coefficients
    set name [dict get $kit name]
    if {[info exists coefficients($name)]} {
        return $coefficients($name)
    }
    if {![dict exists $kit matching]} {
        error "kit '$name' names no matching coefficients"
    }
    set path [file join [dict get $kit root] [dict get $kit models] [dict get $kit matching file]]
    if {![file isfile $path]} {
        error "kit '$name' has no file $path for its matching coefficients"
    }
    set text [::gyre::slurp $path]
    set found {}
    foreach model [::gyre::kit::devices $kit mos] {
        if {![dict exists $kit matching $model]} {
            error "kit '$name' gives no matching coefficients for $model"
        }
        dict set found $model {vt 0.0 beta 0.0}
        dict for {kind parameter} [dict get $kit matching $model] {
            if {![regexp -line -nocase "^\\s*(?:\\+|\\.param)\\s+$parameter\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "[::gyre::relative $path] has no number for $parameter"
            }
            dict set found $model $kind [expr {double($value)}]
        }
    }
    set coefficients($name) $found
    return $found
}

# The search's offset estimate at one corner: abs(systematic) + 3 sigma, where sigma adds the pair's
# mismatch to the mirror's, which reaches the input scaled by gm3/gm1. Each side's sigma is its
# coefficient over the root of its gate area (w l count of the sizes); a mobility term is referred to
# the input by ID/gm1. Returns the estimate and its parts in mV.
proc ::gyre::figures::offset_estimate {kit sizes figures} {
    set coefficients [matching $kit]
    foreach name {vos_mv pair_gm pair_id mirror_gm mirror_id} {
        set $name [dict get $figures $name]
    }
    if {$pair_gm <= 0} {
        error "the pair's gm is $pair_gm S"
    }
    set variance {}
    set matched [matched]
    foreach {part gain current} [list pair 1.0 $pair_id mirror [expr {$mirror_gm / $pair_gm}] $mirror_id] {
        set sides [dict get $matched $part]
        set sum 0.0
        foreach side $sides {
            set entry [dict get $sizes devices $side]
            set area [expr {[dict get $entry w] * [dict get $entry l] * [dict get $entry count]}]
            set coefficient [dict get $coefficients [dict get $entry model]]
            set vt [expr {$gain * [dict get $coefficient vt]}]
            set beta [expr {$current / $pair_gm * [dict get $coefficient beta]}]
            set sum [expr {$sum + ($vt ** 2 + $beta ** 2) / $area}]
        }
        dict set variance $part $sum
    }
    set sigma [expr {sqrt([dict get $variance pair] + [dict get $variance mirror])}]
    return [dict create estimate_mv [expr {abs($vos_mv) + 3e3 * $sigma}] systematic_mv $vos_mv \
        sigma_mv [expr {1e3 * $sigma}] pair_mv [expr {1e3 * sqrt([dict get $variance pair])}] \
        mirror_mv [expr {1e3 * sqrt([dict get $variance mirror])}]]
}

# The offset figure of mismatch samples, seeds 1 to COUNT, on a candidate that score has made in FOLDER:
# {ok reason mean_mv sigma_mv worst_mv values}, worst being abs(mean) + 3 sigma. A sample that fails
# fails the whole figure.
proc ::gyre::figures::samples {kitname folder corner count {parallel 0}} {
    set kit [::gyre::kit::load $kitname]
    if {![string is integer -strict $count] || $count < 2} {
        error "give at least two samples, not '$count'"
    }
    set deck [file join $folder benches offset.spice]
    set netlist [file normalize [file join $folder miller_opamp.spice]]
    foreach path [list $deck $netlist] {
        if {![file isfile $path]} {
            error "no [::gyre::relative [file normalize $path]]: score the candidate first"
        }
    }
    set text [::gyre::slurp $deck]
    set jobs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend jobs [dict create name $seed folder [file join $folder samples $corner $seed] kit $kit figures vos_mv \
            deck [::gyre::runner::compose $kit $corner $text $seed [list $netlist]]]
    }
    set values {}
    set problems {}
    dict for {seed result} [::gyre::runner::run $jobs $parallel] {
        if {![dict get $result ok]} {
            lappend problems "seed $seed: [dict get $result reason]"
            continue
        }
        lappend values [dict get $result figures vos_mv]
    }
    if {[llength $problems]} {
        return [dict create ok 0 reason [join $problems {; }] mean_mv {} sigma_mv {} worst_mv {} values {}]
    }
    set spread [::gyre::spread $values]
    return [dict create ok 1 reason {} mean_mv [dict get $spread mean] sigma_mv [dict get $spread sigma] \
        worst_mv [dict get $spread worst] values $values]
}
