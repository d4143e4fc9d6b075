# Unit-transistor tables, their lookups and the width proof

set cases tests/cases/tables

# A table in memory from VGS-VTH and ID lists; gm/ID is not used by these cases
proc synthetic {threshold overdrives currents} {
    set rows {}
    foreach v $overdrives i $currents {
        lappend rows [list [expr {$threshold + $v}] $i 0.0 0.0 0.0 $v]
    }
    return [dict create meta [dict create vth $threshold vth_model $threshold] rows $rows]
}

# ID = 200 nA exp((VGS - 0.6123)/(1.4 VT)) crosses 100 nA a square at 0.6123 V for W/L = 2, between grid points
case table_threshold_synthetic {
    set vt [::gyre::table::thermal 27]
    set vgs {}
    set id {}
    for {set k 0} {$k <= 200} {incr k} {
        set v [expr {$k * 0.005}]
        lappend vgs $v
        lappend id [expr {200e-9 * exp(($v - 0.6123) / (1.4 * $vt))}]
    }
    near vth [::gyre::table::threshold $vgs $id 4 2] 0.6123 1e-6
}

# ln ID = ln(80 nA) + v/(1.45 VT) inside the window, and three times that outside it, so a fit that
# strays from -250 to -50 mV shows
case table_fit_synthetic {
    set vt [::gyre::table::thermal 27]
    set overdrives {}
    set currents {}
    for {set k -80} {$k <= 80} {incr k} {
        set v [expr {$k * 0.005}]
        set i [expr {80e-9 * exp($v / (1.45 * $vt))}]
        if {$v < -0.2501 || $v > -0.0499} {
            set i [expr {3 * $i}]
        }
        lappend overdrives $v
        lappend currents $i
    }
    set fit [::gyre::table::fit [synthetic 0.6 $overdrives $currents]]
    near n [dict get $fit n] 1.45 1e-6
    near i0 [dict get $fit i0] 80e-9 1e-13
    if {[dict get $fit points] != 41} { error "[dict get $fit points] points in the window, not 41" }
}

# kT/q at 27 C
case table_thermal_voltage {
    near vt [::gyre::table::thermal 27] 0.025865 0.000002
}

# gm/ID of the tables (the models' own gm) against a central difference of ln ID, 5 mV either side
case table_gm_id_finite_difference {
    foreach path [list [::gyre::table::path sky130 nfet 2] [::gyre::table::path ihp-sg13g2 sg13_hv_pmos 2]] {
        set table [::gyre::table::read $path]
        set rows [dict get $table rows]
        set index [lsearch -exact -real -index 0 $rows 0.9]
        lassign [lindex $rows $index-1] v0 i0
        lassign [lindex $rows $index] v1 i1 gm gds ratio
        lassign [lindex $rows $index+1] v2 i2
        set hand [expr {log($i2 / $i0) / ($v2 - $v0)}]
        if {abs($ratio - $hand) > 0.01 * $hand} { error "$path: gm/ID $ratio at 0.9 V, a finite difference gives $hand" }
    }
}

# Table currents against separate operating points of the same device, every 25 mV from weak to strong
# inversion, each solved from scratch by ngspice's default tolerances
case table_current_against_op {
    set jobs {}
    set points {}
    for {set k 0} {$k <= 48} {incr k} {
        lappend points [format %.3f [expr {0.3 + 0.025 * $k}]]
    }
    foreach {kitname model} {sky130 pfet ihp-sg13g2 sg13_hv_nmos} {
        set kit [::gyre::kit::load $kitname]
        set sign [expr {[dict get [::gyre::kit::device $kit $model] type] eq "pmos" ? -1 : 1}]
        set body [list "* $model, 2/2 um, at |VGS| of 0.3 to 1.5 V" "vd d 0 [expr {$sign * 1.65}]" "vg g 0 0" \
            [::gyre::kit::transistor $kit $model x1 {d g 0 0} 2 2 1] .control]
        set names {}
        foreach vgs $points {
            set name id_[string map {. _} $vgs]
            lappend body "alter vg [expr {$sign * $vgs}]" op "let $name = abs(i(vd))" "print $name"
            lappend names $name
        }
        lappend body .endc .end
        lappend jobs [dict create name $kitname folder runs/tests/characterise/op_$kitname kit $kit figures $names \
            deck [::gyre::runner::compose $kit tt_27 [join $body \n]]]
    }
    set results [::gyre::runner::run $jobs 2]
    foreach {kitname model} {sky130 pfet ihp-sg13g2 sg13_hv_nmos} {
        set result [dict get $results $kitname]
        if {![dict get $result ok]} { error "$kitname: [dict get $result reason]" }
        set rows [dict get [::gyre::table::read [::gyre::table::path $kitname $model 2]] rows]
        foreach vgs $points {
            set table_id [lindex $rows [lsearch -exact -real -index 0 $rows $vgs] 1]
            set op_id [dict get $result figures id_[string map {. _} $vgs]]
            if {abs($table_id - $op_id) > 1e-3 * $op_id} { error "$kitname $model at $vgs V: table $table_id A, operating point $op_id A" }
        }
    }
}

