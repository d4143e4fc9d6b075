# The ngspice runner

set kit [::gyre::kit::load sky130]

proc deck_job {name {figures {}} {corner tt_27}} {
    global kit
    set text [::gyre::slurp tests/cases/decks/$name.sp]
    return [dict create name $name folder runs/tests/runner/$name kit $kit \
        deck [::gyre::runner::compose $kit $corner $text] figures $figures]
}

case runner_good_run {
    set result [dict get [::gyre::runner::run [list [deck_job divider half]] 1] divider]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near half [dict get $result figures half] 0.5 1e-9
}

foreach {name figures pattern} {
    error          {}     {unknown subckt}
    failed_measure cross  {measure cross failed}
    unparsed       half   {figure half can't be read}
    crash          half   {exited with code 3}
} {
    case runner_fails_$name [list apply {{name figures pattern} {
        set result [dict get [::gyre::runner::run [list [deck_job $name $figures]] 1] $name]
        if {[dict get $result ok]} { error "the job passed" }
        if {![regexp -- $pattern [dict get $result reason]]} { error "reason '[dict get $result reason]' lacks '$pattern'" }
    }} $name $figures $pattern]
}

# A run that prints nothing and exits 2 (a stand-in ngspice first on PATH) fails with the exit code as
# its reason, not with the figure that it never printed
case runner_silent_exit {
    set saved $::env(PATH)
    set ::env(PATH) [file normalize tests/cases/ngspice_silent]:$saved
    try {
        set result [dict get [::gyre::runner::run [list [deck_job divider half]] 1] divider]
    } finally {
        set ::env(PATH) $saved
    }
    if {[dict get $result ok]} { error "a silent run that exited 2 passed" }
    if {[dict get $result reason] ne "ngspice exited with code 2"} { error "reason '[dict get $result reason]'" }
}

# Every -j takes a whole number of at least 1, with the option's name, before anything runs. The
# runner itself refuses a job limit that is not a whole number, since Tcl would compare it as a string.
case jobs_refused {
    foreach value {abc 0 -1 2.5} {
        foreach arguments [list \
            [list figures sky130 -j $value] \
            [list tables -check 1 -j $value] \
            [list proof -j $value] \
            [list datasheet cace/miller_sky130.yaml -j $value] \
            [list search sky130 designs/miller_opamp/sky130.migrated.sizes -start migrated -seed 1 -population 1 -generations 1 -j $value]] {
            set code [catch {exec tclsh bin/gyre {*}$arguments 2>@1} output]
            if {!$code || [string first "-j takes a whole number of at least 1, not '$value'" $output] < 0} {
                error "gyre $arguments: $output"
            }
        }
    }
    refused {^the job limit must be a whole number, not 'abc'$} { ::gyre::runner::run [list [deck_job divider half]] abc }
    if {[::gyre::jobs 08] != 8 || [::gyre::jobs {}] != [::gyre::runner::cores]} { error "-j 08 or no -j read wrongly" }
}

case runner_missing_figure {
    set result [dict get [::gyre::runner::run [list [deck_job divider {half whole}]] 1] divider]
    if {[dict get $result ok]} { error "a figure that was never printed passed" }
    if {![string match "*figure whole was not printed*" [dict get $result reason]]} { error [dict get $result reason] }
}

# Every folder has the kit's own init file, and one thread
case runner_folder_init {
    set result [dict get [::gyre::runner::run [list [deck_job divider half]] 1] divider]
    set init [::gyre::slurp [file join [dict get $result folder] .spiceinit]]
    foreach line {{set ngbehavior=hsa} {set num_threads=1}} {
        if {[string first $line $init] < 0} { error ".spiceinit lacks '$line'" }
    }
}

# A 4-finger device binned by W/nf draws what four 1-finger devices draw, with an empty HOME
case runner_fingers_empty_home {
    set saved $::env(HOME)
    set ::env(HOME) [file normalize runs/tests/runner/home]
    file delete -force $::env(HOME)
    file mkdir $::env(HOME)
    try {
        set result [dict get [::gyre::runner::run [list [deck_job fingers {four single}]] 1] fingers]
    } finally {
        set ::env(HOME) $saved
    }
    if {![dict get $result ok]} { error [dict get $result reason] }
    set four [dict get $result figures four]
    set single [dict get $result figures single]
    if {abs($four - $single) > 0.01 * abs($single) || $single == 0} {
        error "nf=4 draws $four A, four nf=1 devices draw $single A"
    }
}

# More jobs than slots: every job still ends, in its own folder
case runner_parallel {
    set jobs {}
    foreach index {1 2 3 4 5} {
        set job [deck_job divider half]
        dict set job name divider$index
        dict set job folder runs/tests/runner/parallel$index
        lappend jobs $job
    }
    set results [::gyre::runner::run $jobs 2]
    dict for {name result} $results {
        if {![dict get $result ok]} { error "$name: [dict get $result reason]" }
    }
    if {[dict size $results] != 5} { error "[dict size $results] results" }
}

case runner_mismatch_header {
    set lines [::gyre::runner::header $kit tt_27 7]
    if {".param MC_MM_SWITCH=1" ni $lines || ".option seed=7" ni $lines} { error "mismatch or seed missing: $lines" }
    set lines [::gyre::runner::header $kit ff_125]
    foreach wanted {parameters_fet_ff parameters_res_low parameters_cap_low} {
        if {![string match *$wanted* $lines]} { error "ff_125 lacks $wanted" }
    }
    if {".temp 125" ni $lines} { error "ff_125 is not at 125 C" }
}

# The same deck under an init file without ngbehavior=hsa: the check above must be able to fail
case runner_fingers_without_hsa {
    set job [deck_job fingers {four single}]
    dict set job folder runs/tests/runner/fingers_without_hsa
    dict set job kit init [file normalize tests/cases/decks/spinit_without_hsa]
    set result [dict get [::gyre::runner::run [list $job] 1] fingers]
    if {![dict get $result ok]} { error [dict get $result reason] }
    set four [dict get $result figures four]
    set single [dict get $result figures single]
    if {abs($four - $single) <= 0.05 * abs($single)} {
        error "without hsa nf=4 draws $four A and four nf=1 devices $single A, too close to tell apart"
    }
}

# A singular matrix that gmin stepping resolves is a good run; one left standing is not
case runner_singular_matrix {
    set resolved "Warning: singular matrix:  check node xdut.nz\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nvos_mv = 1.99e-02\n"
    set result [::gyre::runner::judge $resolved vos_mv]
    if {![dict get $result ok]} { error "a resolved singular matrix failed: [dict get $result reason]" }
    set standing "Warning: singular matrix:  check node xdut.nz\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nvos_mv = 1.99e-02\n"
    set result [::gyre::runner::judge $standing vos_mv]
    if {[dict get $result ok]} { error "a singular matrix with failed stepping passed" }
}

# The test runner keeps its counts and listed misses in its own namespace, away from the global scope
# where every case runs: proof_judge_listed sets a global 'listed', which once made a listed miss of a
# later file count as a failure
case test_runner_state_apart {
    foreach name {passed failed misses listed} {
        if {![info exists ::runner::$name]} { error "the runner keeps no ::runner::$name" }
    }
    if {"transform_boundary_continuity" ni $::runner::listed} { error "the runner's list of misses lacks a row of signoff/pending" }
}
