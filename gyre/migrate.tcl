# Sizes carried from one kit to another by the unit-transistor method ("Sizing Transformation Technique
# for Analog Design Migration Across Different Technologies", section II). Each transistor keeps its L
# and its VGS-VTH, found by lookup of its ID L/W in the source table; its current and width follow from
# equations (1) to (3) in strong inversion and from (4), (5) and (3) in weak inversion.

namespace eval ::gyre::migrate {
    variable warning 0.05
    variable corner tt_27
}

# weak below 0, strong at 0 and above; a warning within 50 mV
proc ::gyre::migrate::classify {v} {
    variable warning
    return [list [expr {$v < 0 ? "weak" : "strong"}] [expr {abs($v) < $warning}]]
}

# Equations (1) to (3) at VGS-VTH = v. The branch refuses a device in weak inversion; the equations
# alone (strong_equations) also serve for the other-branch width printed near the boundary.
proc ::gyre::migrate::strong {name v id_old l source target} {
    if {$v < 0} {
        error "$name at VGS-VTH = [format %+.4f $v] V is in weak inversion, and the strong-inversion branch refuses it"
    }
    return [strong_equations $v $id_old $l $source $target]
}

proc ::gyre::migrate::strong_equations {v id_old l source target} {
    set kp [::gyre::table::kp_ratio $target $source $v]
    set gm_id_old [::gyre::table::gm_id $source $v]
    set gm_id_new [::gyre::table::gm_id $target $v]
    set id_target [expr {$id_old * $kp * $gm_id_old / $gm_id_new}]
    set unit [::gyre::table::current $target $v]
    return [dict create branch strong kp $kp gm_id_old $gm_id_old gm_id_new $gm_id_new id_target $id_target \
        unit $unit w [expr {$id_target / $unit * $l}]]
}

# Equations (4) and (5) with each kit's own n and I0, then equation (3)
proc ::gyre::migrate::weak {name v id_old l source target} {
    if {$v >= 0} {
        error "$name at VGS-VTH = [format %+.4f $v] V is in strong inversion, and the weak-inversion branch refuses it"
    }
    return [weak_equations $v $id_old $l $source $target]
}

proc ::gyre::migrate::weak_equations {v id_old l source target} {
    set vt [::gyre::table::thermal 27]
    set old [::gyre::table::fit $source]
    set new [::gyre::table::fit $target]
    set exponential_old [expr {[dict get $old i0] * exp($v / ([dict get $old n] * $vt))}]
    set exponential_new [expr {[dict get $new i0] * exp($v / ([dict get $new n] * $vt))}]
    set id_target [expr {$id_old * $exponential_new / $exponential_old}]
    set unit [::gyre::table::current $target $v]
    return [dict create branch weak kp [::gyre::table::kp_ratio $target $source $v] \
        gm_id_old [::gyre::table::gm_id $source $v] gm_id_new [::gyre::table::gm_id $target $v] \
        n_old [dict get $old n] n_new [dict get $new n] id_target $id_target unit $unit w [expr {$id_target / $unit * $l}]]
}

# The width, in um, that the branch a device did not take would give it: printed for a device within
# 50 mV of the boundary, where the two branches part (doc/migration.rst, "The boundary")
proc ::gyre::migrate::other_width {v id_old l source target} {
    set region [lindex [classify $v] 0]
    set other [expr {$region eq "weak" ? "strong" : "weak"}]
    return [list $other [dict get [${other}_equations $v $id_old $l $source $target] w]]
}

# Devices whose region by lookup is not the one the topology aims them at, as one message, or nothing
proc ::gyre::migrate::off_aim {aims looked} {
    set wrong {}
    dict for {name v} $looked {
        if {![dict exists $aims $name]} {
            lappend wrong "the topology aims $name at no region"
            continue
        }
        set region [lindex [classify $v] 0]
        if {$region ne [dict get $aims $name]} {
            lappend wrong "$name sits at VGS-VTH = [format %+.1f [expr {$v * 1e3}]] mV by lookup, in $region inversion, where the topology aims it at [dict get $aims $name] inversion"
        }
    }
    return [join $wrong "; "]
}

