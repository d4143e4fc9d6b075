# The transformation on fixture tables and the real tables, without simulation

set fixtures tests/cases/tables

# Strong: at +200 mV the unit currents are 1.5 uA (source) and 1.0 uA (target), and gm/ID is 7.0 and
# 5.0 per volt. A W/L = 4 device at L = 2 um draws 4 x 1.5 = 6 uA, so
# ID_target = 6 uA x (1.0/1.5) x (7.0/5.0) = 5.6 uA and W = 5.6 uA / 1.0 uA x 2 um = 11.2 um,
# W/L = 5.6 = 4 x 1.4
case transform_strong_fixture {
    set source [::gyre::table::read $fixtures/source_1u5.csv]
    set target [::gyre::table::read $fixtures/target_1u0.csv]
    set result [::gyre::migrate::strong M1 0.2 6e-6 2 $source $target]
    near kp [dict get $result kp] [expr {1.0 / 1.5}] 1e-9
    near id_target [dict get $result id_target] 5.6e-6 1e-12
    near w [dict get $result w] 11.2 1e-6
    near "W/L over the source's times the gm/ID ratio" [expr {[dict get $result w] / 2 / (4 * 7.0 / 5.0)}] 1.0 1e-9
}

# Weak: tables of exact exponentials (I0 100 and 90 nA, n 1.4 and 2.2) give back W/L = 20 exactly
case transform_weak_fixture {
    set source [::gyre::table::read $fixtures/weak_source.csv]
    set target [::gyre::table::read $fixtures/weak_target.csv]
    foreach v {-0.1 -0.15 -0.2} {
        set id_old [expr {20 * [::gyre::table::current $source $v]}]
        set result [::gyre::migrate::weak M6 $v $id_old 1 $source $target]
        near "W/L at $v V" [dict get $result w] 20.0 0.02
        near "n of the source" [dict get $result n_old] 1.4 1e-4
        near "n of the target" [dict get $result n_new] 2.2 1e-4
    }
}

# Third review, case T2: a W/L = 20 device comes back near 20 on the real tables, both polarities,
# every L of the designs, at -200, -150 and -100 mV; the bar is 10 %
foreach {type source_model target_model} {nmos sg13_hv_nmos nfet pmos sg13_hv_pmos pfet} {
    foreach l [::gyre::table::lengths] {
        case transform_weak_real_${type}_L[::gyre::show $l] [list apply {{source_model target_model l} {
            set source [::gyre::table::read [::gyre::table::path ihp-sg13g2 $source_model $l]]
            set target [::gyre::table::read [::gyre::table::path sky130 $target_model $l]]
            foreach v {-0.2 -0.15 -0.1} {
                set id_old [expr {20 * [::gyre::table::current $source $v]}]
                set ratio [expr {[dict get [::gyre::migrate::weak M $v $id_old $l $source $target] w] / $l}]
                if {abs($ratio / 20.0 - 1) > 0.1} { error "W/L = 20 comes back as [format %.2f $ratio] at $v V" }
            }
        }} $source_model $target_model $l]
    }
}

# Boundary: 1 mV past zero is refused by the other branch, and exactly zero is strong
case transform_boundary {
    set source [::gyre::table::read $fixtures/source_1u5.csv]
    set target [::gyre::table::read $fixtures/target_1u0.csv]
    refused {^M1 at VGS-VTH = -0.0010 V is in weak inversion, and the strong-inversion branch refuses it$} {
        ::gyre::migrate::strong M1 -0.001 1e-6 2 $source $target
    }
    refused {^M6 at VGS-VTH = \+0.0010 V is in strong inversion, and the weak-inversion branch refuses it$} {
        ::gyre::migrate::weak M6 0.001 1e-6 2 $source $target
    }
    if {[lindex [::gyre::migrate::classify 0.0] 0] ne "strong"} { error "VGS-VTH = 0 is not strong" }
    if {[lindex [::gyre::migrate::classify -1e-9] 0] ne "weak"} { error "VGS-VTH just under 0 is not weak" }
    if {[dict get [::gyre::migrate::carry M1 0.0 1e-6 2 $source $target] branch] ne "strong"} { error "0 went to the weak branch" }
    foreach {v warned} {0.049 1 -0.049 1 0.051 0 -0.051 0} {
        if {[lindex [::gyre::migrate::classify $v] 1] != $warned} { error "the warning at $v V is [lindex [::gyre::migrate::classify $v] 1]" }
    }
}

# Probe P3: the two branches must meet at the boundary. One IHP nmos at L = 1 um, W/L 40 in the source,
# is carried to SKY130 at -1 mV by the weak branch and at +1 mV by the strong branch; the two widths
# must agree within 10 %. They do not on the method as written (W/L 34.0 against 56.4), because the
# strong branch scales by (gm/ID)old/(gm/ID)new, near n_new/n_old there: a listed miss.
case transform_boundary_continuity {
    set source [::gyre::table::read [::gyre::table::path ihp-sg13g2 sg13_hv_nmos 1]]
    set target [::gyre::table::read [::gyre::table::path sky130 nfet 1]]
    set below [dict get [::gyre::migrate::weak M -0.001 [expr {40 * [::gyre::table::current $source -0.001]}] 1 $source $target] w]
    set above [dict get [::gyre::migrate::strong M 0.001 [expr {40 * [::gyre::table::current $source 0.001]}] 1 $source $target] w]
    set factor [expr {max($below, $above) / min($below, $above)}]
    if {$factor > 1.1} {
        error [format "W/L %.1f at -1 mV (weak) against %.1f at +1 mV (strong), a factor of %.2f" $below $above $factor]
    }
}

