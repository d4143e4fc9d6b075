# Our runner and corners against signoff's own runs of the same benches

set kit [::gyre::kit::load sky130]

# tt_27 figures of every bench that signoff runs, ours against signoff's, on the same schematic netlist
case runner_matches_signoff_tt_27 {
    set signed {op ac offset psrr noise}
    set theirs [signoff_sim $signed tt_27 -D design=sky130]
    set jobs {}
    foreach bench $signed {
        set wanted [dict get $::gyre::benches $bench]
        lappend jobs [dict create name $bench folder runs/tests/signoff/$bench kit $kit figures $wanted \
            deck [::gyre::runner::compose $kit tt_27 [::gyre::slurp build/benches/sky130/$bench.spice] {} \
                [list build/netlist/sky130/miller_opamp.spice]]]
    }
    set ours [::gyre::runner::run $jobs]
    set compared 0
    foreach bench $signed {
        set wanted [dict get $::gyre::benches $bench]
        set result [dict get $ours $bench]
        if {![dict get $result ok]} { error "$bench: [dict get $result reason]" }
        foreach name $wanted {
            set mine [dict get $result figures $name]
            set other [dict get $theirs $bench $name]
            if {abs($mine - $other) > 0.002 * abs($other) + 1e-3} {
                error "$bench.$name: ours $mine, signoff's $other"
            }
            incr compared
        }
    }
    if {$compared != 10} { error "compared $compared figures, not 10" }
}

# ff_125 composed by us and by signoff: Cc, Rz and a pfet current agree
case corner_ff_125_matches_signoff {
    signoff_sim op ff_125 -D design=sky130
    set decks [glob -nocomplain build/signoff/miller_sky130-sky130.sim.op/spec/op/ff_125/run.sp]
    if {[llength $decks] != 1} { error "no deck of signoff's at ff_125" }
    set theirs {}
    foreach line [lrange [split [::gyre::slurp [lindex $decks 0]] \n] 1 end] {
        if {[string trim $line] eq ".include cells.spice"} { break }
        lappend theirs $line
    }
    set body [lrange [split [::gyre::slurp tests/cases/decks/passives.sp] \n] 1 end]
    set jobs [list \
        [dict create name ours folder runs/tests/signoff/ours kit $kit figures {rz_kohm id_ua cc_pf} \
            deck [::gyre::runner::compose $kit ff_125 [join [list "* ours" {*}$body] \n]]] \
        [dict create name theirs folder runs/tests/signoff/theirs kit $kit figures {rz_kohm id_ua cc_pf} \
            deck [join [list "* signoff's header" {*}$theirs {*}$body] \n]]]
    set results [::gyre::runner::run $jobs 2]
    foreach name {ours theirs} {
        if {![dict get $results $name ok]} { error "$name: [dict get $results $name reason]" }
    }
    foreach figure {rz_kohm id_ua cc_pf} {
        set mine [dict get $results ours figures $figure]
        set other [dict get $results theirs figures $figure]
        if {abs($mine - $other) > 0.001 * abs($other)} { error "$figure: ours $mine, signoff's $other" }
    }

    # low C at ff, so Cc sits under its 1.5 pF nominal
    set cc [dict get $results ours figures cc_pf]
    if {$cc >= 1.45 || $cc < 1.2} { error "Cc at ff_125 is $cc pF, not the low-C corner" }
}

# Cc and Rz at tt_27 against the kit's densities: 2 fF/um2 x 27.4^2 = 1.50 pF, and 2 kOhm/sq over about
# 9.94/0.27 squares plus two 188 Ohm heads is 73 to 76 kOhm
case passives_tt_27_hand {
    set body [::gyre::slurp tests/cases/decks/passives.sp]
    set job [dict create name passives folder runs/tests/signoff/passives_tt_27 kit $kit figures {rz_kohm id_ua cc_pf} \
        deck [::gyre::runner::compose $kit tt_27 $body]]
    set result [dict get [::gyre::runner::run [list $job] 1] passives]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near cc_pf [dict get $result figures cc_pf] 1.50 0.03
    near rz_kohm [dict get $result figures rz_kohm] 74 3
}

# The block and the hand-sized design, both signed off by make test on one configuration, leave two
# reports in folders of their own, each passed and each with its own design's reference current in its
# op deck (0.465336 uA for the searched design, 0.5 uA for the hand one)
case signoff_two_designs_two_reports {
    foreach design {sky130.searched sky130} {
        set folder build/signoff/miller_sky130-$design
        set path $folder/report.json
        if {![file isfile $path]} { error "no $path: run make test, which signs off both designs" }
        set report [::gyre::slurp $path]
        if {![regexp "\"name\": \"miller_sky130-[string map {. \\.} $design]\"" $report]} { error "$path names another design" }
        if {![regexp {"verdict": "PASS"} $report]} { error "$path holds no PASS" }
        set deck [::gyre::slurp $folder/spec/op/tt_27/run.sp]
        if {![regexp -line {^Ibias ibias \S+ (\S+)$} $deck -> current]} { error "no Ibias line in the op deck of $design" }
        set wanted [dict get [::gyre::sizes::read designs/miller_opamp/$design.sizes] ibias]
        if {abs([::gyre::number $current] - $wanted) > 1e-12} { error "$design's op deck feeds $current, its sizes $wanted A" }
        dict set seen $design $current
    }
    if {[dict get $seen sky130.searched] eq [dict get $seen sky130]} { error "both reports feed one current" }
}

