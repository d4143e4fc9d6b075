# The migration of the IHP source to SKY130 and its region proof, with simulation

file mkdir runs/tests/migrate

proc migrate_command {args} {
    set code [catch {exec tclsh bin/gyre migrate {*}$args 2>@1} output]
    return [list $code $output]
}

# The committed migrated sizes are what the tool writes from the committed source
case migrated_sizes_from_tool {
    set out runs/tests/migrate/sky130.migrated.sizes
    lassign [migrate_command ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes -out $out] code output
    if {$code} { error $output }
    if {[::gyre::slurp $out] ne [::gyre::slurp designs/miller_opamp/sky130.migrated.sizes]} {
        error "designs/miller_opamp/sky130.migrated.sizes differs from what gyre migrate writes: run make migrate"
    }
}

foreach {name arguments pattern} {
    garbled_sizes {ihp-sg13g2 sky130 tests/cases/sizes/garbled_number.sizes} {garbled_number.sizes:4: w of M1 must be a positive number}
    nokit         {nokit sky130 designs/miller_opamp/ihp.sizes}            {unknown kit 'nokit': the known kits are ihp-sg13g2, sky130}
    wrong_kit     {ihp-sg13g2 sky130 designs/miller_opamp/sky130.sizes}    {sky130.sizes is sized for kit 'sky130', not 'ihp-sg13g2'}
} {
    case migrate_refuses_$name [list apply {{name arguments pattern} {
        set out runs/tests/migrate/$name.sizes
        file delete -force $out
        lassign [migrate_command {*}$arguments -out $out] code output
        if {!$code} { error "accepted: $output" }
        if {![regexp -- $pattern $output]} { error "the message lacks '$pattern': $output" }
        if {[file exists $out] || [file exists $out.partial]} { error "wrote $out" }
    }} $name $arguments $pattern]
}

# MB by hand from the committed tables at its looked-up VGS-VTH: ln ID and gm/ID read off the two
# bracketing rows of each table, then W = ID_old Kp (gm/ID)old/(gm/ID)new / ID_unit,new x L
case migrate_device_against_hand {
    set result [::gyre::migrate::run ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes runs/tests/migrate/hand]
    set row [lindex [lsearch -inline -index 1 [lmap row [dict get $result rows] {list $row [dict get $row name]}] MB] 0]
    set v [dict get $row v]
    array unset hand_current
    array unset hand_gm_id
    foreach side {source target} path [list [::gyre::table::path ihp-sg13g2 sg13_hv_pmos 4] [::gyre::table::path sky130 pfet 4]] {
        set rows [dict get [::gyre::table::read $path] rows]
        set index [lsearch -sorted -real -index 5 -bisect $rows $v]
        lassign [lindex $rows $index] -> i0 -> -> g0 v0
        lassign [lindex $rows $index+1] -> i1 -> -> g1 v1
        set t [expr {($v - $v0) / ($v1 - $v0)}]
        set hand_current($side) [expr {exp(log($i0) + $t * (log($i1) - log($i0)))}]
        set hand_gm_id($side) [expr {$g0 + $t * ($g1 - $g0)}]
    }
    set id_target [expr {[dict get $row id_old] * $hand_current(target) / $hand_current(source) * $hand_gm_id(source) / $hand_gm_id(target)}]
    set w [expr {$id_target / $hand_current(target) * 4}]
    near "W of MB before rounding" [expr {[dict get $row w] / (1 + [dict get $row rounding])}] $w [expr {1e-4 * $w}]

    # Passives keep their values: cap_mim_m3_1 at about 2 fF/um2
    set cc [lindex [lsearch -inline -index 1 [lmap passive [dict get $result passives] {list $passive [dict get $passive name]}] Cc] 0]
    near "Cc kept" [expr {[dict get $cc value_new] / [dict get $cc value_old]}] 1.0 0.005
    near "mim density (fF/um2)" [expr {[dict get $cc value_new] / ([dict get $cc count] * [dict get $cc w] ** 2) * 1e15}] 2.0 0.05
}