# Second review, case S2: the ratio is the target's unit current over the source's
case kp_ratio_direction {
    set source [::gyre::table::read $cases/source_1u5.csv]
    set target [::gyre::table::read $cases/target_1u0.csv]
    near kp [::gyre::table::kp_ratio $target $source 0.2] [expr {1.0 / 1.5}] 1e-9
}

case table_lookup_inverse {
    set table [::gyre::table::read $cases/source_1u5.csv]
    near overdrive [::gyre::table::overdrive $table 1.5e-6] 0.2 1e-12
    near current [::gyre::table::current $table [::gyre::table::overdrive $table 2.2e-6]] 2.2e-6 1e-15
    near gm_id [::gyre::table::gm_id $table 0.15] 7.5 1e-9
}

# The staleness bar of the committed tables: 0.11 % of one current is stale, 0.09 % is not
case tables_staleness_bar {
    set table [::gyre::table::read [::gyre::table::path sky130 nfet 2]]
    set rows [dict get $table rows]
    foreach {scale stale} {1.0011 1 1.0009 0 0.9989 1} {
        set changed [lreplace $rows 300 300 [lreplace [lindex $rows 300] 1 1 [expr {[lindex $rows 300 1] * $scale}]]]
        set found [::gyre::table::differences $table [dict replace $table rows $changed]]
        if {[llength $found] != $stale} { error "a current scaled by $scale gives: $found" }
    }
    set moved [dict replace $table meta [dict replace [dict get $table meta] vth [expr {[dict get $table meta vth] + 0.001}]]]
    if {![llength [::gyre::table::differences $table $moved]]} { error "a threshold 1 mV off passes" }
}

# The 10 % bar, just inside and just outside on both sides
case proof_bar {
    foreach {error expected} {0.099 1 0.101 0 -0.099 1 -0.101 0 0.10 1} {
        if {[::gyre::proof::within $error] != $expected} { error "an error of $error gives [::gyre::proof::within $error]" }
    }
    set point [::gyre::proof::point same sky130 nfet 2 WL4 8 1 0.2 1.101e-6 1e-6]
    if {[dict get $point ok]} { error "10.1 % passed" }
    set point [::gyre::proof::point same sky130 nfet 2 WL4 8 1 0.2 0.901e-6 1e-6]
    if {![dict get $point ok]} { error "9.9 % failed" }
}

# The cross-kit point needs a ratio 15 % from 1 to tell it from its inverse
case proof_ratio_spread {
    set point [::gyre::proof::point cross sky130 pfet 2 WL4 8 1 0.2 1e-6 1e-6 1.14]
    if {[dict get $point ok]} { error "a Kp ratio of 1.14 was taken as telling" }
    set point [::gyre::proof::point cross sky130 pfet 2 WL4 8 1 0.2 1e-6 1e-6 0.84]
    if {![dict get $point ok]} { error "a Kp ratio of 0.84 was refused: [dict get $point reason]" }
}

case proof_worst_both_orders {
    set small [dict create name small error 0.05]
    set large [dict create name large error -0.12]
    foreach order [list [list $small $large] [list $large $small]] {
        set worst [::gyre::proof::worst $order]
        if {[dict get $worst name] ne "large"} { error "picked [dict get $worst name]" }
    }
    refused {no points} { ::gyre::proof::worst {} }
}

# Listed misses keep the proof true both ways
case proof_judge_listed {
    set points [list [dict create name good kind same ok 1] [dict create name bad kind cross ok 0]]
    foreach {listed wanted} {
        bad       {}
        {}        {cross bad}
        {good bad} {stale good}
        {bad gone} {stale gone}
    } {
        set failures [lindex [::gyre::proof::judge $points $listed] 1]
        if {$failures ne $wanted} { error "listed '$listed' gives '$failures', not '$wanted'" }
    }
}