# The other branch's width, which the report prints within 50 mV, is that branch's equations at the
# same VGS-VTH, on either side
case transform_other_width {
    set source [::gyre::table::read [::gyre::table::path ihp-sg13g2 sg13_hv_nmos 1]]
    set target [::gyre::table::read [::gyre::table::path sky130 nfet 1]]
    foreach {v branch} {-0.02 strong 0.02 weak} {
        lassign [::gyre::migrate::other_width $v 1e-6 2 $source $target] other w
        if {$other ne $branch} { error "at $v V the other branch is $other" }
        near "W by the $branch branch at $v V" $w [dict get [::gyre::migrate::${branch}_equations $v 1e-6 2 $source $target] w] 1e-12
    }
}

# Probe P3: the region by lookup against the topology's aim, just past the boundary on each side, both
# devices named when both are off; a device that the topology aims nowhere is refused too
case transform_off_aim {
    set aims {M1 weak M3 strong}
    if {[::gyre::migrate::off_aim $aims {M1 -0.0001 M3 0.0}] ne ""} { error "devices on their aim were refused" }
    set wrong [::gyre::migrate::off_aim $aims {M1 0.0001 M3 0.2}]
    if {$wrong ne "M1 sits at VGS-VTH = +0.1 mV by lookup, in strong inversion, where the topology aims it at weak inversion"} { error $wrong }
    set wrong [::gyre::migrate::off_aim $aims {M1 -0.2 M3 -0.0001}]
    if {![string match "M3 sits at VGS-VTH = -0.1 mV by lookup, in weak inversion, where the topology aims it at strong inversion" $wrong]} { error $wrong }
    set both [::gyre::migrate::off_aim $aims {M3 -0.05 M1 0.05}]
    if {![string match "M3 sits*strong inversion; M1 sits*weak inversion" $both]} { error $both }
    if {[::gyre::migrate::off_aim $aims {M9 -0.2}] ne "the topology aims M9 at no region"} { error "M9 passed" }
}

# Legal fingers on SKY130: the source's count where legal, fewer where a finger would be too narrow
case transform_legalise {
    set kit [::gyre::kit::load sky130]
    set drawn [::gyre::kit::legalise $kit nfet 429.7853 43]
    if {[dict get $drawn nf] != 43} { error "43 fingers became [dict get $drawn nf]" }
    near w [dict get $drawn w] 429.785 1e-9
    set drawn [::gyre::kit::legalise $kit nfet 1.0 4]
    if {[dict get $drawn nf] != 2 || abs([dict get $drawn w] - 1.0) > 1e-9} { error "1 um on 4 fingers gave $drawn" }
    refused {W = 0.300 um can't be drawn} { ::gyre::kit::legalise $kit nfet 0.3 1 }
}

# The mirror map of the topology: MT and M7 mirror MB by count times W/L, the pair shares the tail
case transform_given_currents {
    set fed [dict get [source designs/miller_opamp/topology.tcl] fed]
    set sizes {
        MB {w 2 l 4 count 1} MT {w 2 l 4 count 2} M7 {w 3 l 4 count 8}
        M1 {w 50 l 2 count 1} M2 {w 50 l 2 count 1} M3 {w 3 l 10 count 1} M4 {w 3 l 10 count 1} M6 {w 100 l 1 count 1}
    }
    near MT [::gyre::migrate::given $fed $sizes 0.5e-6 MT] 1.0e-6 1e-15
    near M7 [::gyre::migrate::given $fed $sizes 0.5e-6 M7] 6.0e-6 1e-15
    near M2 [::gyre::migrate::given $fed $sizes 0.5e-6 M2] 0.5e-6 1e-15
    near M6 [::gyre::migrate::given $fed $sizes 0.5e-6 M6] 6.0e-6 1e-15
    refused {says nothing of where the current of M9} { ::gyre::migrate::given $fed $sizes 0.5e-6 M9 }
}

case transform_worst_mirror_both_orders {
    set small [dict create name M3 mirror_error -0.15]
    set large [dict create name M6 mirror_error 2.14]
    foreach order [list [list $small $large] [list $large $small]] {
        if {[dict get [::gyre::migrate::worst_mirror $order] name] ne "M6"} { error "picked the wrong device" }
    }
    set negative [dict create name M4 mirror_error -0.5]
    foreach order [list [list $small $negative] [list $negative $small]] {
        if {[dict get [::gyre::migrate::worst_mirror $order] name] ne "M4"} { error "picked the wrong device of two negatives" }
    }
    refused {no device has a mirror error} { ::gyre::migrate::worst_mirror {} }
}

# A device whose ID L/W lies outside its table stops the device, with its name
case transform_outside_table {
    set source [::gyre::table::read $fixtures/source_1u5.csv]
    refused {lies outside} { ::gyre::table::overdrive $source 1.0 }
    refused {VGS-VTH = \+0.4000 V lies outside} {
        ::gyre::migrate::strong M1 0.4 1e-6 2 $source [::gyre::table::read $fixtures/target_1u0.csv]
    }
}
