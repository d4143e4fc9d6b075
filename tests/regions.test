# Region report of the SKY130 amplifier at tt_27, against hand numbers

case regions_hand_check {
    set rows {}
    foreach row [dict get [::gyre::regions sky130 tt_27 0.1] rows] {
        dict set rows [dict get $row instance] $row
    }

    # MB carries ibias alone, and each M7 unit mirrors it one to one
    near MB.id [dict get $rows xmb id] 0.5e-6 0.5e-9
    near M7_1.id [dict get $rows xm7_1 id] 0.5e-6 0.03e-6

    # The pair shares the 1 uA tail, and the mirror carries the same current
    near M1_1.id [dict get $rows xm1_1 id] 0.125e-6 0.01e-6
    near M3_1.id [dict get $rows xm3_1 id] 0.25e-6 0.02e-6

    # gm/ID cannot pass 1/(n VT) = 1/(1.2 x 25.9 mV) = 32 per volt, and in strong inversion is near 2/(VGS-VTH)
    foreach name {xm1_1 xm6} {
        set value [dict get $rows $name gm_id]
        if {$value < 15 || $value > 32} { error "gm/ID of $name is $value per volt" }
    }
    set row [dict get $rows xmb]
    set hand [expr {2.0 / [dict get $row overdrive]}]
    if {abs([dict get $row gm_id] - $hand) > 0.3 * $hand} {
        error "gm/ID of MB is [dict get $row gm_id], 2/(VGS-VTH) gives $hand"
    }

    # Sense: the pair below threshold, the mirror above
    if {[dict get $rows xm1_1 overdrive] >= 0 || [dict get $rows xm3_1 overdrive] <= 0} {
        error "the pair or the mirror is on the wrong side of threshold"
    }
}

# Second review, case S1: a threshold taken at VSB = 0 reads the weak-inversion pair as strong
case regions_pair_body_effect {
    set kit [::gyre::kit::load sky130]
    set text [::gyre::slurp tests/cases/decks/pair_body.sp]
    set job [dict create name pair_body folder runs/tests/regions/pair_body kit $kit figures {vth_well vth_tied} \
        deck [::gyre::runner::compose $kit tt_27 $text]]
    set result [dict get [::gyre::runner::run [list $job] 1] pair_body]
    if {![dict get $result ok]} { error [dict get $result reason] }
    set well [expr {abs([dict get $result figures vth_well])}]
    set tied [expr {abs([dict get $result figures vth_tied])}]
    if {$well - $tied < 0.1} { error "the well at vdd adds only [expr {$well - $tied}] V" }

    set pair [lindex [lsearch -inline -index 1 [lmap row [dict get [::gyre::regions sky130 tt_27 0.1] rows] {list $row [dict get $row instance]}] xm1_1] 0]
    set vgs [dict get $pair vgs]
    if {!($vgs < $well && $vgs > $tied)} {
        error "|VGS| of the pair is $vgs V, not between $tied and $well V"
    }
}

# A unit table in memory whose current is 100 nA exp(v / 50 mV) every 10 mV from -300 to +300 mV,
# so a log-linear lookup is exact between its rows
proc region_table {} {
    set rows {}
    for {set k -30} {$k <= 30} {incr k} {
        set v [expr {$k * 0.01}]
        lappend rows [list [expr {0.8 + $v}] [expr {100e-9 * exp($v / 0.05)}] 0.0 0.0 20.0 $v]
    }
    return [dict create meta {vth 0.8 vth_model 0.8} rows $rows]
}

# A made-up nmos of W/L = 2/1 drawing ID L/W = unit, at a made-up terminal bias
proc region_row {unit table planned {margin 0.1}} {
    set device [dict create instance xm9 base M9 model nfet type nmos w 2.0 l 1.0 nf 1]
    set figures [dict create id [expr {2 * $unit}] vgs 0.75 vth 0.8 gm [expr {40 * $unit}]]
    return [::gyre::region_lookup $device $figures $table $margin $planned]
}