proc regions_command {args} {
    set code [catch {exec tclsh bin/gyre regions {*}$args 2>@1} output]
    return [list $code $output]
}

# The region proof of the real migration reads its source from the migrated file: every device keeps
# its source region
case region_proof_migrated {
    lassign [regions_command sky130 designs/miller_opamp/sky130.migrated.sizes] code output
    set shown 0
    foreach line [split $output \n] {
        if {[string match "region proof*" $line]} { set shown 1 }
        if {$shown} { puts "  $line" }
    }
    if {$code} { error [lindex [split $output \n] end] }
    if {![string match "*region proof against designs/miller_opamp/ihp.sizes (ihp-sg13g2)*" $output]} {
        error "the proof did not name the recorded source: $output"
    }
    if {![string match "*region proof: every device holds its source region" $output]} { error [lindex [split $output \n] end] }
}

# The same pair with the source given on the command line
case region_proof_against_sizes {
    lassign [regions_command sky130 designs/miller_opamp/sky130.migrated.sizes -against designs/miller_opamp/ihp.sizes] code output
    if {$code || ![string match "*every device holds its source region" $output]} { error [lindex [split $output \n] end] }
}

# Probe P1: a source whose M6 sits at +0.1 mV by lookup (strong), migrated to weak inversion. Against the
# project's own source the pair read as holding; against its own source it must fail and name M6.
case region_proof_source_pair {
    make_design tests/cases/sizes/ihp_m6_boundary.sizes
    make_design tests/cases/sizes/ihp_m6_boundary.migrated.sizes
    lassign [regions_command sky130 tests/cases/sizes/ihp_m6_boundary.migrated.sizes] code output
    if {!$code} { error "the proof passed a migration in which M6 left strong inversion" }
    set pattern {region proof failed: M6 \(strong at \+0\.[0-9] mV in the source, weak at -[0-9]+\.[0-9] mV migrated\) left}
    if {![regexp -- $pattern $output]} { error [lindex [split $output \n] end] }
    if {![string match "*against tests/cases/sizes/ihp_m6_boundary.sizes (ihp-sg13g2)*" $output]} { error "the proof read another source" }
}

# A planted sizes case in which M6 leaves weak inversion must fail the proof
case region_proof_planted {
    set case tests/cases/sizes/migrated_m6_strong.sizes
    make_design $case
    lassign [regions_command sky130 $case] code output
    if {!$code} { error "the proof passed a migration in which M6 is strong" }
    if {![regexp {region proof failed: M6 \(weak at -[0-9.]+ mV in the source, strong at \+[0-9.]+ mV migrated\) left} $output]} {
        error [lindex [split $output \n] end]
    }
}

