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
    near "mim density (fF/um2)" [expr {[dict get $cc value_new] / [dict get $cc w] ** 2 * 1e15}] 2.0 0.05
}

# The region proof of the real migration: every device keeps its source region
case region_proof_migrated {
    set code [catch {exec tclsh bin/gyre regions sky130 designs/miller_opamp/sky130.migrated.sizes -against ihp-sg13g2 2>@1} output]
    set shown 0
    foreach line [split $output \n] {
        if {[string match "region proof*" $line]} { set shown 1 }
        if {$shown} { puts "  $line" }
    }
    if {$code} { error [lindex [split $output \n] end] }
}

# A planted sizes case in which M6 leaves weak inversion must fail the proof
case region_proof_planted {
    set case tests/cases/sizes/migrated_m6_strong.sizes
    set schematic runs/tests/migrate/planted/miller_opamp.sch
    set netlist [::gyre::design_netlist sky130 $case]
    exec tclsh bin/gyre schematic sky130 $case -out $schematic
    exec scripts/xschem-netlist --subckt sky130 $schematic $netlist
    set code [catch {exec tclsh bin/gyre regions sky130 $case -against ihp-sg13g2 2>@1} output]
    if {!$code} { error "the proof passed a migration in which M6 is strong" }
    if {![string match "*region proof failed: M6 left the source's region*" $output]} { error [lindex [split $output \n] end] }
}
