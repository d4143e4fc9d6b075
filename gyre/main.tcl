# Command line of gyre

namespace eval ::gyre {
    variable benches {
        op     {iq_ua}
        ac     {gain_db ugb_khz pm_deg}
        offset {vos_mv}
        psrr   {psrr_db}
        noise  {vn_nv}
    }
    variable usage {usage:
  gyre sizes SIZES                       read and check a sizes file
  gyre schematic KIT SIZES               write the kit's xschem schematic of the amplifier
  gyre figures KIT [-corner C] [-j N]    run the benches on the netlisted amplifier, print their figures
  gyre regions KIT [-corner C]           op-point and region of every device of the amplifier}
}

proc ::gyre::main {argv} {
    variable usage
    set argv [lassign $argv command]
    if {[catch {
        switch -- $command {
            sizes     { cmd_sizes {*}$argv }
            schematic { cmd_schematic {*}$argv }
            figures   { cmd_figures {*}$argv }
            regions   { cmd_regions {*}$argv }
            default   { error $usage }
        }
    } message]} {
        puts stderr "gyre: $message"
        return 1
    }
    return $message
}

proc ::gyre::options {argv defaults} {
    set options $defaults
    while {[llength $argv]} {
        set argv [lassign $argv name value]
        set key [string trimleft $name -]
        if {![string match -* $name] || ![dict exists $defaults $key] || $value eq ""} {
            error "unknown option or missing value: $name"
        }
        dict set options $key $value
    }
    return $options
}

proc ::gyre::cmd_sizes {path} {
    set sizes [sizes::read $path]
    puts "$path: kit [dict get $sizes kit], [llength [dict get $sizes order]] devices, ibias [dict get $sizes ibias] A"
    return 0
}

proc ::gyre::cmd_schematic {kitname path args} {
    set kit [kit::load $kitname]
    set sizes [sizes::read $path]
    set topology [source [file join [file dirname $path] topology.tcl]]
    set options [options $args [list out [file join [file dirname $path] $kitname [dict get $topology cell].sch]]]
    puts "wrote [schematic::write $kit $sizes $topology [dict get $options out]]"
    return 0
}

# Bench decks netlisted by xschem, run at one corner by our own runner
proc ::gyre::cmd_figures {kitname args} {
    variable home
    variable benches
    set options [options $args [list corner tt_27 j 0]]
    set kit [kit::load $kitname]
    set corner [dict get $options corner]
    set netlist [file join $home build netlist $kitname miller_opamp.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist: run make first"
    }
    set jobs {}
    dict for {bench wanted} $benches {
        set path [file join $home build benches $kitname $bench.spice]
        if {![file isfile $path]} {
            error "no bench deck $path: run make first"
        }
        set deck [runner::compose $kit $corner [slurp $path] {} [list $netlist]]
        lappend jobs [dict create name $bench folder [file join $home runs figures $kitname $corner $bench] \
            kit $kit deck $deck figures $wanted]
    }
    set results [runner::run $jobs [dict get $options j]]
    set failed 0
    puts [format "%-16s %12s   %s" "figure ($corner)" value "run folder"]
    dict for {bench result} $results {
        if {![dict get $result ok]} {
            puts "$bench: failed: [dict get $result reason] (see [dict get $result folder]/run.log)"
            incr failed
            continue
        }
        foreach name [dict get $benches $bench] {
            puts [format "%-16s %12.4g   %s" $bench.$name [dict get $result figures $name] [relative [dict get $result folder]]]
        }
    }
    return [expr {$failed > 0}]
}

proc ::gyre::relative {path} {
    variable home
    set prefix [file normalize $home]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Op-point of every transistor in a unit-gain follower at 1.65 V. VGS-VTH uses the model's own vth at the
# device's bias, body effect included, until the unit-transistor tables exist.
proc ::gyre::regions {kitname corner margin} {
    variable home
    set kit [kit::load $kitname]
    set topology [source [file join $home designs miller_opamp topology.tcl]]
    set netlist [file join $home build netlist $kitname miller_opamp.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist: run make first"
    }
    set models {}
    dict for {model device} [dict get $kit devices] {
        if {[dict get $device kind] eq "mos"} {
            dict set models [string tolower [dict get $device name]] [dict get $device type]
        }
    }
    set devices {}
    foreach line [split [string tolower [slurp $netlist]] \n] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {[string match x* [lindex $words 0]] && [dict exists $models $model]} {
            dict set devices [lindex $words 0] $model
        }
    }
    if {![dict size $devices]} {
        error "$netlist names no transistor of kit '$kitname'"
    }

    set ibias [dict get [sizes::read [file join $home designs miller_opamp $kitname.sizes]] ibias]
    set body [list "* op-points of the amplifier" ".include $netlist" \
        "vdd vdd 0 {vdd}" "vin inp 0 1.65" "ib ibias 0 $ibias" \
        "xamp vdd 0 inp out out ibias miller_opamp" "cl out 0 5p" ".control" "op"]
    set wanted {}
    set index 0
    dict for {instance model} $devices {
        incr index
        foreach parameter {id vgs vth gm} {
            lappend body "let d${index}_$parameter = @m.xamp.$instance.m$model\[$parameter\]" "print d${index}_$parameter"
            lappend wanted d${index}_$parameter
        }
    }
    lappend body ".endc" ".end"
    set job [dict create name regions folder [file join $home runs regions $kitname $corner] kit $kit \
        deck [runner::compose $kit $corner [join $body \n]] figures $wanted]
    set result [dict get [runner::run [list $job] 1] regions]
    if {![dict get $result ok]} {
        error "region run failed: [dict get $result reason] (see [dict get $result folder]/run.log)"
    }

    set figures [dict get $result figures]
    set planned [dict get $topology regions]
    set rows {}
    set index 0
    dict for {instance model} $devices {
        incr index
        foreach parameter {id vgs vth gm} {
            set $parameter [dict get $figures d${index}_$parameter]
        }
        set overdrive [expr {abs($vgs) - abs($vth)}]
        set region [expr {$overdrive < 0 ? "weak" : "strong"}]
        set base [string toupper [lindex [split [string range $instance 1 end] _] 0]]
        set aim [expr {[dict exists $planned $base] ? [dict get $planned $base] : "-"}]
        lappend rows [dict create instance $instance type [dict get $models $model] id [expr {abs($id)}] \
            vgs [expr {abs($vgs)}] vth [expr {abs($vth)}] overdrive $overdrive gm_id [expr {abs($gm / $id)}] \
            region $region planned $aim ok [expr {$aim eq $region && abs($overdrive) >= $margin}]]
    }
    return [dict create rows $rows folder [dict get $result folder]]
}

proc ::gyre::cmd_regions {kitname args} {
    set options [options $args [list corner tt_27 margin 0.1]]
    set corner [dict get $options corner]
    set report [regions $kitname $corner [dict get $options margin]]
    puts [format "%-8s %-6s %9s %8s %8s %9s %7s  %-7s %-7s %s" instance type "ID (uA)" "|VGS|" "|VTH|" "VGS-VTH" gm/ID region planned margin]
    set short 0
    foreach row [dict get $report rows] {
        dict with row {}
        incr short [expr {!$ok}]
        puts [format "%-8s %-6s %9.4f %8.3f %8.3f %+9.3f %7.2f  %-7s %-7s %s" $instance $type [expr {$id * 1e6}] \
            $vgs $vth $overdrive $gm_id $region $planned [expr {$ok ? "ok" : "short"}]]
    }
    puts "$short devices short of the planned region by [dict get $options margin] V at $corner (run folder [relative [dict get $report folder]])"
    return 0
}