# The SKY130 block at tt_27, instance -> row
proc region_rows {} {
    set rows {}
    foreach row [dict get [::gyre::regions sky130 tt_27 0.1] rows] {
        dict set rows [dict get $row instance] $row
    }
    return $rows
}

# The pair's terminal |VGS| clears the VSB = 0 threshold of its table, while its current density puts it
# below; only the lookup sees the well at vdd
case regions_pair_lookup_against_terminal {
    set rows [region_rows]
    set threshold [dict get [::gyre::table::read [::gyre::table::path sky130 pfet 2]] meta vth]
    foreach name {xm1_1 xm2_4} {
        set row [dict get $rows $name]
        if {[dict get $row lookup] >= 0} { error "$name is at [dict get $row lookup] V by lookup" }
        if {[dict get $row vgs] - $threshold <= 0} { error "$name's |VGS| [dict get $row vgs] V is below the table's $threshold V" }
        if {[dict get $row region] ne "weak"} { error "$name is [dict get $row region]" }
    }
}

# MB carries 0.5 uA at 2/4 um, so ID L/W = 1 uA. Between the rows of pfet_4.csv at 0.975 and 1.017 uA
# the lookup is interpolated in ln ID.
case regions_lookup_hand {
    set below {}
    set above {}
    foreach line [split [::gyre::slurp tables/sky130/pfet_4.csv] \n] {
        set fields [split $line ,]
        if {[llength $fields] != 6 || ![string is double -strict [lindex $fields 1]]} {
            continue
        }
        lassign $fields vgs id gm gds gm_id v
        if {$id < 1e-6} {
            set below [list $v $id]
        } elseif {$above eq {}} {
            set above [list $v $id]
        }
    }
    lassign $below v0 i0
    lassign $above v1 i1
    near "row below" $i0 0.9753904e-6 1e-12
    near "row above" $i1 1.016718e-6 1e-12
    set hand [expr {$v0 + log(1e-6 / $i0) / log($i1 / $i0) * ($v1 - $v0)}]

    set table [::gyre::table::read [::gyre::table::path sky130 pfet 4]]
    set device [dict create instance xmb base MB model pfet type pmos w 2.0 l 4.0 nf 1]
    set row [::gyre::region_lookup $device {id -0.5e-6 vgs -1.208 vth -0.969 gm 4.07e-6} $table 0.1 strong]
    near "MB lookup" [dict get $row lookup] $hand 0.001
    near "MB unit current" [dict get $row unit_current] 1e-6 1e-15
    near "MB simulated" [dict get [region_rows] xmb lookup] $hand 0.001
}

# The block as signed off: M6 is weak but short of 100 mV, every other device keeps its margin
case regions_sky130_names_m6 {
    set report [::gyre::regions sky130 tt_27 0.1]
    foreach row [dict get $report rows] {
        set name [dict get $row instance]
        if {$name eq "xm6"} {
            set m6 [dict get $row lookup]
            if {$m6 <= -0.1 || $m6 >= 0 || [dict get $row ok] || [dict get $row region] ne "weak"} {
                error "xm6 is at $m6 V, [dict get $row region], ok [dict get $row ok]"
            }
        } elseif {![dict get $row ok]} {
            error "$name is short at [dict get $row lookup] V"
        }
    }
    set last [lindex [::gyre::region_report [dict get $report rows] 0.1 tt_27] end]
    if {$last ne [format "short of 100 mV: xm6 (%+.3f V)" $m6]} { error "the report ends '$last'" }
}

