# Sizes files and kits

set cases tests/cases/sizes

case sizes_good {
    set sizes [::gyre::sizes::read $cases/good.sizes]
    near ibias [dict get $sizes ibias] 5e-7 1e-12
    if {[dict get $sizes order] ne {MB M1 M6 Cc Rz}} { error "order is [dict get $sizes order]" }
    near M1.w [dict get $sizes devices M1 w] 25 0
}

case sizes_ihp_good {
    set sizes [::gyre::sizes::read $cases/ihp_good.sizes]
    if {[dict get $sizes order] ne {M6 Cc Rz}} { error "order is [dict get $sizes order]" }
}

case sizes_finger_at_limits {
    ::gyre::sizes::read $cases/finger_at_min.sizes
    ::gyre::sizes::read $cases/finger_at_max.sizes
}

foreach {name pattern} {
    finger_below_min     {:4: M1 has fingers of 0.415 um, outside}
    finger_below_min_nf  {:4: M1 has fingers of 0.415 um, outside}
    finger_above_max     {:4: M1 has fingers of 1010.005 um, outside}
    length_below_min     {:4: L of M1 is 0.495 um, outside}
    length_above_max     {:4: L of M1 is 20.205 um, outside}
    finger_off_grid      {:4: finger width of M1 .* off the 0.005 um grid}
    resistor_width       {:4: w of Rz is 0.36 um}
    cap_above_max        {:4: w of Cc is 30.005 um, outside}
    garbled_number       {:4: w of M1 must be a positive number, not '2.5.0'}
    garbled_count        {:4: count of M1 must be a whole number}
    missing_field        {:4: a device line has 6 fields}
    unknown_model        {:4: kit 'sky130' has no device 'zfet'}
    twice                {:5: M1 is given twice}
    instance_digit       {instance_digit.sizes:5: '1M' is not an instance name}
    no_header            {:3: the kit line and the header line must come before}
    no_ibias             {no ibias line}
    negative_ibias       {:2: give the reference current}
    ibias_no_unit        {ibias_no_unit.sizes:2: a reference current of 0.5 A lies outside 10 nA to 100 uA; give it with its unit, as 0.5u}
    ibias_below_min      {ibias_below_min.sizes:2: a reference current of 9.99e-09 A lies outside 10 nA to 100 uA}
    ibias_above_max      {ibias_above_max.sizes:2: a reference current of 0.00010001 A lies outside 10 nA to 100 uA}
    source_twice         {source_twice.sizes:3: give the source sizes file once, as 'source PATH'}
    nokit                {:1: unknown kit 'nokit': the known kits are .*sky130}
    ihp_finger_above_max {ihp_finger_above_max.sizes:5: M6 has fingers of 10.5 um, outside the kit's 0.3 to 10 um}
    ihp_length_below_min {ihp_length_below_min.sizes:5: L of M6 is 0.49 um, under the 0.5 um that every L of the design keeps}
    pair_odd_fingers     {pair_odd_fingers.sizes:7: M1 has 17 fingers \(nf 17 times count 1\), an odd number: the input pair M1, M2 is placed in common centroid}
    pair_unequal_w       {pair_unequal_w.sizes:8: M2 has w 24 where M1 has 25: the input pair M1, M2 is matched}
    bias_two_units       {bias_two_units.sizes:12: M7 has fingers of 1.5 um at L 4 um \(pfet\) where MB has 2 um at L 4 um \(pfet\): the bias family MB, MT, M7 is one row of equal units}
} {
    case sizes_refuses_$name [list refused $pattern [list ::gyre::sizes::read $cases/$name.sizes]]
}

# The refused group cases made legal are accepted, and so is every sizes file under designs/
case sizes_groups_legal {
    foreach name {pair_even_fingers pair_equal_w bias_one_unit} {
        ::gyre::sizes::read $cases/$name.sizes
    }
    foreach path [glob designs/*/*.sizes] {
        ::gyre::sizes::read $path
    }
}

# A matched pair of unequal sizes is refused whichever device is the larger, and so is a family whose
# odd unit is the larger or the smaller
case groups_unequal_both_orders {
    set topology [::gyre::design::topology]
    set sizes [::gyre::sizes::read $cases/bias_one_unit.sizes]
    foreach {device key values} {M1 w {24 26} M2 w {24 26} M3 nf {2 4} M4 l {9 11} M2 count {2 6}} {
        foreach value $values {
            set changed $sizes
            dict set changed devices $device $key $value
            set problems [::gyre::groups::problems $changed $topology]
            if {[llength $problems] == 0} { error "$device at $key $value passed" }
        }
    }
    foreach value {1.5 2.5} {
        set changed $sizes
        dict set changed devices MT w $value
        if {[lindex [::gyre::groups::problems $changed $topology] 0 0] ne "MT"} { error "MT on $value um units passed" }
    }
    if {[::gyre::groups::problems $sizes $topology] ne {}} { error "the legal file has problems" }
}

# The legaliser: an odd pair goes to one finger more at about the same W (17 to 18 fingers of 9.445 um,
# 170.01 um against 170), M2 takes M1's
# sizes, M7 takes MB's unit with its own copies, and each result keeps every rule
case groups_legalise {
    set kit [::gyre::kit::load sky130]
    set topology [::gyre::design::topology]
    foreach {name device wanted} {
        pair_odd_fingers M2 {model pfet w 170.01 l 2 nf 18 count 1}
        pair_unequal_w   M2 {model pfet w 25.0 l 2 nf 2 count 4}
        bias_two_units   M7 {model pfet w 2.0 l 4 nf 1 count 8}
    } {
        set sizes [::gyre::groups::legalise $kit [::gyre::sizes::read $cases/$name.sizes 0] $topology]
        set problems [::gyre::groups::problems $sizes $topology]
        if {$problems ne {}} { error "$name: $problems" }
        dict for {key value} $wanted {
            set got [dict get $sizes devices $device $key]
            if {$key in {model nf count} ? $got ne $value : abs($got - $value) > 1e-9} { error "$name: $device $key is $got, not $value" }
        }
    }
    # One finger of the kit's smallest width: two fingers of it, not one under the minimum
    set sizes [::gyre::sizes::read $cases/bias_one_unit.sizes]
    foreach device {M3 M4} {
        dict set sizes devices $device [dict create model nfet w 0.42 l 10 nf 1 count 1]
    }
    set sizes [::gyre::groups::legalise $kit $sizes $topology]
    if {[dict get $sizes devices M3 nf] != 2 || abs([dict get $sizes devices M3 w] - 0.84) > 1e-9} {
        error "M3 of one 0.42 um finger became [dict get $sizes devices M3]"
    }
}

# Probe P5: the reference current's range holds at both ends
case sizes_ibias_at_limits {
    near "10 nA" [dict get [::gyre::sizes::read $cases/ibias_at_min.sizes] ibias] 10e-9 1e-18
    near "100 uA" [dict get [::gyre::sizes::read $cases/ibias_at_max.sizes] ibias] 100e-6 1e-15
}

# Probe P5: gyre sizes names a length that has no unit table, the lengths there are, and the command
# that adds one; a file whose every L is tabulated passes
case sizes_command_names_missing_table {
    set code [catch {exec tclsh bin/gyre sizes $cases/length_3.sizes 2>@1} output]
    if {!$code} { error "gyre sizes passed an L with no table: $output" }
    set wanted "M6: nfet of kit 'sky130' has no unit table at L = 3 um (it has L = 0.5, 1, 2, 4, 10 um); add one with bin/gyre characterise sky130 nfet -l 3"
    if {[string first $wanted $output] < 0} { error "the message lacks '$wanted': $output" }
    if {[catch {exec tclsh bin/gyre sizes designs/miller_opamp/sky130.migrated.sizes 2>@1} output]} { error $output }
    if {![string match "*migrated from designs/miller_opamp/ihp.sizes*" $output]} { error "the source is not named: $output" }
}

case sizes_missing_file {
    refused {no such sizes file} { ::gyre::sizes::read $cases/absent.sizes }
}

case kit_nokit {
    refused {unknown kit 'nokit': the known kits are} { ::gyre::kit::load nokit }
}

case kit_unknown_corner {
    set kit [::gyre::kit::load sky130]
    refused {no corner 'tt_300'} { ::gyre::kit::models $kit tt_300 }
}

case number_suffixes {
    near 0.5u [::gyre::number 0.5u] 5e-7 1e-15
    near 2meg [::gyre::number 2meg] 2e6 0
    near 3m [::gyre::number 3m] 3e-3 1e-12
    refused {not a number} { ::gyre::number 1.2.3 }
    refused {not a number} { ::gyre::number 5x }
}

# The command writes nothing when its sizes fail to read
case schematic_writes_nothing_on_error {
    set out runs/tests/sizes/refused/miller_opamp.sch
    file delete -force [file dirname $out]
    set code [catch {exec tclsh bin/gyre schematic sky130 $cases/garbled_number.sizes -out $out 2>@1} message]
    if {!$code} { error "gyre schematic accepted a garbled sizes file" }
    if {[file exists $out]} { error "gyre schematic wrote $out on error" }
    if {![string match *garbled_number.sizes:4:* $message]} { error "the error does not name the line: $message" }
}

# The locked limits as the datasheets and the search read them; a garbled limit, a block without a
# figure, a file without blocks and a missing file are refused
case limits_read {
    set rows [::gyre::limits signoff/miller_sky130.limits.toml]
    set gain [lsearch -inline -index 1 [lmap row $rows {list $row [dict get $row name]}] dc_gain]
    if {[dict get [lindex $gain 0] min] != 60 || [dict get [lindex $gain 0] figure] ne "ac.gain_db"} { error "dc_gain read as $gain" }
    foreach {path pattern} {
        tests/cases/limits/garbled_min.toml {min of dc_gain is '6O', not a number}
        tests/cases/limits/no_figure.toml {a \[\[spec\]\] block without a name or a figure}
        tests/cases/limits/no_spec.toml {has no \[\[spec\]\] block}
        tests/cases/limits/absent.toml {no limits file}
    } {
        refused $pattern [list ::gyre::limits $path]
    }
    refused {kit 'nokit' has no limits file} { ::gyre::limits_file nokit }
}

# The spread of samples by hand: twenty at +1 mV and twenty at -1 mV about a mean of 2 mV give sigma
# 1 mV sqrt(40/39) and abs(mean) plus 3 sigma of 5.0382 mV, whichever side the mean lies; one sample and
# a garbled one are refused
case spread_hand {
    foreach shift {2 -2} {
        set spread [::gyre::spread [concat [lrepeat 20 [expr {$shift + 1}]] [lrepeat 20 [expr {$shift - 1}]]]]
        near "mean about $shift" [dict get $spread mean] $shift 1e-12
        near "sigma about $shift" [dict get $spread sigma] [expr {sqrt(40 / 39.0)}] 1e-12
        near "worst about $shift" [dict get $spread worst] 5.0382 1e-4
    }
    refused {1 sample, where a spread needs two or more} { ::gyre::spread {1.0} }
    refused {sample 'x' is not a number} { ::gyre::spread {1.0 x 2.0} }
}