proc ::gyre::migrate::carry {name v id_old l source target} {
    lassign [classify $v] region
    return [$region $name $v $id_old $l $source $target]
}

# The value of one passive at tt_27 by simulation: Ohm for a resistor, F for a capacitor
proc ::gyre::migrate::passive_values {kit model geometries folder} {
    variable corner
    set device [::gyre::kit::device $kit $model]
    set jobs {}
    set index 0
    foreach geometry $geometries {
        lassign $geometry w l
        incr index
        set size "w=[::gyre::show $w][dict get $kit unit] l=[::gyre::show $l][dict get $kit unit]"
        switch -- [dict get $device kind] {
            res {
                set body [list "* $model" "v1 a 0 1" "x1 a 0 0 [dict get $device name] $size" .control op \
                    "let value = 1 / abs(i(v1))" "print value" .endc]
            }
            cap {
                set body [list "* $model" "v1 a 0 dc 0 ac 1" "x1 a 0 [dict get $device name] $size" .control \
                    "ac lin 1 1meg 1meg" "let value = abs(imag(i(v1))) / (2 * pi * 1e6)" "print value" .endc]
            }
            default {
                error "$model is not a passive"
            }
        }
        lappend jobs [dict create name $index folder [file join $folder $model$index] kit $kit figures value \
            deck [::gyre::runner::compose $kit $corner [join $body \n]]]
    }
    set values {}
    dict for {name result} [::gyre::runner::run $jobs] {
        if {![dict get $result ok]} {
            error "$model: [dict get $result reason] (see [dict get $result folder]/run.log)"
        }
        lappend values [dict get $result figures value]
    }
    return $values
}

# A passive of the target kit with the source's value: a resistor of the allowed width nearest the
# source's, its length from two simulated lengths (R is linear in l); a square capacitor, its side from
# two simulated sides (C = a s^2 + b s), split into copies where one square would pass the kit's largest
proc ::gyre::migrate::passive {kit model value source_w folder} {
    return [draw $kit [fit $kit $model $source_w $folder] $value $folder]
}

# The two simulated sizes of a passive that its drawing is solved from: a resistor at its width, 10
# and 20 um long; a capacitor as squares of 10 and 20 um
proc ::gyre::migrate::fit {kit model source_w folder} {
    set device [::gyre::kit::device $kit $model]
    if {[dict get $device kind] eq "res"} {
        if {[dict exists $device widths]} {
            set w [lindex [lsort -real -index 1 [lmap width [dict get $device widths] {list $width [expr {abs($width - $source_w)}]}]] 0 0]
        } else {
            set w [expr {min(max($source_w, [dict get $device w_min]), [dict get $device w_max])}]
        }
        lassign [passive_values $kit $model [list [list $w 10] [list $w 20]] $folder] r10 r20
        return [dict create model $model kind res w $w r10 $r10 r20 $r20]
    }
    lassign [passive_values $kit $model [list [list 10 10] [list 20 20]] $folder] c10 c20
    set b [expr {(4 * $c10 - $c20) / 20.0}]
    return [dict create model $model kind cap a [expr {($c10 - 10 * $b) / 100.0}] b $b]
}

