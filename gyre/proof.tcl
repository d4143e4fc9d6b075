# The width proof: devices of other widths against the unit tables, in their own kit and across kits

namespace eval ::gyre::proof {
    variable bar 0.10
    variable spread 0.15
    variable same {-0.1 0.2}
    # type, VGS-VTH and the longest L at which the point is taken
    variable across {nmos -0.1 100 nmos 0.2 1 pmos 0.2 100 pmos 0.3 100}
    variable source ihp-sg13g2
    variable target sky130
    variable shapes {WL0.5 0.5 0 WL4 4 0 WL20 20 0 WL4x4 4 4}
}

# Proof devices of one kit, model and L: W/L of 0.5, 4 and 20 on the fewest legal fingers, and W/L = 4
# on four fingers. Returns {devices skipped}, where skipped holds the reason for each device not run.
proc ::gyre::proof::devices {kit model l} {
    variable shapes
    set device [::gyre::kit::device $kit $model]
    set grid [dict get $kit grid]
    set low [dict get $device finger_min]
    set high [dict get $device finger_max]
    set chosen {}
    set skipped {}
    foreach {label ratio fingers} $shapes {
        set w [expr {round($ratio * $l / $grid) * $grid}]
        if {$fingers == 0} {
            set fingers [expr {max(1, int(ceil($w / $high - 1e-9)))}]
        }
        set finger [expr {$w / $fingers}]
        if {$finger < $low - 1e-9 || $finger > $high + 1e-9} {
            lappend skipped "$label at L = [::gyre::show $l] um: fingers of [::gyre::show $finger] um lie outside the kit's $low to $high um"
            continue
        }
        if {abs($finger / $grid - round($finger / $grid)) > 1e-6} {
            lappend skipped "$label at L = [::gyre::show $l] um: fingers of [::gyre::show $finger] um are off the $grid um grid"
            continue
        }
        set twin {}
        foreach other $chosen {
            if {[dict get $other w] == $w && [dict get $other nf] == $fingers} {
                set twin [dict get $other label]
            }
        }
        if {$twin ne {}} {
            lappend skipped "$label at L = [::gyre::show $l] um: the same device as $twin ([::gyre::show $w] um on $fingers fingers)"
            continue
        }
        lappend chosen [dict create label $label w $w nf $fingers]
    }
    return [list $chosen $skipped]
}

proc ::gyre::proof::name {kind kitname model l label v} {
    set prefix [expr {$kind eq "cross" ? "proof_cross" : "proof"}]
    return ${prefix}_${kitname}_${model}_L[::gyre::show $l]_${label}_[format %+.0f [expr {$v * 1000}]]mV
}

# One point: the device's current at its own VGS-VTH against a prediction
proc ::gyre::proof::point {kind kitname model l label w nf v measured predicted {kp {}}} {
    variable spread
    set error [expr {$measured / $predicted - 1.0}]
    set ok [within $error]
    set reason ""
    if {!$ok} {
        set reason "[format %+.1f [expr {100 * $error}]] % against the [expr {$kind eq "cross" ? "cross-kit" : "table's"}] prediction"
    }
    if {$kp ne {} && abs($kp - 1.0) < $spread} {
        set ok 0
        set reason "the Kp ratio is [format %.3f $kp], closer to 1 than [expr {round($spread * 100)}] %, so the point can't tell the ratio from its inverse"
    }
    return [dict create name [name $kind $kitname $model $l $label $v] kind $kind kit $kitname model $model \
        l $l label $label w $w nf $nf v $v measured $measured predicted $predicted error $error kp $kp \
        ok $ok reason $reason]
}

# The 10 % bar, inclusive
proc ::gyre::proof::within {error} {
    variable bar
    return [expr {abs($error) <= $bar + 1e-12}]
}

# The point of largest error magnitude; the first of equals
proc ::gyre::proof::worst {points} {
    if {![llength $points]} {
        error "no points to pick the worst of"
    }
    set best [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {abs([dict get $point error]) > abs([dict get $best error])} {
            set best $point
        }
    }
    return $best
}

# The device's current at VGS-VTH = v, with its own threshold from its own sweep
proc ::gyre::proof::measured {columns kitname model w l v} {
    return [::gyre::table::current [::gyre::table::from_sweep $columns $kitname $model $w $l] $v]
}