# A current past either end of the table is refused and named, one just inside is looked up
case regions_lookup_outside_table {
    set table [region_table]
    set low [expr {100e-9 * exp(-6)}]
    set high [expr {100e-9 * exp(6)}]
    foreach unit [list [expr {$low * 1.001}] [expr {$high * 0.999}]] {
        region_row $unit $table weak
    }
    foreach unit [list [expr {$low * 0.999}] [expr {$high * 1.001}]] {
        refused {^xm9 \(nfet, L = 1 um\): ID L/W = .* lies outside} { region_row $unit $table weak }
    }

    # xm6 at 15 mA, past the 14.2 mA that the top of its committed table gives 132/1 um
    set device [dict create instance xm6 base M6 model nfet type nmos w 132.0 l 1.0 nf 12]
    set table [::gyre::table::read [::gyre::table::path sky130 nfet 1]]
    refused {^xm6 \(nfet, L = 1 um\): ID L/W = .* lies outside .*nfet_1.csv} {
        ::gyre::region_lookup $device {id 15e-3 vgs 2.5 vth 0.8 gm 1e-2} $table 0.1 strong
    }
    refused {^xm6 .*positive} { ::gyre::region_lookup $device {id 0 vgs 0.7 vth 0.8 gm 1e-4} $table 0.1 weak }
}

# The lookup walks down from the top of the table, so a flat leakage floor is stepped over and a current
# inside it is refused
case regions_lookup_floor {
    set rows {}
    foreach v {-0.05 -0.04 -0.03 -0.02 -0.01 0.0} i {1e-12 1e-12 1e-12 2e-12 4e-12 8e-12} {
        lappend rows [list [expr {0.8 + $v}] $i 0.0 0.0 0.0 $v]
    }
    set table [dict create meta {vth 0.8 vth_model 0.8} rows $rows]
    near "floor lookup" [dict get [region_row 3e-12 $table weak 0] lookup] [expr {-0.02 + 0.01 * log(1.5) / log(2)}] 1e-9
    near "just above" [dict get [region_row 1.001e-12 $table weak 0] lookup] [expr {-0.03 + 0.01 * log(1.001) / log(2)}] 1e-9
    refused {^xm9 .*lies outside} { region_row 0.999e-12 $table weak 0 }
    set flat [dict create meta {vth 0.8 vth_model 0.8} rows [lrange $rows 0 2]]
    refused {does not rise} { region_row 1e-12 $flat weak 0 }
}

# Weak below 0 and strong from 0, and the 100 mV margin just inside and just past on both sides
case regions_margin_edges {
    set table [region_table]
    foreach {v planned region ok} {-0.1001 weak weak 1  -0.0999 weak weak 0  0.1001 strong strong 1
            0.0999 strong strong 0  0.0 strong strong 0  -0.0001 weak weak 0  -0.2 strong weak 0  0.2 weak strong 0
            0.2 - strong 0} {
        set row [region_row [expr {100e-9 * exp($v / 0.05)}] $table $planned]
        near "lookup at $v" [dict get $row lookup] $v 1e-9
        if {[dict get $row region] ne $region || [dict get $row ok] != $ok} {
            error "at $v V planned $planned: [dict get $row region], ok [dict get $row ok]"
        }
        if {[dict get $row overdrive] != [dict get $row lookup]} { error "overdrive is not the lookup" }
        near "model's overdrive" [dict get $row model_overdrive] -0.05 1e-12
    }
    refused {margin must be} { ::gyre::regions sky130 tt_27 -0.1 }
    refused {margin must be} { ::gyre::regions sky130 tt_27 0.1V }
}

# A figure that is missing or not a number stops the report and names the device
case regions_garbled_op {
    set table [region_table]
    set device [dict create instance xm3_2 base M3 model nfet type nmos w 2.0 l 1.0 nf 1]
    refused {^xm3_2: vth 'nan' is not a number} { ::gyre::region_lookup $device {id 1e-7 vgs 0.8 vth nan gm 2e-6} $table 0.1 weak }
    refused {^xm3_2: id '' is not a number} { ::gyre::region_lookup $device {id {} vgs 0.8 vth 0.8 gm 2e-6} $table 0.1 weak }
    refused {^xm3_2: no gm at the op-point} { ::gyre::region_lookup $device {id 1e-7 vgs 0.8 vth 0.8} $table 0.1 weak }
}