# A kit given for the source, a recorded source that is missing, and -against a file that is missing are
# refused before anything runs
foreach {name arguments pattern} {
    kit            {sky130 designs/miller_opamp/sky130.migrated.sizes -against ihp-sg13g2}
                   {-against takes the source's sizes file, not a kit: give -against SOURCE_SIZES}
    missing_source {sky130 tests/cases/sizes/missing_source.migrated.sizes}
                   {missing_source.migrated.sizes was migrated from tests/cases/sizes/absent.sizes, which is missing: give the source as -against SOURCE_SIZES}
    missing_file   {sky130 designs/miller_opamp/sky130.migrated.sizes -against tests/cases/sizes/absent.sizes}
                   {-against tests/cases/sizes/absent.sizes: no such sizes file}
    own_kit        {sky130 designs/miller_opamp/sky130.migrated.sizes -against designs/miller_opamp/sky130.migrated.sizes}
                   {designs/miller_opamp/sky130.migrated.sizes is sized for kit 'sky130', the design's own: the region proof compares a migrated design with its source in the other kit}
} {
    case region_proof_refuses_$name [list apply {{arguments pattern} {
        lassign [regions_command {*}$arguments] code output
        if {!$code} { error "accepted: $output" }
        if {[string first $pattern $output] < 0} { error "the message lacks '$pattern': $output" }
        if {[string match "*run folder*" $output]} { error "the op-point was run before the refusal" }
    }} $arguments $pattern]
}

# Without -against, a design that is not migrated gets its region report alone, and exit 0
case regions_report_exit_status {
    lassign [regions_command sky130] code output
    if {$code} { error "exit $code: [lindex [split $output \n] end]" }
    if {![string match "*short of 100 mV: *run folder runs/regions/sky130/tt_27" $output]} { error [lindex [split $output \n] end] }
    if {[string match "*region proof*" $output]} { error "a proof ran for a design that records no source" }
}

# A design with no source whose M6 sits in strong inversion where the topology aims it at weak: the
# report names it with its VGS-VTH and exits 1. The committed design, every device in its aimed region
# and some short of 100 mV, exits 0 (regions_report_exit_status).
case regions_off_aim_exit {
    set case tests/cases/sizes/m6_strong_bare.sizes
    make_design $case
    lassign [regions_command sky130 $case] code output
    if {!$code} { error "exit 0 with M6 off its aimed region: [lindex [split $output \n] end]" }
    if {![regexp {off the aimed region: xm6 \(strong at \+[0-9]+\.[0-9] mV by lookup, aimed weak\)} $output]} { error $output }
    if {[string match "*region proof*" $output]} { error "a proof ran for a design that records no source" }
}

# A sizes file of the user's own, outside designs/ and never built, migrates in one command: its
# schematic and netlist are built first, the result goes beside it named for the target kit, and the
# project's root gains no folder (the run goes under runs/migrate/)
case migrate_bare_file {
    set folder runs/tests/migrate/bare
    file delete -force $folder build/schematic/held build/netlist/held
    file mkdir $folder build
    file copy tests/cases/sizes/ihp_m6_minus51.sizes $folder/held.sizes
    set before [lsort [glob -tails -directory . *]]
    lassign [migrate_command ihp-sg13g2 sky130 $folder/held.sizes] code output
    if {$code} { error $output }
    if {![string match "*built build/netlist/held/miller_opamp.spice from $folder/held.sizes*" $output]} { error "no netlist built: $output" }
    set sizes [::gyre::sizes::read $folder/held.sky130.sizes]
    if {[dict get $sizes kit] ne "sky130" || [dict get $sizes source] ne [file normalize $folder/held.sizes]} {
        error "wrote kit [dict get $sizes kit], source [dict get $sizes source]"
    }
    set after [lsort [glob -tails -directory . *]]
    if {$after ne $before} { error "the root held $before and holds $after" }
}

# The migrated file names its source, as the project's root sees it
case migrate_records_source {
    set sizes [::gyre::sizes::read designs/miller_opamp/sky130.migrated.sizes]
    if {[dict get $sizes source] ne [file normalize designs/miller_opamp/ihp.sizes]} { error "source [dict get $sizes source]" }
    if {[::gyre::sizes::resolve /elsewhere/amp.sizes] ne "/elsewhere/amp.sizes"} { error "an absolute source is not kept whole" }
    if {[::gyre::sizes::resolve tests/x.sizes] ne [file join $::gyre::home tests x.sizes]} { error "a relative source is not read from the project's root" }
}

# Probe P4: 1 GOhm of res_xhigh_po needs l far past the kit's 100 um, and must be refused, not drawn
case migrate_passive_out_of_range {
    set kit [::gyre::kit::load sky130]
    refused {^1e\+09 Ohm needs l = [0-9.]+ um of sky130_fd_pr__res_xhigh_po, outside the kit's 0.5 to 100 um$} {
        ::gyre::migrate::passive $kit xhigh 1e9 0.35 runs/tests/migrate/passive
    }
    set drawn [::gyre::migrate::passive $kit xhigh 1e5 0.35 runs/tests/migrate/passive]
    near "100 kOhm drawn" [dict get $drawn value] 1e5 [expr {0.002 * 1e5}]
}

# Probe P5: a length with no unit table stops the migration before any run, naming the tabulated
# lengths and the command that adds one
case migrate_refuses_missing_table {
    set out runs/tests/migrate/three.sizes
    file delete -force $out runs/migrate
    lassign [migrate_command ihp-sg13g2 sky130 tests/cases/sizes/ihp_length_3.sizes -out $out] code output
    if {!$code} { error "accepted: $output" }
    set wanted "M6: sg13_hv_nmos of kit 'ihp-sg13g2' has no unit table at L = 3 um (it has L = 0.5, 1, 2, 4, 10 um); add one with bin/gyre characterise ihp-sg13g2 sg13_hv_nmos -l 3"
    if {[string first $wanted $output] < 0} { error "the message lacks '$wanted': $output" }
    if {[file exists $out] || [file exists runs/migrate]} { error "something was written or run" }
}

# The reverse direction carries the SKY130 block to IHP and records its source; its proof and sign-off
# stay open in signoff/pending
case migrate_reverse_runs {
    set out runs/tests/migrate/reverse.sizes
    lassign [migrate_command sky130 ihp-sg13g2 designs/miller_opamp/sky130.sizes -out $out] code output
    if {$code} { error $output }
    set sizes [::gyre::sizes::read $out]
    if {[dict get $sizes kit] ne "ihp-sg13g2" || [dict get $sizes source] ne [file normalize designs/miller_opamp/sky130.sizes]} {
        error "wrote kit [dict get $sizes kit], source [dict get $sizes source]"
    }
}

# Probe P3: a source M6 at +0.1 mV by lookup sits in strong inversion where the topology aims it at weak,
# and the migration refuses it by name, with its VGS-VTH and the aimed region, and writes nothing
case migrate_refuses_off_aim {
    make_design tests/cases/sizes/ihp_m6_boundary.sizes
    set out runs/tests/migrate/off_aim.sizes
    file delete -force $out
    lassign [migrate_command ihp-sg13g2 sky130 tests/cases/sizes/ihp_m6_boundary.sizes -out $out] code output
    if {!$code} { error "accepted: $output" }
    set wanted "M6 sits at VGS-VTH = +0.1 mV by lookup, in strong inversion, where the topology aims it at weak inversion; nothing written"
    if {[string first $wanted $output] < 0} { error "the message lacks '$wanted': $output" }
    if {[file exists $out] || [file exists $out.partial]} { error "wrote $out" }
}

# Within 50 mV of the boundary the report prints the other branch's width under the device: M6 at
# -49 mV by lookup gets the line, at -51 mV it does not. Each case is held to its VGS-VTH first, so
# that a drift of the op-point can't make the pair test nothing.
foreach {name v line} {minus49 -49.0 1 minus51 -51.0 0} {
    case migrate_boundary_line_$name [list apply {{name v line} {
        set sizes tests/cases/sizes/ihp_m6_$name.sizes
        make_design $sizes
        lassign [migrate_command ihp-sg13g2 sky130 $sizes -out runs/tests/migrate/$name.sizes] code output
        if {$code} { error $output }
        set lines [split $output \n]
        set at [lsearch -regexp $lines {^M6 }]
        if {$at < 0} { error "no row of M6: $output" }
        set words [regexp -all -inline {\S+} [lindex $lines $at]]
        if {[lindex $words 1] ne "weak" || [lindex $words 2] != $v} { error "M6 sits at [lindex $words 2] mV ([lindex $words 1]), not $v" }
        set next [lindex $lines $at+1]
        set printed [regexp {^\s+within 50 mV of 0: W ([0-9.]+) um by the weak branch, ([0-9.]+) um \(W/L [0-9.]+, ([0-9.]+) times\) by the strong branch$} \
            $next -> chosen other times]
        if {$printed != $line} { error "the other-branch line is [expr {$printed ? "printed" : "missing"}] at $v mV: $next" }
        set others [llength [lsearch -all -regexp $lines {within 50 mV}]]
        if {$others != $line} { error "$others other-branch lines, not $line" }
        if {$printed} {
            near "times" $times [expr {$other / $chosen}] 0.01
        }
    }} $name $v $line]
}
