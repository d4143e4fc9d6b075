#!/usr/bin/env tclsh
# gm/ID sizing of the Miller amplifier on IHP SG13G2 HV devices, from the unit-transistor tables.
# Usage: tclsh designs/miller_opamp/size_ihp.tcl [-out=PATH] [NAME=VALUE ...], where NAME is a choice
# below, such as M1.v=-0.13 or cc_margin=1.2. It prints every step with its hand figure and writes
# designs/miller_opamp/ihp.sizes, or nothing when a choice can't be met.

set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $home
package require gyre

# Design targets at the worst corner
set targets {gain_db 80 pm_deg 60 ugb_khz 650 iq_ua 6 offset_mv 8}

# Choices. Each transistor is set by its VGS-VTH (v) or its gm/ID; mirror ratios are counts of one unit.
set choices {
    ibias      0.5e-6
    MB.l 4     MB.gm_id 7.3
    MT.count 2
    M7.count 8
    M1.l 2     M1.v -0.12
    M3.l 10    M3.gm_id 7.0   M3.nf 2   M3.count 1
    M6.l 1     M6.v -0.102
    cload      5e-12
    cc_margin  1.05
    rz_gm6     5.0
    rz_w       0.5
}

set output [file join $home designs miller_opamp ihp.sizes]
foreach argument $argv {
    if {[regexp {^-out=(.+)$} $argument -> path]} {
        set output $path
        continue
    }
    if {![regexp {^([A-Za-z0-9_.]+)=(.+)$} $argument -> name value] || ![string is double -strict $value]} {
        puts stderr "size_ihp: '$argument' is not NAME=NUMBER or -out=PATH"
        exit 2
    }
    if {[regexp {\.(nf|count)$} $name] && (![string is integer -strict $value] || $value < 1)} {
        puts stderr "size_ihp: '$argument': $name takes a whole number of 1 or more"
        exit 2
    }
    dict set choices $name $value
}

proc choice {name} {
    global choices
    if {![dict exists $choices $name]} {
        error "no choice '$name'"
    }
    return [dict get $choices $name]
}

proc step {text} {
    puts "\n$text"
}

proc hand {name value unit {note {}}} {
    puts [format "  hand %-14s = %-12.5g %-6s %s" $name $value $unit $note]
}

set kit [::gyre::kit::load ihp-sg13g2]
set grid [dict get $kit grid]
set margin 0.1
set celsius 27
set vt [::gyre::table::thermal $celsius]
set hot [expr {(125 + 273.15) / ($celsius + 273.15)}]
set models {MB sg13_hv_pmos M1 sg13_hv_pmos M3 sg13_hv_nmos M6 sg13_hv_nmos}

# MB, MT and M7 are copies of one unit, so the bias family shares its finger width and L by construction.
# The pair and the mirror are placed in common centroid and take an even finger count on each device.
set counts [dict create MB 1 M1 1 M3 [choice M3.count] M6 1]
set centroid {M1 "input pair M1, M2" M3 "first-stage mirror M3, M4"}
set regions [dict get [source [file join $home designs miller_opamp topology.tcl]] regions]