# The netlist's transistors against the sizes file: count copies, continuation lines, stale sizes,
# a transistor too many or too few, m= and a garbled number
case regions_netlist_against_sizes {
    set kit [::gyre::kit::load sky130]
    set sizes [dict create file made-up.sizes kit sky130 ibias 5e-7 order {MB M6 Cc} devices {
        MB {model pfet w 2.0 l 4.0 nf 1 count 1}
        M6 {model nfet w 132.0 l 1.0 nf 12 count 2}
        Cc {model mim w 27.4 l 27.4 nf 1 count 1}}]
    set text [join {
        ".subckt miller_opamp vdd vss inp inn out ibias"
        "XMB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'"
        "+ nrd='0.29 / W' sa=0"
        "XM6_1 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1"
        "+ W=132 nf=12"
        "XM6_2 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=132 nf=12"
        "XCc nz out sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4"
        ".ends"} \n]
    set devices [::gyre::region_devices $kit $sizes $text]
    if {[dict keys $devices] ne {xmb xm6_1 xm6_2}} { error "transistors [dict keys $devices]" }
    dict with devices xm6_2 {
        if {$base ne "M6" || $model ne "nfet" || $type ne "nmos" || $w != 132 || $l != 1 || $nf != 12} {
            error "xm6_2 reads as [dict get $devices xm6_2]"
        }
    }

    refused {gives xmb w=2.5, made-up.sizes gives MB w 2: run make} { ::gyre::region_devices $kit $sizes [string map {W=2 W=2.5} $text] }
    refused {gives xm6_1 nf=11} { ::gyre::region_devices $kit $sizes [string map {"+ W=132 nf=12" "+ W=132 nf=11"} $text] }
    refused {gives xm6_1 no w=} { ::gyre::region_devices $kit $sizes [string map {"+ W=132 nf=12" "+ nf=12"} $text] }
    refused {gives xm6_1 nf=twelve, which is not a number} { ::gyre::region_devices $kit $sizes [string map {"+ W=132 nf=12" "+ W=132 nf=twelve"} $text] }
    refused {has no xm6_2, which made-up.sizes asks for as part of M6} {
        ::gyre::region_devices $kit $sizes [string map {"XM6_2 out" "* XM6_2 out"} $text]
    }
    refused {has a transistor xm9 that made-up.sizes has no entry for} {
        ::gyre::region_devices $kit $sizes [string map {".ends" "XM9 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1\n.ends"} $text]
    }
    refused {has xmb as a nfet, made-up.sizes gives MB as a pfet} {
        ::gyre::region_devices $kit $sizes [string map {vdd\ sky130_fd_pr__pfet vdd\ sky130_fd_pr__nfet} $text]
    }
    refused {m=2, but parallel copies} { ::gyre::region_devices $kit $sizes [string map {"sa=0" "sa=0 m=2"} $text] }
}

case regions_design_sizes {
    if {[::gyre::design::sizes sky130] ne [file join $::gyre::home designs miller_opamp sky130.sizes]} { error "sky130: [::gyre::design::sizes sky130]" }
    if {[::gyre::design::sizes ihp-sg13g2] ne [file join $::gyre::home designs miller_opamp ihp.sizes]} { error "ihp-sg13g2: [::gyre::design::sizes ihp-sg13g2]" }
    refused {no sizes file for kit 'nokit'} { ::gyre::design::sizes nokit }
    refused {no netlist runs/tests/regions/none.spice: run make design SIZES=designs/miller_opamp/sky130.sizes first} {
        ::gyre::regions sky130 tt_27 0.1 {netlist runs/tests/regions/none.spice}
    }
    file mkdir runs/tests/regions
    ::gyre::runner::write runs/tests/regions/empty.spice ""
    refused {is sized for kit 'sky130', not 'ihp-sg13g2'} {
        ::gyre::regions ihp-sg13g2 tt_27 0.1 {sizes designs/miller_opamp/sky130.sizes netlist runs/tests/regions/empty.spice}
    }
}

