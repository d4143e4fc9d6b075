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
