# Unit-transistor tables: sweeps, thresholds, lookups and the weak-inversion fit

namespace eval ::gyre::table {
    variable columns {vgs id gm gds gm_id vgs_vth}
    variable density 100e-9
    variable vds 1.65
    variable vgs_max 2.5
    variable step 0.005
    variable corner tt_27
    variable window {-0.25 -0.05}
    variable relative 1e-3
}

# Every L of every transistor in the designs' sizes files, and 0.5 um as the short end of the kits' range
proc ::gyre::table::lengths {} {
    set lengths {0.5}
    foreach path [glob -nocomplain -directory [file join $::gyre::home designs] */*.sizes] {
        set sizes [::gyre::sizes::read $path]
        set kit [::gyre::kit::load [dict get $sizes kit]]
        dict for {instance entry} [dict get $sizes devices] {
            if {[dict get [::gyre::kit::device $kit [dict get $entry model]] kind] eq "mos"} {
                lappend lengths [expr {double([dict get $entry l])}]
            }
        }
    }
    return [lsort -real -unique $lengths]
}

proc ::gyre::table::path {kitname model l} {
    return [file join $::gyre::home tables $kitname ${model}_[::gyre::show $l].csv]
}

# A sweep deck of one device at |VDS| = 1.65 V, VSB = 0, |VGS| from 0 to 2.5 V
proc ::gyre::table::deck {kit model w l nf} {
    variable vds
    variable vgs_max
    variable step
    variable corner
    set device [::gyre::kit::device $kit $model]
    if {[dict get $device kind] ne "mos"} {
        error "[dict get $device name] of kit '[dict get $kit name]' is not a transistor"
    }
    set sign [expr {[dict get $device type] eq "pmos" ? -1 : 1}]
    set probe @[::gyre::kit::probe $kit $model x1]
    set vectors [list i(vd) $probe\[gm\] $probe\[gds\] $probe\[vth\]]
    # ngspice's default abstol of 1 pA leaves sub-nA sweep points up to 1 % off an operating point at the
    # same bias, so the sweep converges to 1e-16 A
    set body [list "* sweep of $model, W [::gyre::show $w] um, L [::gyre::show $l] um, $nf fingers" \
        ".option abstol=1e-16 reltol=1e-6" \
        "vd d 0 [expr {$sign * $vds}]" "vg g 0 0" \
        [::gyre::kit::transistor $kit $model x1 {d g 0 0} $w $l $nf] \
        .control "save [join $vectors]" \
        "dc vg 0 [expr {$sign * $vgs_max}] [expr {$sign * $step}]" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata sweep.txt [join $vectors]" \
        "let points = length(i(vd))" "print points" .endc .end]
    return [::gyre::runner::compose $kit $corner [join $body \n]]
}

# Run sweeps, one job each: a list of {name kit model w l nf folder}. Returns name -> columns (magnitudes)
proc ::gyre::table::sweep {requests {parallel 0}} {
    set jobs {}
    foreach request $requests {
        dict with request {}
        lappend jobs [dict create name $name folder $folder kit $kit figures points \
            deck [deck $kit $model $w $l $nf]]
    }
    set results [::gyre::runner::run $jobs $parallel]
    set out {}
    foreach request $requests {
        set name [dict get $request name]
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "sweep $name failed: [dict get $result reason] (see [dict get $result folder]/run.log)"
        }
        dict set out $name [read_sweep [file join [dict get $result folder] sweep.txt]]
    }
    return $out
}

# ngspice's wrdata columns: VGS, ID, gm, gds and the model's vth, as magnitudes
proc ::gyre::table::read_sweep {path} {
    if {![file isfile $path]} {
        error "$path: no sweep data"
    }
    set columns {vgs id gm gds vth}
    foreach name $columns {
        set $name {}
    }
    set number 0
    foreach line [split [::gyre::slurp $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$number == 1 || ![llength $words]} {
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$path:$number: [llength $words] columns, expected [llength $columns]"
        }
        foreach name $columns word $words {
            if {![string is double -strict $word] || [string tolower $word] in {nan inf -inf}} {
                error "$path:$number: '$word' is not a number"
            }
            lappend $name [expr {abs($word)}]
        }
    }
    if {[llength $vgs] < 3} {
        error "$path: [llength $vgs] points, too few for a sweep"
    }
    return [dict create vgs $vgs id $id gm $gm gds $gds vth $vth]
}

# The |VGS| at which ID L/W reaches 100 nA, by log-linear interpolation from the sweep's lowest current up
proc ::gyre::table::threshold {vgs id w l} {
    variable density
    set target [expr {$density * $w / $l}]
    set start [lowest $id]
    if {[lindex $id $start] >= $target} {
        error "threshold undecided: the sweep's lowest current [format %.3g [lindex $id $start]] A is already at ID L/W = 100 nA"
    }
    for {set index $start} {$index < [llength $id] - 1} {incr index} {
        set low [lindex $id $index]
        set high [lindex $id $index+1]
        if {$low < $target && $high >= $target} {
            set fraction [expr {log($target / $low) / log($high / $low)}]
            set v0 [lindex $vgs $index]
            return [expr {$v0 + $fraction * ([lindex $vgs $index+1] - $v0)}]
        }
    }
    error "threshold undecided: the sweep never reaches ID L/W = 100 nA (largest current [format %.3g [lindex $id end]] A)"
}

proc ::gyre::table::lowest {values} {
    set best 0
    set index 0
    foreach value $values {
        if {$value < [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# A table from a unit sweep: rows, the constant-current threshold and the model's vth at that bias
proc ::gyre::table::from_sweep {columns kitname model w l} {
    dict with columns {}
    set vt [threshold $vgs $id $w $l]
    set rows {}
    foreach v $vgs i $id g $gm o $gds {
        if {$i <= 0} {
            error "$kitname $model: a current of $i A at |VGS| = $v V"
        }
        lappend rows [list $v $i $g $o [expr {$g / $i}] [expr {$v - $vt}]]
    }
    set meta [dict create kit $kitname device $model w [::gyre::show $w] l [::gyre::show $l] \
        vth [format %.6f $vt] vth_model [format %.6f [interpolate $vgs $vth $vt]]]
    return [dict create meta $meta rows $rows]
}

proc ::gyre::table::interpolate {xs ys x} {
    for {set index 0} {$index < [llength $xs] - 1} {incr index} {
        set x0 [lindex $xs $index]
        set x1 [lindex $xs $index+1]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys $index]
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ([lindex $ys $index+1] - $y0)}]
        }
    }
    error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
}

proc ::gyre::table::write {table path command} {
    variable columns
    set lines [list "# written by $command"]
    dict for {key value} [dict get $table meta] {
        lappend lines "# $key = $value"
    }
    lappend lines [join $columns ,]
    foreach row [dict get $table rows] {
        lassign $row v i g o ratio overdrive
        lappend lines [format "%.3f,%.6e,%.6e,%.6e,%.6e,%.6f" $v $i $g $o $ratio $overdrive]
    }
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $path
    return $path
}

# The lengths at which a kit's device has a committed unit table
proc ::gyre::table::tabulated {kitname model} {
    set lengths {}
    foreach path [glob -nocomplain -directory [file join $::gyre::home tables $kitname] ${model}_*.csv] {
        set text [string range [file rootname [file tail $path]] [string length ${model}_] end]
        if {[string is double -strict $text]} {
            lappend lengths $text
        }
    }
    return [lsort -real $lengths]
}

# The unit table of a kit's device at one L, or an error that names the lengths there are and the
# command that adds another
proc ::gyre::table::load {kitname model l} {
    set path [path $kitname $model $l]
    if {![file isfile $path]} {
        set lengths [tabulated $kitname $model]
        set have [expr {[llength $lengths] ? "L = [join $lengths {, }] um" : "no L at all"}]
        error "$model of kit '$kitname' has no unit table at L = [::gyre::show $l] um (it has $have); add one with bin/gyre characterise $kitname $model -l [::gyre::show $l]"
    }
    return [read $path]
}

# Read a table; every problem stops the read with FILE:LINE
proc ::gyre::table::read {path} {
    variable columns
    if {![file isfile $path]} {
        error "$path: no such table"
    }
    set meta {}
    set header {}
    set rows {}
    set number 0
    foreach line [split [::gyre::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
                dict set meta $key $value
            }
            continue
        }
        set fields [split $line ,]
        if {$header eq {}} {
            set header $fields
            foreach column $columns {
                if {$column ni $header} {
                    error "$path:$number: the header has no column '$column' (it has [join $header {, }])"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach column $columns {
            set field [string trim [lindex $fields [lsearch -exact $header $column]]]
            if {![string is double -strict $field] || [string tolower $field] in {nan inf -inf}} {
                error "$path:$number: $column '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        if {[llength $rows] && [lindex $row 5] <= [lindex $rows end 5]} {
            error "$path:$number: VGS-VTH does not rise"
        }
        if {[lindex $row 1] <= 0} {
            error "$path:$number: a current of [lindex $row 1] A"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] rows, too few for a table"
    }
    return [dict create meta $meta rows $rows file $path]
}

# One column of a table, by name
proc ::gyre::table::column {table name} {
    variable columns
    set index [lsearch -exact $columns $name]
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

proc ::gyre::table::describe {table} {
    if {[dict exists $table file]} {
        return [dict get $table file]
    }
    return "the table"
}

# The unit current at VGS-VTH = v, interpolated in ln ID; outside the table is an error
proc ::gyre::table::current {table v} {
    set overdrive [column $table vgs_vth]
    if {$v < [lindex $overdrive 0] || $v > [lindex $overdrive end]} {
        error "VGS-VTH = [format %+.4f $v] V lies outside [describe $table] ([format %+.4f [lindex $overdrive 0]] to [format %+.4f [lindex $overdrive end]] V)"
    }
    set logs [lmap i [column $table id] {expr {log($i)}}]
    return [expr {exp([interpolate $overdrive $logs $v])}]
}

# gm/ID at VGS-VTH = v
proc ::gyre::table::gm_id {table v} {
    set overdrive [column $table vgs_vth]
    if {$v < [lindex $overdrive 0] || $v > [lindex $overdrive end]} {
        error "VGS-VTH = [format %+.4f $v] V lies outside [describe $table]"
    }
    return [interpolate $overdrive [column $table gm_id] $v]
}

# The VGS-VTH at which the unit current equals a device's ID L/W. The table is walked down from its top,
# so a flat leakage floor at the bottom of a sweep does not matter unless the current lies in it. A current
# outside the table, or where the table does not rise, is an error, never a clamp.
proc ::gyre::table::overdrive {table unit_current} {
    if {![string is double -strict $unit_current] || $unit_current <= 0} {
        error "ID L/W must be a positive current, not '$unit_current'"
    }
    set id [column $table id]
    set overdrive [column $table vgs_vth]
    set low [lindex $id [lowest $id]]
    set high [lindex $id end]
    if {$unit_current < $low || $unit_current > $high} {
        error "ID L/W = [format %.4g $unit_current] A lies outside [describe $table] ([format %.4g $low] to [format %.4g $high] A)"
    }
    for {set index [expr {[llength $id] - 2}]} {$index >= 0} {incr index -1} {
        set i0 [lindex $id $index]
        set i1 [lindex $id $index+1]
        if {$i1 <= $i0} {
            error "ID L/W = [format %.4g $unit_current] A lies where [describe $table] does not rise (VGS-VTH = [format %+.4f [lindex $overdrive $index+1]] V)"
        }
        if {$unit_current >= $i0} {
            set fraction [expr {log($unit_current / $i0) / log($i1 / $i0)}]
            set v0 [lindex $overdrive $index]
            return [expr {$v0 + $fraction * ([lindex $overdrive $index+1] - $v0)}]
        }
    }
    error "ID L/W = [format %.4g $unit_current] A lies below the rising part of [describe $table]"
}

# The VGS-VTH at which gm/ID falls to a given value, on the falling side above the table's largest gm/ID.
# A gm/ID above that largest value can't be reached at any bias, and is an error.
proc ::gyre::table::overdrive_at_gm_id {table target} {
    if {![string is double -strict $target] || $target <= 0} {
        error "gm/ID must be a positive number, not '$target'"
    }
    set ratios [column $table gm_id]
    set overdrive [column $table vgs_vth]
    set peak [tcl::mathfunc::max {*}$ratios]
    if {$target > $peak} {
        error "gm/ID = [format %.2f $target] /V lies above the largest gm/ID of [describe $table], [format %.2f $peak] /V"
    }
    set start [lsearch -exact -real $ratios $peak]
    for {set index $start} {$index < [llength $ratios] - 1} {incr index} {
        set g0 [lindex $ratios $index]
        set g1 [lindex $ratios $index+1]
        if {$target <= $g0 && $target >= $g1} {
            if {$g0 == $g1} {
                return [lindex $overdrive $index]
            }
            set v0 [lindex $overdrive $index]
            return [expr {$v0 + ($g0 - $target) / ($g0 - $g1) * ([lindex $overdrive $index+1] - $v0)}]
        }
    }
    error "gm/ID = [format %.2f $target] /V lies below the smallest gm/ID of [describe $table], [format %.2f [lindex $ratios end]] /V"
}

# n and I0 of ID = I0 exp(v/(n VT)), least squares of ln ID over the weak-inversion window
proc ::gyre::table::fit {table {celsius 27}} {
    variable window
    lassign $window from to
    set xs {}
    set ys {}
    foreach v [column $table vgs_vth] i [column $table id] {
        if {$v >= $from - 1e-9 && $v <= $to + 1e-9} {
            lappend xs $v
            lappend ys [expr {log($i)}]
        }
    }
    set count [llength $xs]
    if {$count < 5} {
        error "[describe $table] has $count points between [expr {int($from * 1000)}] and [expr {int($to * 1000)}] mV, too few to fit n"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$slope <= 0} {
        error "[describe $table] falls over the weak-inversion window, so n can't be fitted"
    }
    set vt [thermal $celsius]
    return [dict create n [expr {1.0 / ($slope * $vt)}] i0 [expr {exp($intercept)}] points $count]
}

# kT/q
proc ::gyre::table::thermal {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

# The Kp ratio of equation (2): the target kit's unit current over the source kit's at the same VGS-VTH
proc ::gyre::table::kp_ratio {target source v} {
    return [expr {[current $target $v] / [current $source $v]}]
}

proc ::gyre::table::peak_gm_id {table} {
    return [tcl::mathfunc::max {*}[column $table gm_id]]
}

# Differences between two tables beyond 0.1 %: metadata, shape and every value. VGS-VTH is held to
# 0.1 % of the threshold, because near zero a relative bar means nothing.
proc ::gyre::table::differences {committed fresh} {
    variable relative
    variable columns
    set found {}
    foreach key {vth vth_model} {
        set a [dict get $committed meta $key]
        set b [dict get $fresh meta $key]
        if {abs($a - $b) > $relative * max(abs($a), abs($b))} {
            lappend found "$key $a against $b"
        }
    }
    set rows_a [dict get $committed rows]
    set rows_b [dict get $fresh rows]
    if {[llength $rows_a] != [llength $rows_b]} {
        return [lappend found "[llength $rows_a] rows against [llength $rows_b]"]
    }
    set scale [expr {$relative * abs([dict get $committed meta vth])}]
    foreach column $columns {
        set index [lsearch -exact $columns $column]
        set floor [expr {1e-6 * [tcl::mathfunc::max {*}[lmap row $rows_a {expr {abs([lindex $row $index])}}]]}]
        foreach a [lmap row $rows_a {lindex $row $index}] b [lmap row $rows_b {lindex $row $index}] \
                v [lmap row $rows_a {lindex $row 0}] {
            set bar [expr {$column eq "vgs_vth" ? $scale : max($relative * max(abs($a), abs($b)), $floor)}]
            if {abs($a - $b) > $bar} {
                lappend found "$column at |VGS| = $v V: $a against $b"
                break
            }
        }
    }
    return $found
}