# Proof devices stay inside the kit's fingers: W/L = 0.5 at L = 0.5 um is too narrow on both kits,
# and W/L = 20 at L = 10 um takes 20 fingers of 10 um on IHP
case proof_devices_legal {
    foreach {kitname model} {sky130 nfet ihp-sg13g2 sg13_hv_pmos} {
        lassign [::gyre::proof::devices [::gyre::kit::load $kitname] $model 0.5] chosen skipped
        if {[lsearch -exact -index 1 $chosen WL0.5] >= 0 || ![string match "WL0.5 *" [lindex $skipped 0]]} {
            error "$kitname: W/L = 0.5 at L = 0.5 um was not skipped"
        }
    }
    lassign [::gyre::proof::devices [::gyre::kit::load ihp-sg13g2] sg13_hv_nmos 10] chosen skipped
    set wide [lsearch -inline -exact -index 1 $chosen WL20]
    if {[dict get $wide w] != 200 || [dict get $wide nf] != 20} { error "W/L = 20 at 10 um: $wide" }
}

# Refusals: each fails with its own message
foreach {name pattern script} {
    missing_table      {no such table}                       { ::gyre::table::read $cases/absent.csv }
    garbled_number     {garbled_number.csv:7: id '1.5e-0.6' is not a number} { ::gyre::table::read $cases/garbled_number.csv }
    missing_column     {missing_column.csv:3: the header has no column 'gm_id'} { ::gyre::table::read $cases/missing_column.csv }
    lookup_above       {VGS-VTH = \+0.4000 V lies outside}   { ::gyre::table::current [::gyre::table::read $cases/source_1u5.csv] 0.4 }
    lookup_below       {VGS-VTH = -0.2000 V lies outside}    { ::gyre::table::current [::gyre::table::read $cases/source_1u5.csv] -0.2 }
    inverse_above      {ID L/W = 1e-05 A lies outside}       { ::gyre::table::overdrive [::gyre::table::read $cases/source_1u5.csv] 1e-5 }
    inverse_below      {ID L/W = 1e-09 A lies outside}       { ::gyre::table::overdrive [::gyre::table::read $cases/source_1u5.csv] 1e-9 }
    inverse_garbled    {must be a positive current}          { ::gyre::table::overdrive [::gyre::table::read $cases/source_1u5.csv] 1.5u }
    never_strong       {threshold undecided: the sweep never reaches} { ::gyre::table::threshold {0 0.5 1.0} {1e-12 1e-10 5e-8} 1 1 }
    already_strong     {threshold undecided: the sweep's lowest current} { ::gyre::table::threshold {0 0.5 1.0} {2e-7 1e-6 1e-5} 1 1 }
    fit_no_window      {too few to fit n}                    { ::gyre::table::fit [::gyre::table::read $cases/source_1u5.csv] }
} {
    case table_refuses_$name [list refused $pattern $script]
}

# The command line: a wrong kit, a wrong device, a passive, an L outside the kit
foreach {name arguments pattern} {
    nokit          {nokit nfet -l 2}            {unknown kit 'nokit': the known kits are ihp-sg13g2, sky130}
    unknown_device {sky130 zfet -l 2}           {kit 'sky130' has no device 'zfet': it has pfet, nfet, mim, xhigh}
    passive        {ihp-sg13g2 rhigh -l 2}      {rhigh of kit 'ihp-sg13g2' is not a transistor: the transistors are sg13_hv_nmos, sg13_hv_pmos}
    short_l        {sky130 nfet -l 0.4}         {L = 0.4 um lies outside the nfet's 0.5 to 20.2 um}
    no_length      {sky130 nfet}                {give the channel length}
} {
    case characterise_refuses_$name [list apply {{arguments pattern} {
        set out runs/tests/characterise/refused.csv
        file delete -force $out
        if {![catch {exec tclsh bin/gyre characterise {*}$arguments -out $out 2>@1} message]} { error "accepted: $message" }
        if {![regexp -- $pattern $message]} { error "the message '$message' lacks '$pattern'" }
        if {[file exists $out]} { error "a table was written" }
    }} $arguments $pattern]
}

# Every committed table equals a fresh sweep within 0.1 %, and no table is missing or left over
case tables_match_committed {
    set code [catch {exec tclsh bin/gyre tables -check 1 2>@1} output]
    foreach line [split $output \n] {
        if {[string match FAIL* $line]} { puts "  $line" }
    }
    if {$code} { error [lindex [split $output \n] end] }
}

# The width proof, whole; its map and worst points are printed
case width_proof {
    set code [catch {exec tclsh bin/gyre proof 2>@1} output]
    file mkdir runs/proof
    set channel [open runs/proof/proof.txt w]
    puts $channel $output
    close $channel
    foreach line [split $output \n] {
        if {![string match pass* $line]} { puts "  $line" }
    }
    if {$code} { error "see runs/proof/proof.txt" }
}