# A device whose L has no unit table stops the report before the run, and is named
case regions_missing_table {
    set folder runs/tests/regions/missing_table
    file mkdir $folder
    ::gyre::runner::write $folder/three.sizes "kit sky130\nibias 0.5u\ninstance model w l nf count\nM6 nfet 132 3 12 1\n"
    ::gyre::runner::write $folder/three.spice ".subckt miller_opamp vdd vss inp inn out ibias\nXM6 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=3 W=132 nf=12\n.ends\n"
    refused {^xm6: nfet of kit 'sky130' has no unit table at L = 3 um \(it has L = 0.5, 1, 2, 4, 10 um\); add one with bin/gyre characterise sky130 nfet -l 3$} {
        ::gyre::regions sky130 tt_27 0.1 [list sizes $folder/three.sizes netlist $folder/three.spice folder $folder/run]
    }
    if {[file exists $folder/run]} { error "the op-point was run" }
}

# The closing line lists every short device in report order, with its region when that is wrong
case regions_report_short_line {
    set table [region_table]
    set a [dict replace [region_row [expr {100e-9 * exp(-0.05 / 0.05)}] $table weak] instance xm1_1]
    set b [dict replace [region_row [expr {100e-9 * exp(0.15 / 0.05)}] $table weak] instance xm6]
    set c [dict replace [region_row [expr {100e-9 * exp(0.15 / 0.05)}] $table strong] instance xm7_1]
    foreach {rows expected} [list [list $a $b $c] "short of 100 mV: xm1_1 (-0.050 V), xm6 (+0.150 V, planned weak)" \
            [list $c $b $a] "short of 100 mV: xm6 (+0.150 V, planned weak), xm1_1 (-0.050 V)" \
            [list $c] "short of 100 mV: none"] {
        set last [lindex [::gyre::region_report $rows 0.1 tt_27] end]
        if {$last ne $expected} { error "'$last', expected '$expected'" }
    }
}

# The same code on IHP devices: a stand-in netlist of the amplifier in sg13_hv devices (Cc and Rz left
# out, which leaves the op-point as it is), whose PSP model names the drain current ids
case regions_ihp_standin {
    set folder [file normalize runs/tests/regions/ihp_standin]
    file delete -force $folder
    file mkdir $folder
    set topology [source designs/miller_opamp/topology.tcl]
    set sizes {"kit ihp-sg13g2" "ibias 0.5u" "instance model w l nf count"}
    set netlist {"* stand-in of the IHP amplifier" ".subckt miller_opamp vdd vss inp inn out ibias"}
    foreach {name model w l nf count} {MB sg13_hv_pmos 2 4 1 1  MT sg13_hv_pmos 2 4 1 2  M1 sg13_hv_pmos 24 2 3 4
            M2 sg13_hv_pmos 24 2 3 4  M3 sg13_hv_nmos 1.5 10 1 2  M4 sg13_hv_nmos 1.5 10 1 2
            M6 sg13_hv_nmos 120 1 12 1  M7 sg13_hv_pmos 2 4 1 8} {
        lappend sizes "$name $model $w $l $nf $count"
        dict with topology nets $name {}
        for {set copy 1} {$copy <= $count} {incr copy} {
            set instance X$name[expr {$count > 1 ? "_$copy" : ""}]
            lappend netlist "$instance $d $g $s $b $model w=${w}u l=${l}u ng=$nf"
        }
    }
    lappend netlist .ends
    ::gyre::runner::write $folder/ihp.sizes [join $sizes \n]\n
    ::gyre::runner::write $folder/miller_opamp.spice [join $netlist \n]\n

    set rows {}
    set report [::gyre::regions ihp-sg13g2 tt_27 0.1 [list sizes $folder/ihp.sizes netlist $folder/miller_opamp.spice folder $folder/run]]
    foreach row [dict get $report rows] {
        dict set rows [dict get $row instance] $row
    }
    if {[dict size $rows] != 24} { error "[dict size $rows] transistors" }
    near MB.id [dict get $rows xmb id] 0.5e-6 0.5e-9
    near M1_1.id [dict get $rows xm1_1 id] 0.125e-6 0.01e-6
    foreach {name region} {xmb strong xm1_1 weak xm3_1 strong xm6 weak} {
        if {[dict get $rows $name region] ne $region} { error "$name is [dict get $rows $name region] at [dict get $rows $name lookup] V" }
    }
}