if {[catch {

    # Operating point of each device from its table
    step "Operating points at tt and 27 C (VGS-VTH from the choice or from gm/ID on the unit table of its L)"
    set ibias [choice ibias]
    set currents [dict create MB $ibias M1 [expr {$ibias * [choice MT.count] / 2.0}] \
        M3 [expr {$ibias * [choice MT.count] / 2.0}] M6 [expr {$ibias * [choice M7.count]}]]
    set design {}
    dict for {name model} $models {
        set l [choice $name.l]
        set table [::gyre::table::read [::gyre::table::path ihp-sg13g2 $model $l]]
        if {[dict exists $choices $name.v]} {
            set v [choice $name.v]
        } else {
            set v [::gyre::table::overdrive_at_gm_id $table [choice $name.gm_id]]
        }
        set ratio [::gyre::table::gm_id $table $v]
        set region [expr {$v < 0 ? "weak" : "strong"}]
        if {$region ne [dict get $regions $name] || abs($v) < $margin} {
            error "$name at VGS-VTH = [format %+.3f $v] V is not [dict get $regions $name] inversion by [format %.0f [expr {$margin * 1e3}]] mV"
        }
        set id [dict get $currents $name]
        set unit [::gyre::table::current $table $v]
        set gds_unit [::gyre::table::interpolate [::gyre::table::column $table vgs_vth] [::gyre::table::column $table gds] $v]
        set aspect [expr {$id / $unit}]
        dict set design $name [dict create model $model l $l v $v gm_id $ratio id $id unit $unit aspect $aspect \
            gm [expr {$ratio * $id}] gds [expr {$gds_unit * $aspect}] vgs [expr {[dict get $table meta vth] + $v}]]
        puts [format "  %-3s %-13s L %4s um  VGS-VTH %+.3f V  gm/ID %5.2f /V  ID %6.3f uA  ID L/W %8.3g A  W/L %8.2f" \
            $name $model [::gyre::show $l] $v $ratio [expr {$id * 1e6}] $unit $aspect]
    }

    # Widths on the kit's fingers
    set ranges [lsort -unique [lmap model [dict values $models] {
        format "%s to %s um" [dict get $kit devices $model finger_min] [dict get $kit devices $model finger_max]
    }]]
    step "Widths W = ID L / ID_unit (over count instances in parallel), on fingers of [join $ranges { or }] and on the [::gyre::show [expr {$grid * 1e3}]] nm grid"
    set mirror_fingers [expr {[choice M3.nf] * [choice M3.count]}]
    if {$mirror_fingers % 2} {
        error "M3.nf [choice M3.nf] times M3.count [choice M3.count] is $mirror_fingers, an odd number: the [dict get $centroid M3] is placed in common centroid, which needs an even number of fingers on each device"
    }
    dict for {name entry} $design {
        set count [dict get $counts $name]
        set wanted [expr {[dict get $entry aspect] * [dict get $entry l] / $count}]
        set asked [expr {$name eq "M3" ? [choice M3.nf] : 1}]
        if {[catch {::gyre::kit::legalise $kit [dict get $entry model] $wanted $asked} drawn]} {
            error "$name: $drawn"
        }
        if {$name eq "M3" && [dict get $drawn nf] != $asked} {
            set device [dict get $kit devices [dict get $entry model]]
            error "M3: W = [format %.3f $wanted] um on M3.nf = $asked fingers takes fingers of [format %.3f [expr {$wanted / $asked}]] um, outside the kit's [dict get $device finger_min] to [dict get $device finger_max] um"
        }
        if {[dict exists $centroid $name] && [dict get $drawn nf] * $count % 2} {
            set drawn [::gyre::kit::legalise $kit [dict get $entry model] $wanted [expr {[dict get $drawn nf] + 1}]]
            if {[dict get $drawn nf] * $count % 2} {
                error "$name: [format %.3f $wanted] um can't be drawn on an even number of fingers, which the [dict get $centroid $name] needs in common centroid"
            }
        }
        set fingers [dict get $drawn nf]
        dict set design $name w [expr {[dict get $drawn w] / $fingers}]
        dict set design $name nf $fingers
        dict set design $name count $count
        puts [format "  %-3s W %8.3f um wanted, %2d x %6.3f um = %8.3f um drawn (%+.2f %%)%s" $name $wanted $fingers \
            [expr {[dict get $drawn w] / $fingers}] [dict get $drawn w] [expr {100 * [dict get $drawn rounding]}] \
            [expr {$count > 1 ? ", $count in parallel" : ""}]]
    }

    # First stage, UGB and Cc
    step "Cc from the UGB target at ss_125 with high C (cap_cmim wcs, 10 % up)"
    set gm1 [dict get $design M1 gm]
    set gm1_hot [expr {$gm1 / $hot}]
    hand gm1_tt27 [expr {$gm1 * 1e6}] uS
    hand gm1_125 [expr {$gm1_hot * 1e6}] uS "weak inversion, gm/ID scaled by 1/T"
    set cc [expr {$gm1_hot / (2 * acos(-1) * [dict get $targets ugb_khz] * 1e3 * 1.1 * [choice cc_margin])}]
    hand cc_pf [expr {$cc * 1e12}] pF "for [dict get $targets ugb_khz] kHz times [choice cc_margin]"
    set ugb [expr {$gm1 / (2 * acos(-1) * $cc)}]
    hand ugb_khz [expr {$ugb / 1e3}] kHz "gm1/(2 pi Cc) at tt_27"
    hand ugb_ss125_khz [expr {$gm1_hot / (2 * acos(-1) * $cc * 1.1) / 1e3}] kHz "at ss_125, high C"

    # cap_cmim: 1.5 fF/um2 over the area and 0.04 fF/um of edge, drawn as equal squares in parallel, each
    # no larger than the kit's largest side
    set area_density 1.5
    set edge_density 0.04
    set cap [::gyre::kit::device $kit cap_cmim]
    set side_max [expr {min([dict get $cap w_max], [dict get $cap l_max])}]
    set side_min [expr {max([dict get $cap w_min], [dict get $cap l_min])}]
    set femto [expr {$cc * 1e15}]
    set largest [expr {$area_density * $side_max ** 2 + 4 * $edge_density * $side_max}]
    set squares [expr {int(ceil($femto / $largest - 1e-9))}]
    set share [expr {$femto / $squares}]
    set side [expr {(-4 * $edge_density + sqrt(16 * $edge_density ** 2 + 4 * $area_density * $share)) / (2 * $area_density)}]
    set side [expr {min($side_max, round($side / $grid) * $grid)}]
    if {$side < $side_min - 1e-9} {
        error "Cc of [format %.4f [expr {$cc * 1e12}]] pF needs squares of [::gyre::show $side] um, under the kit's [::gyre::show $side_min] um"
    }
    set square [expr {($area_density * $side * $side + 4 * $edge_density * $side) * 1e-15}]
    set cc_drawn [expr {$squares * $square}]
    puts [format "  cap_cmim squares of at most %s um hold %.4f pF each, so Cc takes %d" [::gyre::show $side_max] \
        [expr {$largest / 1e3}] $squares]
    puts [format "  cap_cmim %d x %.3f x %.3f um = %d x %.4f pF = %.4f pF drawn" $squares $side $side $squares \
        [expr {$square * 1e12}] [expr {$cc_drawn * 1e12}]]

    # Second stage, second pole, Rz. The gate of M6 loads n1 with about Cox W L (1 - 1/n) in weak
    # inversion, with Cox from the model card's oxide.
    step "Second stage: second pole and Rz"
    set gm6 [dict get $design M6 gm]
    set cload [choice cload]
    hand i6_ua [expr {[dict get $design M6 id] * 1e6}] uA "[choice M7.count] units of MB"
    hand gm6_tt27 [expr {$gm6 * 1e6}] uS
    set card [::gyre::slurp [file join [dict get $kit root] [dict get $kit models] sg13g2_moshv_parm.lib]]
    if {![regexp {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_nmos_toxo'} $card -> oxide]} {
        error "the kit's model card gives no toxo for sg13_hv_nmos"
    }
    set cox [expr {3.9 * 8.854e-12 / $oxide}]
    set slope [dict get [::gyre::table::fit [::gyre::table::read [::gyre::table::path ihp-sg13g2 sg13_hv_nmos [choice M6.l]]]] n]
    set area6 [expr {[dict get $design M6 w] * [dict get $design M6 nf] * [dict get $design M6 l] * 1e-12}]
    set c1 [expr {$cox * $area6 * (1 - 1 / $slope)}]
    hand cox_ff_um2 [expr {$cox * 1e3}] fF/um2 "oxide [format %.2f [expr {$oxide * 1e9}]] nm"
    hand c1_ff [expr {$c1 * 1e15}] fF "gate of M6"
    set p2 [expr {$gm6 * $cc / (2 * acos(-1) * ($c1 * $cload + $cc * ($c1 + $cload)))}]
    hand p2_khz [expr {$p2 / 1e3}] kHz "gm6 Cc/(2 pi (C1 CL + Cc (C1 + CL)))"
    hand p2_over_ugb [expr {$p2 / $ugb}] {}
    set rz [expr {[choice rz_gm6] / $gm6}]
    hand rz_kohm [expr {$rz / 1e3}] kOhm "[choice rz_gm6]/gm6 at tt_27"

    # rhigh: 1360 Ohm/sq over (w - 0.08 um) and 160 Ohm um of head at each end
    set rz_w [choice rz_w]
    set heads [expr {2 * 80e-6 / ($rz_w * 1e-6)}]
    set rz_l [expr {round(($rz - $heads) * ($rz_w - 0.08) / 1360.0 / $grid) * $grid}]
    set rz_drawn [expr {1360.0 * $rz_l / ($rz_w - 0.08) + $heads}]
    puts [format "  rhigh %.3f x %.3f um = %.2f kOhm, gm6 Rz = %.2f" $rz_w $rz_l [expr {$rz_drawn / 1e3}] [expr {$gm6 * $rz_drawn}]]

    # Gain from the tables' gds, scaled by W/L at each device's own VGS-VTH
    step "DC gain from the tables (gds at |VDS| = 1.65 V)"
    set a1 [expr {$gm1 / ([dict get $design M1 gds] + [dict get $design M3 gds])}]
    set a2 [expr {$gm6 / ([dict get $design M6 gds] + [dict get $design MB gds] * [choice M7.count])}]
    hand a1_db [expr {20 * log10($a1)}] dB
    hand a2_db [expr {20 * log10($a2)}] dB
    hand gain_db [expr {20 * log10($a1 * $a2)}] dB

    # Offset from the kit's matching data
    step "Offset budget from the kit's matching coefficients"
    set mismatch [::gyre::slurp [file join [dict get $kit root] [dict get $kit models] sg13g2_moshv_mismatch.lib]]
    foreach model {sg13_hv_nmos sg13_hv_pmos} {
        set key [string map {sg13_ sg13g2_} $model]
        foreach parameter {delvto factuo} {
            if {![regexp "\\.param\\s+${key}_${parameter}_mm\\s*=\\s*(\\S+)" $mismatch -> value]} {
                error "the kit's mismatch file has no ${key}_${parameter}_mm"
            }
            dict set matching $model $parameter $value
        }
    }
    set terms {}
    foreach {name scale} [list M1 1.0 M3 [expr {[dict get $design M3 gm] / $gm1}]] {
        set entry [dict get $design $name]
        set area [expr {[dict get $entry w] * [dict get $entry nf] * [dict get $entry count] * [dict get $entry l]}]
        set model [dict get $entry model]
        set sigma_vt [expr {[dict get $matching $model delvto] / sqrt($area) * $scale}]
        set sigma_beta [expr {[dict get $matching $model factuo] / sqrt($area) / [dict get $design M1 gm_id]}]
        puts [format "  %-3s %7.1f um2  sigma VT %.3f mV, mobility %.3f mV at the input" $name $area \
            [expr {1e3 * $sigma_vt}] [expr {1e3 * $sigma_beta}]]
        lappend terms $sigma_vt $sigma_beta
    }
    set sigma [expr {sqrt(2) * sqrt([tcl::mathop::+ {*}[lmap term $terms {expr {$term * $term}}]])}]
    set systematic [expr {([dict get $design M3 vgs] - [dict get $design M6 vgs]) * [dict get $design M3 gds] / $gm1}]
    hand sigma_mv [expr {$sigma * 1e3}] mV "both sides of the pair and the mirror"
    hand systematic_mv [expr {$systematic * 1e3}] mV "(VGS3 - VGS6) gds4/gm1"
    hand offset_mv [expr {(abs($systematic) + 3 * $sigma) * 1e3}] mV "abs(mean) plus 3 sigma"

    step "Supply current"
    hand iq_ua [expr {$ibias * (1 + [choice MT.count] + [choice M7.count]) * 1e6}] uA "MB, MT and M7"

    # Sizes file
    set overrides [lmap argument $argv {expr {[string match -out=* $argument] ? [continue] : " $argument"}}]
    set lines [list "# written by tclsh designs/miller_opamp/size_ihp.tcl[join $overrides {}]" \
        "kit ihp-sg13g2" "ibias [::gyre::show [expr {$ibias * 1e6}]]u" \
        [format "%-9s %-13s %-8s %-6s %-3s %s" instance model w l nf count]]
    foreach {name source count} [list MB MB 1 MT MB [choice MT.count] M1 M1 1 M2 M1 1 M3 M3 [choice M3.count] \
            M4 M3 [choice M3.count] M6 M6 1 M7 MB [choice M7.count]] {
        set entry [dict get $design $source]
        lappend lines [format "%-9s %-13s %-8s %-6s %-3d %d" $name [dict get $entry model] \
            [::gyre::show [expr {[dict get $entry w] * [dict get $entry nf]}]] \
            [::gyre::show [dict get $entry l]] [dict get $entry nf] [expr {int($count)}]]
    }
    lappend lines [format "%-9s %-13s %-8s %-6s %-3d %d" Cc cap_cmim [::gyre::show $side] [::gyre::show $side] 1 $squares]
    lappend lines [format "%-9s %-13s %-8s %-6s %-3d %d" Rz rhigh [::gyre::show $rz_w] [::gyre::show $rz_l] 1 1]
    set partial $output.partial
    file mkdir [file dirname $output]
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {::gyre::sizes::read $partial} message]} {
        file delete $partial
        error "the sizes do not read back: $message"
    }
    file rename -force $partial $output
    puts "\nwrote $output"

} message]} {
    puts stderr "size_ihp: $message; nothing written"
    exit 1
}
