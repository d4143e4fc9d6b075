# The IHP source amplifier: its gm/ID sizing script against simulation, and its refusals

set ihp [::gyre::kit::load ihp-sg13g2]
file mkdir runs/tests/ihp

# Run the sizing script; returns {code output}
proc size_ihp {out args} {
    file delete -force $out
    set code [catch {exec tclsh designs/miller_opamp/size_ihp.tcl -out=$out {*}$args 2>@1} output]
    return [list $code $output]
}

# The script's hand figures, name -> value
proc hand_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*hand\s+(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The committed sizes are what the script writes, so they can't drift from it
case ihp_sizes_from_script {
    lassign [size_ihp runs/tests/ihp/ihp.sizes] code output
    if {$code} { error $output }
    if {[::gyre::slurp runs/tests/ihp/ihp.sizes] ne [::gyre::slurp designs/miller_opamp/ihp.sizes]} {
        error "designs/miller_opamp/ihp.sizes differs from what size_ihp.tcl writes: rerun make sizing"
    }
}

foreach {name choice pattern} {
    gm_id_above_plateau M3.gm_id=40  {gm/ID = 40.00 /V lies above the largest gm/ID of .*sg13_hv_nmos_10.csv}
    finger_too_narrow   MB.gm_id=1.5 {MB: W = .* um can't be drawn on sg13_hv_pmos: its finger would be under the kit's 0.3 um}
    region_too_close    M6.v=-0.05   {M6 at VGS-VTH = -0.050 V is not weak inversion by 100 mV}
    garbled_choice      M1.v=-0.1x   {'M1.v=-0.1x' is not NAME=NUMBER}
    mirror_odd_fingers  {M3.nf=1 M3.count=1}
        {M3.nf 1 times M3.count 1 is 1, an odd number: the first-stage mirror M3, M4 is placed in common centroid}
    mirror_fingers_too_narrow M3.nf=6
        {M3: W = .* um on M3.nf = 6 fingers takes fingers of 0.264 um, outside the kit's 0.3 to 10 um}
    fractional_fingers  M3.nf=2.5    {M3.nf takes a whole number of 1 or more}
} {
    case ihp_sizing_refuses_$name [list apply {{name choice pattern} {
        set out runs/tests/ihp/$name.sizes
        lassign [size_ihp $out {*}$choice] code output
        if {!$code} { error "the script accepted $choice" }
        if {![regexp -- $pattern $output]} { error "the message does not match '$pattern': [lindex [split $output \n] end]" }
        if {[file exists $out] || [file exists $out.partial]} { error "the script wrote $out" }
    }} $name $choice $pattern]
}

# Every square of Cc lies within the largest that the kit's Magic generator draws, because the generator
# cuts a larger side to its limit and draws on. The committed Cc and one of 4.5 pF (cc_margin 0.44) are
# checked, each drawn within 0.5 % of the script's Cc.
case ihp_cc_squares_within_generator {
    set generator [::gyre::slurp [file join [dict get $::ihp root] libs.tech magic ihp-sg13g2-cap.tcl]]
    if {![regexp {proc sg13g2::cap_cmim_defaults \{\} \{(.*?)\n\}} $generator -> defaults]
            || ![regexp {\mwmax\s+([0-9.]+)} $defaults -> wmax] || ![regexp {\mlmax\s+([0-9.]+)} $defaults -> lmax]} {
        error "the kit's Magic generator gives no wmax and lmax for cap_cmim"
    }
    near "Magic's wmax" $wmax 30 1e-9
    near "Magic's lmax" $lmax 30 1e-9
    set cap [::gyre::kit::device $::ihp cap_cmim]
    near "the kit's w_max" [dict get $cap w_max] $wmax 1e-9
    near "the kit's l_max" [dict get $cap l_max] $lmax 1e-9

    foreach {name choices squares} {committed {} 2 large cc_margin=0.44 4} {
        lassign [size_ihp runs/tests/ihp/cc_$name.sizes {*}$choices] code output
        if {$code} { error $output }
        set entry [dict get [::gyre::sizes::read runs/tests/ihp/cc_$name.sizes] devices Cc]
        if {[dict get $entry w] > $wmax + 1e-9 || [dict get $entry l] > $lmax + 1e-9} {
            error "$name: Cc squares of [dict get $entry w] x [dict get $entry l] um"
        }
        if {[dict get $entry count] != $squares} { error "$name: Cc on [dict get $entry count] squares, not $squares" }
        if {![regexp {= ([0-9.]+) pF drawn} $output -> drawn]} { error "$name: no drawn Cc in the output" }
        set wanted [dict get [hand_figures $output] cc_pf]
        if {abs($drawn / $wanted - 1) > 0.005} { error "$name: Cc $drawn pF drawn for $wanted pF" }
    }
}

# gm/ID to VGS-VTH on the falling side of the fixture table: 7.5 /V lies halfway between +0.1 and +0.2 V
case table_overdrive_at_gm_id {
    set table [::gyre::table::read tests/cases/tables/source_1u5.csv]
    near v [::gyre::table::overdrive_at_gm_id $table 7.5] 0.15 1e-12
    near v [::gyre::table::overdrive_at_gm_id $table 20.0] -0.1 1e-12
    refused {lies above the largest gm/ID} { ::gyre::table::overdrive_at_gm_id $table 20.1 }
    refused {lies below the smallest gm/ID} { ::gyre::table::overdrive_at_gm_id $table 4.9 }
    refused {must be a positive number} { ::gyre::table::overdrive_at_gm_id $table -3 }
}

# Hand figures of the script against simulation at tt_27, each close enough to catch a factor of 2:
# UGB from the ac bench, I6 from the op-point and the offset sigma from 40 mismatch samples. The second
# pole is read from the second stage alone (M6, the M7 units and their bias diode, the Cc squares, and Rz
# set to 1/gm6 so that no zero is left), driven at n1 by a current with n1 held at its op-point through
# 10 MOhm. That keeps the first-stage mirror's pole-zero pair out of the phase, which passes -135 degrees
# at p2.
case ihp_sizing_hand_against_simulation {
    lassign [size_ihp runs/tests/ihp/hand.sizes] code output
    if {$code} { error $output }
    set hand [hand_figures $output]
    set netlist [file normalize build/netlist/ihp/miller_opamp.spice]
    set ibias [dict get [::gyre::sizes::read designs/miller_opamp/ihp.sizes] ibias]

    set jobs [list [dict create name ac folder runs/tests/ihp/ac kit $::ihp figures {ugb_khz} \
        deck [::gyre::runner::compose $::ihp tt_27 [::gyre::slurp build/benches/ihp/ac.spice] {} [list $netlist]]]]
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend jobs [dict create name offset$seed folder runs/tests/ihp/offset$seed kit $::ihp figures {vos_mv} \
            deck [::gyre::runner::compose $::ihp tt_27 [::gyre::slurp build/benches/ihp/offset.spice] $seed [list $netlist]]]
    }
    set m6 @[::gyre::kit::probe $::ihp sg13_hv_nmos xamp.xm6]
    set body [list "* operating point of M6" ".include $netlist" "vdd vdd 0 3.3" "vin inp 0 1.65" "ib ibias 0 $ibias" \
        "xamp vdd 0 inp out out ibias miller_opamp" "cl out 0 5p" .control op \
        "let i6_ua = abs($m6\[ids\]) * 1e6" "let gm6_us = $m6\[gm\] * 1e6" "let vn1 = v(xamp.n1)" "print i6_ua gm6_us vn1" .endc]
    lappend jobs [dict create name op folder runs/tests/ihp/op kit $::ihp figures {i6_ua gm6_us vn1} \
        deck [::gyre::runner::compose $::ihp tt_27 [join $body \n]]]
    set results [::gyre::runner::run $jobs]
    dict for {name result} $results {
        if {![dict get $result ok]} { error "$name: [dict get $result reason]" }
    }

    set ugb [dict get $results ac figures ugb_khz]
    if {abs($ugb / [dict get $hand ugb_khz] - 1) > 0.15} { error "UGB $ugb kHz, hand [dict get $hand ugb_khz] kHz" }
    set i6 [dict get $results op figures i6_ua]
    if {abs($i6 / [dict get $hand i6_ua] - 1) > 0.05} { error "I6 $i6 uA, hand [dict get $hand i6_ua] uA" }
    set values {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend values [dict get $results offset$seed figures vos_mv]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 40.0}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]] / 39.0)}]
    if {abs($sigma / [dict get $hand sigma_mv] - 1) > 0.4} { error "offset sigma $sigma mV over 40 samples, hand [dict get $hand sigma_mv] mV" }

    # The second stage alone
    set lines {}
    foreach line [split [::gyre::slurp $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^X(MB|M6|M7_[0-9]+|Cc(_[0-9]+)?)$} { lappend lines [regsub -all {\mvss\M} $line 0] }
            {^XRz$} { lappend lines "Rz [lindex $words 1] [lindex $words 2] [format %.1f [expr {1e6 / [dict get $results op figures gm6_us]}]]" }
        }
    }
    set devices [dict get [::gyre::sizes::read designs/miller_opamp/ihp.sizes] devices]
    set expected [expr {3 + [dict get $devices M7 count] + [dict get $devices Cc count]}]
    if {[llength $lines] != $expected} { error "found [llength $lines] lines of the second stage in $netlist, not $expected" }
    set body [list "* second stage of the IHP amplifier" {*}$lines "vdd vdd 0 3.3" "ib ibias 0 $ibias" \
        "vhold hold 0 [dict get $results op figures vn1]" "rhold hold n1 10meg" "vin inp 0 dc 0 ac 1" "gin 0 n1 inp 0 1u" \
        "cl out 0 5p" .control "ac dec 200 10 1g" "let phase = 180 / pi * cph(-v(out))" \
        "meas ac p2_hz when phase=-135 fall=1" "let p2_khz = p2_hz / 1e3" "print p2_khz" .endc]
    set result [dict get [::gyre::runner::run [list [dict create name pole folder runs/tests/ihp/pole kit $::ihp \
        figures p2_khz deck [::gyre::runner::compose $::ihp tt_27 [join $body \n]]]] 1] pole]
    if {![dict get $result ok]} { error "pole: [dict get $result reason]" }
    set p2 [dict get $result figures p2_khz]
    puts [format "  UGB %.4g kHz hand, %.4g simulated; I6 %.4g uA, %.4g; offset sigma %.3g mV, %.3g (mean %.3g); p2 %.4g kHz, %.4g" \
        [dict get $hand ugb_khz] $ugb [dict get $hand i6_ua] $i6 [dict get $hand sigma_mv] $sigma $mean [dict get $hand p2_khz] $p2]
    if {abs($p2 / [dict get $hand p2_khz] - 1) > 0.3} { error "second pole $p2 kHz, hand [dict get $hand p2_khz] kHz" }
}