# The supply current's spread over signoff's 40 mismatch samples against a hand figure: the mirrors of
# the bias family copy MB's reference into MT and M7 by count, so with N = nMT + nM7 units and a unit
# sigma of Avt/sqrt(W L), sigma(Iq) = Ibias gm/ID sigma_unit sqrt(N^2 + N). On the block that is
# 0.4653 uA x 9.98 /V x 12 mV um / sqrt(2.9 x 4 um2) x sqrt(56) = 0.122 uA; the samples' sigma at ss_125
# and ff_125 must lie within a factor of 1.4 of it, which a factor of 2 in either figure would break
case mismatch_iq_spread_hand {
    set design sky130.searched
    set path build/signoff/miller_sky130-$design/spec/values.csv
    if {![file isfile $path]} { error "no $path: run make test, which signs off the block" }
    set sizes [::gyre::sizes::read designs/miller_opamp/$design.sizes]
    set unit [dict get $sizes devices MB]
    set area [expr {[dict get $unit w] / [dict get $unit nf] * [dict get $unit l]}]
    set avt [dict get [::gyre::figures::matching $kit] [dict get $unit model] vt]
    set count [expr {[dict get $sizes devices MT count] + [dict get $sizes devices M7 count]}]
    set rows [dict get [::gyre::regions sky130 tt_27 0 [dict create sizes designs/miller_opamp/$design.sizes]] rows]
    set gm_id [dict get [lindex $rows [lsearch -index 3 $rows MB]] gm_id]
    set hand [expr {[dict get $sizes ibias] * $gm_id * $avt / sqrt($area) * sqrt($count ** 2 + $count) * 1e6}]
    near "hand sigma of Iq (uA)" $hand 0.122 0.002
    foreach corner {ss_125 ff_125} {
        set ends [lmap line [split [::gyre::slurp $path] \n] {
            expr {[regexp "^quiescent_current_mismatch,\"$corner, 3sigma of 40 samples\",(\[-0-9.eE+\]+)," $line -> value] ? $value : [continue]}
        }]
        if {[llength $ends] != 2} { error "$path: [llength $ends] ends of Iq at $corner" }
        set sigma [expr {abs([lindex $ends 1] - [lindex $ends 0]) / 6.0}]
        puts [format "  Iq at %s: sigma %.4f uA over 40 samples, %.4f uA by hand" $corner $sigma $hand]
        if {$sigma / $hand > 1.4 || $hand / $sigma > 1.4} { error "Iq sigma at $corner is $sigma uA, the hand figure $hand uA" }
    }
}

# A sign-off's values.csv as our readers take it: every line, a value that is no finite number, a line of
# four fields, another header and a missing file each refused with the file and line
case signoff_values_read {
    set folder runs/tests/signoff_values
    file mkdir $folder
    set header "row,where,value,unit,netlist"
    ::gyre::runner::write $folder/good.csv "$header\ndc_gain,tt_27,92.4,dB,layout\ninput_offset,\"ss_125, 3sigma of 40 samples\",-5.35,mV,layout\n"
    set lines [::gyre::signoff_values $folder/good.csv]
    if {$lines ne {{dc_gain tt_27 92.4 dB layout 2} {input_offset {ss_125, 3sigma of 40 samples} -5.35 mV layout 3}}} { error "read $lines" }
    foreach {name text pattern} {
        nan       "dc_gain,tt_27,92.4,dB,layout\ndc_gain,ss_125,NaN,dB,layout" {nan.csv:3: dc_gain at ss_125 is 'NaN', not a number}
        hex       "dc_gain,tt_27,0x5c,dB,layout" {hex.csv:2: dc_gain at tt_27 is '0x5c', not a number}
        short     "dc_gain,tt_27,92.4,dB" {short.csv:2: can't read the line 'dc_gain,tt_27,92.4,dB'}
    } {
        ::gyre::runner::write $folder/$name.csv "$header\n$text\n"
        refused $pattern { ::gyre::signoff_values $folder/$name.csv }
    }
    ::gyre::runner::write $folder/header.csv "row,value\ndc_gain,92.4\n"
    refused {the header is 'row,value'} { ::gyre::signoff_values $folder/header.csv }
    refused {absent.csv: no such values file} { ::gyre::signoff_values $folder/absent.csv }
}