# Rows gyre:miss:NAME of signoff/pending
proc ::gyre::proof::listed {} {
    set path [file join $::gyre::home signoff pending]
    if {![file isfile $path]} {
        error "$path: no list of open items"
    }
    set names {}
    foreach line [split [::gyre::slurp $path] \n] {
        if {[regexp {^gyre:miss:(proof_\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Each point against the listed misses: pass, miss (a listed miss), or a failure named by its kind
# (same, cross), and stale for a listed point that passes or that the proof does not have
proc ::gyre::proof::judge {points listed} {
    set verdicts {}
    set failures {}
    foreach point $points {
        set name [dict get $point name]
        set known [expr {$name in $listed}]
        if {[dict get $point ok]} {
            set status [expr {$known ? "stale" : "pass"}]
        } else {
            set status [expr {$known ? "miss" : [dict get $point kind]}]
        }
        dict set verdicts $name $status
        if {$status ni {pass miss}} {
            dict lappend failures $status $name
        }
    }
    foreach name $listed {
        if {![dict exists $verdicts $name]} {
            dict lappend failures stale $name
        }
    }
    return [list $verdicts $failures]
}

# Simulate every proof device and judge every point. Returns {points skipped}.
proc ::gyre::proof::run {{parallel 0}} {
    variable same
    variable across
    variable source
    variable target
    set lengths [::gyre::table::lengths]
    set requests {}
    set skipped {}
    foreach kitname [list $source $target] {
        set kit [::gyre::kit::load $kitname]
        foreach model [::gyre::kit::devices $kit mos] {
            foreach l $lengths {
                lassign [devices $kit $model $l] chosen reasons
                foreach reason $reasons {
                    lappend skipped "$kitname $model $reason"
                }
                foreach shape $chosen {
                    set label [dict get $shape label]
                    lappend requests [dict create name $kitname/$model/[::gyre::show $l]/$label kit $kit model $model \
                        w [dict get $shape w] l $l nf [dict get $shape nf] label $label \
                        folder [file join $::gyre::home runs proof $kitname ${model}_[::gyre::show $l]_$label]]
                }
            }
        }
    }
    set sweeps [::gyre::table::sweep [lmap request $requests {dict remove $request label}] $parallel]

    set points {}
    set source_kit [::gyre::kit::load $source]
    foreach request $requests {
        dict with request {}
        set kitname [dict get $kit name]
        set columns [dict get $sweeps $name]
        set unit [::gyre::table::read [::gyre::table::path $kitname $model $l]]
        set ratio [expr {$w / $l}]
        foreach v $same {
            set predicted [expr {[::gyre::table::current $unit $v] * $ratio}]
            lappend points [point same $kitname $model $l $label $w $nf $v [measured $columns $kitname $model $w $l $v] $predicted]
        }
        if {$kitname ne $target} {
            continue
        }
        set type [dict get [::gyre::kit::device $kit $model] type]
        set counterpart [lindex [::gyre::kit::devices $source_kit mos $type] 0]
        set other [::gyre::table::read [::gyre::table::path $source $counterpart $l]]
        foreach {kind v longest} $across {
            if {$kind ne $type || $l > $longest + 1e-9} {
                continue
            }
            set kp [::gyre::table::kp_ratio $unit $other $v]
            set predicted [expr {$kp * [::gyre::table::current $other $v] * $ratio}]
            lappend points [point cross $kitname $model $l $label $w $nf $v [measured $columns $kitname $model $w $l $v] $predicted $kp]
        }
    }
    return [list $points $skipped]
}

# The error over width and L of one kit and device, in percent; a star marks a miss
proc ::gyre::proof::map {points kitname model kind} {
    variable shapes
    set keys {}
    set cells {}
    foreach point $points {
        if {[dict get $point kind] ne $kind || [dict get $point kit] ne $kitname || [dict get $point model] ne $model} {
            continue
        }
        set order [lsearch -exact $shapes [dict get $point label]]
        set key [list $order [dict get $point v] "[dict get $point label] [format %+.0f [expr {1000 * [dict get $point v]}]]"]
        if {$key ni $keys} {
            lappend keys $key
        }
        set cell [format %+.1f [expr {100 * [dict get $point error]}]]
        if {![dict get $point ok]} {
            append cell *
        }
        dict set cells [::gyre::show [dict get $point l]] [lindex $key 2] $cell
    }
    if {![llength $keys]} {
        return {}
    }
    set keys [lmap key [lsort -integer -index 0 [lsort -real -index 1 $keys]] {lindex $key 2}]
    set title [expr {$kind eq "cross" ? "against the IHP table times the Kp ratio times W/L" : "against ID_unit times W/L"}]
    set lines [list "$kitname $model: ID at its own VGS-VTH $title, error in %"]
    lappend lines [format %-8s "L (um)"][join [lmap key $keys {format %12s $key}] ""]
    foreach l [lsort -real [dict keys $cells]] {
        set line [format %-8s $l]
        foreach key $keys {
            append line [format %12s [expr {[dict exists $cells $l $key] ? [dict get $cells $l $key] : "-"}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