# A passive's geometry for a value, from its fit; with a folder, its drawn value by simulation
proc ::gyre::migrate::draw {kit fit value {folder {}}} {
    set model [dict get $fit model]
    set device [::gyre::kit::device $kit $model]
    set grid [dict get $kit grid]
    if {[dict get $fit kind] eq "res"} {
        set w [dict get $fit w]
        set r10 [dict get $fit r10]
        set l [expr {10 + ($value - $r10) * 10 / ([dict get $fit r20] - $r10)}]
        set l [expr {round($l / $grid) * $grid}]
        if {$l < [dict get $device l_min] - 1e-9 || $l > [dict get $device l_max] + 1e-9} {
            error "[format %.4g $value] Ohm needs l = [::gyre::show $l] um of [dict get $device name], outside the kit's [dict get $device l_min] to [dict get $device l_max] um"
        }
        set drawn [expr {$folder eq {} ? {} : [lindex [passive_values $kit $model [list [list $w $l]] $folder] 0]}]
        return [dict create w $w l $l count 1 value $drawn]
    }
    set a [dict get $fit a]
    set b [dict get $fit b]
    set side_max [expr {min([dict get $device w_max], [dict get $device l_max])}]
    set largest [expr {$a * $side_max ** 2 + $b * $side_max}]
    set count [expr {int(ceil($value / $largest - 1e-9))}]
    set share [expr {$value / $count}]
    set side [expr {(-$b + sqrt($b * $b + 4 * $a * $share)) / (2 * $a)}]
    set side [expr {round($side / $grid) * $grid}]
    if {$side < [dict get $device w_min] - 1e-9} {
        error "[format %.4g $value] F needs a [::gyre::show $side] um square of [dict get $device name], under the kit's [dict get $device w_min] um"
    }
    set drawn [expr {$folder eq {} ? {} : $count * [lindex [passive_values $kit $model [list [list $side $side]] $folder] 0]}]
    return [dict create w $side l $side count $count value $drawn]
}

# The current each transistor's own bias network gives it in the migrated design, from the topology's
# 'fed' map: the reference, a mirror of another device (by count times W/L), a share of another's
# current, or the same current as another
proc ::gyre::migrate::given {fed sizes ibias name {depth 0}} {
    if {$depth > 10} {
        error "the topology's current map loops at $name"
    }
    if {![dict exists $fed $name]} {
        error "the topology says nothing of where the current of $name comes from"
    }
    set how [dict get $fed $name]
    set entry [dict get $sizes $name]
    switch -- [lindex $how 0] {
        reference {
            return $ibias
        }
        mirror {
            set other [dict get $sizes [lindex $how 1]]
            set scale [expr {([dict get $entry count] * double([dict get $entry w]) / [dict get $entry l]) / \
                ([dict get $other count] * double([dict get $other w]) / [dict get $other l])}]
            return [expr {[given $fed $sizes $ibias [lindex $how 1] [incr depth]] * $scale}]
        }
        share {
            return [expr {[given $fed $sizes $ibias [lindex $how 1] [incr depth]] / double([lindex $how 2])}]
        }
        same {
            return [given $fed $sizes $ibias [lindex $how 1] [incr depth]]
        }
        default {
            error "the topology feeds $name in a way we don't know: $how"
        }
    }
}

# The row of largest mirror error magnitude; the first of equals
proc ::gyre::migrate::worst_mirror {rows} {
    set best {}
    foreach row $rows {
        if {![dict exists $row mirror_error]} {
            continue
        }
        if {$best eq {} || abs([dict get $row mirror_error]) > abs([dict get $best mirror_error])} {
            set best $row
        }
    }
    if {$best eq {}} {
        error "no device has a mirror error to pick the worst of"
    }
    return $best
}

