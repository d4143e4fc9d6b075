# Kit descriptions, run folders and corners of both kits

set sky130 [::gyre::kit::load sky130]
set ihp [::gyre::kit::load ihp-sg13g2]

# One device at |VGS| = 1 V, |VDS| = 1.65 V, |ID| printed
proc device_job {kit model name} {
    set sign [expr {[dict get [::gyre::kit::device $kit $model] type] eq "pmos" ? -1 : 1}]
    set body [list "* $model at |VGS| = 1 V" "vd d 0 [expr {$sign * 1.65}]" "vg g 0 [expr {$sign * 1.0}]" \
        [::gyre::kit::transistor $kit $model x1 {d g 0 0} 2 2 1] \
        .control op "let id = abs(i(vd))" "print id" .endc .end]
    return [dict create name $name folder runs/tests/kits/$name kit $kit figures id \
        deck [::gyre::runner::compose $kit tt_27 [join $body \n]]]
}

# An IHP deck runs with an empty HOME; PDK reaches the child and never the parent
case kit_ihp_empty_home {
    set saved $::env(HOME)
    set had [info exists ::env(PDK)]
    set before [expr {$had ? $::env(PDK) : ""}]
    set ::env(HOME) [file normalize runs/tests/kits/home]
    file delete -force $::env(HOME)
    file mkdir $::env(HOME)
    try {
        set result [dict get [::gyre::runner::run [list [device_job $ihp sg13_hv_nmos ihp_nmos]] 1] ihp_nmos]
    } finally {
        set ::env(HOME) $saved
    }
    if {![dict get $result ok]} { error [dict get $result reason] }
    if {[info exists ::env(PDK)] != $had || ($had && $::env(PDK) ne $before)} { error "PDK of the parent changed" }
    set id [dict get $result figures id]
    if {$id < 1e-6 || $id > 1e-4} { error "sg13_hv_nmos 2/2 um at 1 V draws $id A" }
}

# Each folder holds its own kit's init file and never the other's
case kit_init_not_crossed {
    set results [::gyre::runner::run [list [device_job $sky130 nfet sky130_nfet] [device_job $ihp sg13_hv_nmos ihp_nmos]] 2]
    foreach {name kit} [list sky130_nfet $sky130 ihp_nmos $ihp] {
        set result [dict get $results $name]
        if {![dict get $result ok]} { error "$name: [dict get $result reason]" }
        set init [::gyre::slurp [file join [dict get $result folder] .spiceinit]]
        set own [::gyre::slurp [file join [dict get $kit root] [dict get $kit init]]]
        if {[string first $own $init] != 0} { error "$name: .spiceinit does not start with the kit's own init file" }
    }
    set sky130_init [::gyre::slurp [file join [dict get $results sky130_nfet folder] .spiceinit]]
    set ihp_init [::gyre::slurp [file join [dict get $results ihp_nmos folder] .spiceinit]]
    if {[string match *psp103.osdi* $sky130_init]} { error "the SKY130 folder loads IHP's OSDI models" }
    if {[regexp -line {^\s*set ngbehavior=hsa} $ihp_init]} { error "the IHP folder has SKY130's ngbehavior line" }
}

# IHP corners: the kit's library sections, and their _mismatch twins for samples
case kit_ihp_corner_sections {
    set folder [file join [dict get $ihp root] libs.tech ngspice models]
    foreach {corner seed wanted} {
        tt_27  {} {mos_tt res_typ cap_typ}
        ss_125 7  {mos_ss_mismatch res_wcs_mismatch cap_wcs_mismatch}
        ff_m40 {} {mos_ff res_bcs cap_bcs}
    } {
        set lines [::gyre::runner::header $ihp $corner $seed]
        foreach section $wanted file {cornerMOShv.lib cornerRES.lib cornerCAP.lib} {
            if {".lib $folder/$file $section" ni $lines} { error "$corner lacks $file $section: $lines" }
        }
    }
    if {".temp -40" ni [::gyre::runner::header $ihp ff_m40]} { error "ff_m40 is not at -40 C" }
}

# rhigh 0.5 x 5 um: 1360 Ohm/sq over 5/0.42 squares (the model takes 0.08 um off the width) and
# 2 x 160 Ohm of heads is 16.51 kOhm at 27 C, scaled by 1 - 2300e-6 dT + 2.1e-6 dT^2. cap_cmim 10 x 10 um:
# 1.5 fF/um2 and 0.04 fF/um of edge is 151.6 fF, 10 % up at wcs and down at bcs.
case kit_ihp_passives_at_corners {
    set jobs {}
    foreach corner {tt_27 ss_125 ff_m40} {
        lappend jobs [dict create name $corner folder runs/tests/kits/passives_$corner kit $ihp figures {rz_kohm cc_ff} \
            deck [::gyre::runner::compose $ihp $corner [::gyre::slurp tests/cases/decks/ihp_passives.sp]]]
    }
    set results [::gyre::runner::run $jobs 3]
    foreach {corner sheet celsius scale} {tt_27 1360 27 1.0 ss_125 1700 125 1.1 ff_m40 1020 -40 0.9} {
        set result [dict get $results $corner]
        if {![dict get $result ok]} { error "$corner: [dict get $result reason]" }
        set delta [expr {$celsius - 27}]
        set hand [expr {($sheet * 5 / 0.42 + 320) * (1 - 2300e-6 * $delta + 2.1e-6 * $delta * $delta) / 1000}]
        near "$corner rz_kohm" [dict get $result figures rz_kohm] $hand [expr {0.01 * $hand}]
        near "$corner cc_ff" [dict get $result figures cc_ff] [expr {151.6 * $scale}] [expr {0.02 * 151.6}]
    }
}

case kit_nokit_names_known {
    refused {unknown kit 'nokit': the known kits are ihp-sg13g2, sky130} { ::gyre::kit::load nokit }
}

case kit_ihp_unknown_device {
    refused {kit 'ihp-sg13g2' has no device 'zfet': it has sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rhigh} {
        ::gyre::kit::device $ihp zfet
    }
}

case kit_transistor_lines {
    set line [::gyre::kit::transistor $ihp sg13_hv_pmos x1 {d g s b} 40 10 4]
    if {$line ne "x1 d g s b sg13_hv_pmos w=40u l=10u ng=4"} { error "IHP: $line" }
    set line [::gyre::kit::transistor $sky130 nfet x1 {d g s b} 2.5 0.5 1]
    if {$line ne "x1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1"} { error "SKY130: $line" }
}