# The whole migration of one sizes file. Returns {rows passives ibias text}, where text is the new
# sizes file, and writes nothing.
proc ::gyre::migrate::run {from to path {folder {}}} {
    if {$folder eq {}} {
        set folder [file join $::gyre::home runs migrate]
    }
    set source_kit [::gyre::kit::load $from]
    set target_kit [::gyre::kit::load $to]
    set sizes [::gyre::sizes::read $path]
    if {[dict get $sizes kit] ne $from} {
        error "$path is sized for kit '[dict get $sizes kit]', not '$from'"
    }
    set topology [::gyre::design::topology]
    set fed [dict get $topology fed]

    # Each transistor's target model and both kits' tables first, so that a missing table stops the
    # migration before any run
    set transistors {}
    foreach name [dict get $sizes order] {
        set entry [dict get $sizes devices $name]
        set device [::gyre::kit::device $source_kit [dict get $entry model]]
        if {[dict get $device kind] ne "mos"} {
            continue
        }
        set model [lindex [::gyre::kit::devices $target_kit mos [dict get $device type]] 0]
        set tables {}
        foreach kitname [list $from $to] device_model [list [dict get $entry model] $model] {
            if {[catch {::gyre::table::load $kitname $device_model [dict get $entry l]} table]} {
                error "$name: $table"
            }
            lappend tables $table
        }
        dict set transistors $name [list $model {*}$tables]
    }

    # Source op-point at tt_27, each device's current averaged over its copies
    ::gyre::design::netlisted $path
    set report [::gyre::regions $from tt_27 0 [dict create sizes $path folder [file join $folder source]]]
    set currents {}
    foreach row [dict get $report rows] {
        dict lappend currents [dict get $row base] [dict get $row id]
    }

    # Each device's VGS-VTH by lookup, held against the region that the topology aims it at
    set looked {}
    set drawn_currents {}
    dict for {name tables} $transistors {
        set entry [dict get $sizes devices $name]
        set source [lindex $tables 1]
        set values [dict get $currents $name]
        set id_old [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        if {[catch {::gyre::table::overdrive $source [expr {$id_old * [dict get $entry l] / [dict get $entry w]}]} v]} {
            error "$name: $v"
        }
        dict set looked $name $v
        dict set drawn_currents $name $id_old
    }
    set wrong [off_aim [dict get $topology regions] $looked]
    if {$wrong ne {}} {
        error "$path: $wrong; nothing written"
    }

    set rows {}
    set new {}
    dict for {name tables} $transistors {
        set entry [dict get $sizes devices $name]
        lassign $tables model source target
        set l [dict get $entry l]
        set id_old [dict get $drawn_currents $name]
        set v [dict get $looked $name]
        lassign [classify $v] region warn
        set result [carry $name $v $id_old $l $source $target]
        if {$warn} {
            lassign [other_width $v $id_old $l $source $target] other other_w
            dict set result other_branch $other
            dict set result other_w $other_w
        }
        set drawn [::gyre::kit::legalise $target_kit $model [dict get $result w] [dict get $entry nf]]
        dict set new $name [dict create model $model w [dict get $drawn w] l $l nf [dict get $drawn nf] count [dict get $entry count]]
        lappend rows [dict merge $result [dict create name $name model $model region $region warn $warn v $v l $l \
            id_old $id_old ratio_old [expr {[dict get $entry w] / $l}] count [dict get $entry count]]]
    }

    # Matched groups: a pair takes its first device's sizes on an even finger count, a family its first
    # device's unit, so the rounding column holds what the groups changed as well
    set new [dict get [::gyre::groups::legalise $target_kit [dict create devices $new] $topology] devices]
    set rows [lmap row $rows {
        set entry [dict get $new [dict get $row name]]
        dict merge $row [dict create w [dict get $entry w] nf [dict get $entry nf] ratio_new [expr {[dict get $entry w] / [dict get $entry l]}] \
            rounding [expr {[dict get $entry w] / [dict get $row w] - 1}]]
    }]

    # The reference device sets the new reference current, and every other device is held against
    # the current its own mirror will give it
    set reference {}
    dict for {name how} $fed {
        if {[lindex $how 0] eq "reference"} {
            set reference $name
        }
    }
    set ibias {}
    foreach row $rows {
        if {[dict get $row name] eq $reference} {
            set ibias [expr {[dict get $row id_target] * [dict get $row count]}]
        }
    }
    if {$ibias eq {}} {
        error "no transistor of $path is the topology's reference ($reference)"
    }
    set rows [lmap row $rows {
        set mine [expr {[dict get $row id_target] * [dict get $row count]}]
        set theirs [given $fed $new $ibias [dict get $row name]]
        dict merge $row [dict create mirror_current $theirs mirror_error [expr {$mine / $theirs - 1}]]
    }]

    # Passives keep their values, drawn in the target kit
    set passives {}
    foreach name [dict get $sizes order] {
        set entry [dict get $sizes devices $name]
        set device [::gyre::kit::device $source_kit [dict get $entry model]]
        set kind [dict get $device kind]
        if {$kind eq "mos"} {
            continue
        }
        set model [lindex [::gyre::kit::devices $target_kit $kind] 0]
        set value [expr {[dict get $entry count] * [lindex [passive_values $source_kit [dict get $entry model] \
            [list [list [dict get $entry w] [dict get $entry l]]] [file join $folder passives]] 0]}]
        set drawn [passive $target_kit $model $value [dict get $entry w] [file join $folder passives]]
        dict set new $name [dict create model $model w [dict get $drawn w] l [dict get $drawn l] nf 1 count [dict get $drawn count]]
        lappend passives [dict create name $name model $model value_old $value value_new [dict get $drawn value] \
            w [dict get $drawn w] l [dict get $drawn l] count [dict get $drawn count]]
    }

    set width [tcl::mathfunc::max 6 {*}[lmap name [dict keys $new] {string length [dict get $new $name model]}]]
    set lines [list "# written by bin/gyre migrate $from $to $path" "kit $to" "source [::gyre::relative [file normalize $path]]" \
        "ibias [format %.4g [expr {$ibias * 1e6}]]u" \
        [format "%-9s %-*s %-9s %-6s %-3s %s" instance $width model w l nf count]]
    foreach name [dict get $sizes order] {
        set entry [dict get $new $name]
        lappend lines [format "%-9s %-*s %-9s %-6s %-3d %d" $name $width [dict get $entry model] [::gyre::show [dict get $entry w]] \
            [::gyre::show [dict get $entry l]] [dict get $entry nf] [dict get $entry count]]
    }
    return [dict create rows $rows passives $passives ibias $ibias text [join $lines \n]\n]
}

# The report: one row a transistor, then the passives and the worst mirror error
proc ::gyre::migrate::report {result} {
    set lines [list [format "%-4s %-6s %8s %7s %7s %7s %9s %10s %8s %8s %7s %8s %8s" device region "VGS-VTH" Kp \
        "gm/ID o" "gm/ID n" "ID_old" "ID_target" "W/L old" "W/L new" rounding "mirror" "error"]]
    lappend lines [format "%-4s %-6s %8s %7s %7s %7s %9s %10s %8s %8s %7s %8s %8s" "" "" "(mV)" "" "(1/V)" "(1/V)" "(uA)" "(uA)" "" "" "(%)" "(uA)" "(%)"]
    foreach row [dict get $result rows] {
        dict with row {}
        lappend lines [format "%-4s %-6s %+8.1f %7.3f %7.2f %7.2f %9.4f %10.4f %8.2f %8.2f %+7.2f %8.4f %+8.1f" $name $region \
            [expr {$v * 1e3}] $kp $gm_id_old $gm_id_new [expr {$id_old * 1e6}] [expr {$id_target * 1e6}] $ratio_old $ratio_new \
            [expr {$rounding * 100}] [expr {$mirror_current / $count * 1e6}] [expr {$mirror_error * 100}]]
        if {$warn} {
            set chosen [expr {[dict get $row w] / (1 + $rounding)}]
            lappend lines [format "     within 50 mV of 0: W %.3f um by the %s branch, %.3f um (W/L %.2f, %.2f times) by the %s branch" \
                $chosen $region $other_w [expr {$other_w / [dict get $row l]}] [expr {$other_w / $chosen}] $other_branch]
        }
    }
    foreach passive [dict get $result passives] {
        dict with passive {}
        lappend lines "$name: [format %.4g $value_old] kept as $count x [::gyre::show $w] x [::gyre::show $l] um of $model, [format %.4g $value_new] ([format %+.2f [expr {100 * ($value_new / $value_old - 1)}]] %)"
    }
    set worst [worst_mirror [dict get $result rows]]
    lappend lines "reference current [format %.4g [expr {[dict get $result ibias] * 1e6}]] uA; worst mirror error [format %+.1f [expr {100 * [dict get $worst mirror_error]}]] % at [dict get $worst name]"
    return $lines
}
