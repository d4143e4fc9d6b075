# Op-point and region of every transistor of the amplifier, in either kit

# Netlisted transistors, each with the sizes of its entry: instance -> {base model type w l nf}.
# The netlist and the sizes file must name the same transistors with the same W, L and fingers.
proc ::gyre::region_devices {kit sizes text {source netlist}} {
    set models {}
    dict for {key device} [dict get $kit devices] {
        if {[dict get $device kind] eq "mos"} {
            dict set models [string tolower [dict get $device name]] $key
        }
    }

    # Netlist names of every transistor in the sizes file, as xm1_1 to xm1_4 for a count of 4
    set expected {}
    dict for {base entry} [dict get $sizes devices] {
        if {[dict get [kit::device $kit [dict get $entry model]] kind] ne "mos"} {
            continue
        }
        set count [dict get $entry count]
        for {set copy 1} {$copy <= $count} {incr copy} {
            set name x[string tolower $base]
            if {$count > 1} {
                append name _$copy
            }
            dict set expected $name $base
        }
    }

    # Continuation lines joined to their instance line
    set lines {}
    foreach line [split [string tolower $text] \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }

    set scale [number 1[dict get $kit unit]]
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set instance [lindex $words 0]
        if {![string match x* $instance]} {
            continue
        }
        set model {}
        foreach word [lrange $words 1 end] {
            if {[dict exists $models $word]} {
                set model [dict get $models $word]
                break
            }
        }
        if {$model eq {}} {
            continue
        }
        if {![dict exists $expected $instance]} {
            error "$source has a transistor $instance that [dict get $sizes file] has no entry for"
        }
        if {[dict exists $devices $instance]} {
            error "$source has $instance twice"
        }
        set base [dict get $expected $instance]
        set entry [dict get $sizes devices $base]
        if {$model ne [dict get $entry model]} {
            error "$source has $instance as a $model, [dict get $sizes file] gives $base as a [dict get $entry model]"
        }

        # Sizes as netlisted against the entry, so that a stale netlist is not read with fresh sizes
        set device [kit::device $kit $model]
        set parameters {}
        foreach {match key value} [regexp -all -inline {\m(\w+)=('[^']*'|\S+)} $line] {
            dict set parameters $key $value
        }
        foreach {key field divisor} [list w w $scale l l $scale [string tolower [dict get $device fingers]] nf 1] {
            if {![dict exists $parameters $key]} {
                error "$source gives $instance no $key="
            }
            if {[catch {number [dict get $parameters $key]} value]} {
                error "$source gives $instance $key=[dict get $parameters $key], which is not a number"
            }
            set value [expr {$value / $divisor}]
            set sized [dict get $entry $field]
            if {abs($value - $sized) > 1e-6 * $sized} {
                error "$source gives $instance $key=[show $value], [dict get $sizes file] gives $base $field [show $sized]: run make to netlist the sizes again"
            }
        }
        if {[dict exists $parameters m] && ([catch {number [dict get $parameters m]} multiplier] || $multiplier != 1)} {
            error "$source gives $instance m=[dict get $parameters m], but parallel copies must be separate instances"
        }
        dict set devices $instance [dict create base $base model $model type [dict get $device type] \
            w [dict get $entry w] l [dict get $entry l] nf [dict get $entry nf]]
    }

    dict for {instance base} $expected {
        if {![dict exists $devices $instance]} {
            error "$source has no $instance, which [dict get $sizes file] asks for as part of $base"
        }
    }
    return $devices
}

# One device's row from its op-point: VGS-VTH by lookup of ID L/W in its own unit table, the region
# from that, and the model's |VGS| - |VTH| beside it
proc ::gyre::region_lookup {device figures table margin planned} {
    set instance [dict get $device instance]
    foreach name {id vgs vth gm} {
        if {![dict exists $figures $name]} {
            error "$instance: no $name at the op-point"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
            error "$instance: $name '$value' is not a number"
        }
        set $name [expr {abs($value)}]
    }

    set l [dict get $device l]
    set unit_current [expr {$id * $l / [dict get $device w]}]
    if {[catch {table::overdrive $table $unit_current} lookup]} {
        error "$instance ([dict get $device model], L = [show $l] um): $lookup"
    }

    set region [expr {$lookup < 0 ? "weak" : "strong"}]
    set ok [expr {$planned eq $region && abs($lookup) >= $margin}]
    return [dict create instance $instance base [dict get $device base] model [dict get $device model] \
        type [dict get $device type] id $id vgs $vgs vth $vth unit_current $unit_current \
        model_overdrive [expr {$vgs - $vth}] lookup $lookup overdrive $lookup gm_id [expr {$gm / $id}] \
        region $region planned $planned ok $ok]
}

# Op-point of every transistor in a unit-gain follower at 1.65 V, with its region by table lookup.
# The design's sizes, netlist and run folder can be replaced (keys sizes, netlist, folder).
proc ::gyre::regions {kitname corner margin {paths {}}} {
    variable home
    if {![string is double -strict $margin] || $margin < 0} {
        error "the margin must be a voltage of 0 or more, not '$margin'"
    }
    set kit [kit::load $kitname]
    set paths [dict merge [dict create sizes {} netlist {} folder {}] $paths]
    set sizes_path [dict get $paths sizes]
    if {$sizes_path eq {}} {
        set sizes_path [design::sizes $kitname]
    }
    set netlist [dict get $paths netlist]
    if {$netlist eq {}} {
        set netlist [design::netlist $sizes_path]
    }
    if {[dict get $paths folder] eq {}} {
        dict set paths folder [file join $home runs regions [file tail [file dirname $netlist]] $corner]
    }
    if {![file isfile $netlist]} {
        error "no netlist [relative [file normalize $netlist]]: [design::hint $sizes_path]"
    }
    set sizes [sizes::read $sizes_path]
    if {[dict get $sizes kit] ne $kitname} {
        error "$sizes_path is sized for kit '[dict get $sizes kit]', not '$kitname'"
    }
    set topology [design::topology]
    set devices [region_devices $kit $sizes [slurp $netlist] $netlist]

    # Tables first, so that a missing one stops the report before the run
    set tables {}
    dict for {instance device} $devices {
        set path [table::path $kitname [dict get $device model] [dict get $device l]]
        if {![dict exists $tables $path]} {
            if {[catch {table::load $kitname [dict get $device model] [dict get $device l]} table]} {
                error "$instance: $table"
            }
            dict set tables $path $table
        }
    }

    # Op-point deck
    set body [list "* op-points of the amplifier" ".include $netlist" \
        "vdd vdd 0 {vdd}" "vin inp 0 1.65" "ib ibias 0 [dict get $sizes ibias]" \
        "xamp vdd 0 inp out out ibias [dict get $topology cell]" "cl out 0 5p" ".control" "op"]
    set wanted {}
    set index 0
    dict for {instance device} $devices {
        incr index
        set probe [kit::probe $kit [dict get $device model] xamp.$instance]
        set current [dict get [kit::device $kit [dict get $device model]] current]
        foreach {name parameter} [list id $current vgs vgs vth vth gm gm] {
            lappend body "let d${index}_$name = @$probe\[$parameter\]" "print d${index}_$name"
            lappend wanted d${index}_$name
        }
    }
    lappend body ".endc" ".end"
    set job [dict create name regions folder [dict get $paths folder] kit $kit \
        deck [runner::compose $kit $corner [join $body \n]] figures $wanted]
    set result [dict get [runner::run [list $job] 1] regions]
    if {![dict get $result ok]} {
        error "region run failed: [dict get $result reason] (see [dict get $result folder]/run.log)"
    }

    # Lookups
    set plan [dict get $topology regions]
    set rows {}
    set index 0
    dict for {instance device} $devices {
        incr index
        set figures {}
        foreach name {id vgs vth gm} {
            dict set figures $name [dict get $result figures d${index}_$name]
        }
        set base [dict get $device base]
        set planned [expr {[dict exists $plan $base] ? [dict get $plan $base] : "-"}]
        set table [dict get $tables [table::path $kitname [dict get $device model] [dict get $device l]]]
        lappend rows [region_lookup [dict replace $device instance $instance] $figures $table $margin $planned]
    }
    return [dict create rows $rows folder [dict get $result folder]]
}

# The report's lines, ending with the devices short of the margin
proc ::gyre::region_report {rows margin corner} {
    set lines [list "op-points at $corner, VGS-VTH by lookup of ID L/W in the unit tables (tt, 27 C)" \
        [format "%-8s %-6s %9s %7s %18s %9s" "" "" "" "" "model's, not used" lookup] \
        [format "%-8s %-6s %9s %7s %8s %9s %9s %7s  %-7s %-7s %s" instance type "ID (uA)" "|VGS|" "|VTH|" \
            "VGS-VTH" "VGS-VTH" gm/ID region planned margin]]
    set short {}
    foreach row $rows {
        dict with row {}
        lappend lines [format "%-8s %-6s %9.4f %7.3f %8.3f %+9.3f %+9.3f %7.2f  %-7s %-7s %s" $instance $type \
            [expr {$id * 1e6}] $vgs $vth $model_overdrive $lookup $gm_id $region $planned [expr {$ok ? "ok" : "short"}]]
        if {!$ok} {
            set text "$instance ([format %+.3f $lookup] V"
            if {$region ne $planned} {
                append text ", planned $planned"
            }
            lappend short "$text)"
        }
    }
    set limit "[show [expr {$margin * 1000}]] mV"
    if {[llength $short]} {
        lappend lines "short of $limit: [join $short {, }]"
    } else {
        lappend lines "short of $limit: none"
    }
    return $lines
}

# The region proof: each transistor of a migrated design against the same transistor of its source.
# A device holds when every copy of it is in its source's region; its margin is that of its copy
# nearest VGS-VTH = 0. Returns {rows changed}.
proc ::gyre::region_proof {source_rows target_rows} {
    foreach side {source target} {
        set $side {}
        foreach row [set ${side}_rows] {
            dict lappend $side [dict get $row base] $row
        }
    }
    set rows {}
    set changed {}
    dict for {base copies} $target {
        if {![dict exists $source $base]} {
            error "$base of the migrated design has no device in the source"
        }
        set regions [lsort -unique [lmap row [dict get $source $base] {dict get $row region}]]
        if {[llength $regions] != 1} {
            error "the copies of $base in the source sit in different regions ([join $regions {, }])"
        }
        set nearest [lindex $copies 0]
        foreach row $copies {
            if {abs([dict get $row lookup]) < abs([dict get $nearest lookup])} {
                set nearest $row
            }
        }
        set held [expr {[llength [lsearch -all -exact -not [lmap row $copies {dict get $row region}] $regions]] == 0}]
        set before [dict get [lindex [dict get $source $base] 0] lookup]
        lappend rows [dict create base $base source_region $regions source_v $before target_region [dict get $nearest region] \
            target_v [dict get $nearest lookup] held $held]
        if {!$held} {
            lappend changed $base
        }
    }
    dict for {base copies} $source {
        if {![dict exists $target $base]} {
            error "$base of the source has no device in the migrated design"
        }
    }
    return [list $rows $changed]
}

# The source of a region proof: -against SOURCE_SIZES, or else the source that a migrated sizes file
# records. Empty for a design that is not migrated.
proc ::gyre::proof_source {sizes_path against} {
    if {$against ne {}} {
        if {$against in [kit::known]} {
            error "-against takes the source's sizes file, not a kit: give -against SOURCE_SIZES, or leave it out for a sizes file written by gyre migrate, which names its source"
        }
        if {![file isfile $against]} {
            error "-against $against: no such sizes file"
        }
        return $against
    }
    set recorded [dict get [sizes::read $sizes_path] source]
    if {$recorded ne {} && ![file isfile $recorded]} {
        error "$sizes_path was migrated from [relative [file normalize $recorded]], which is missing: give the source as -against SOURCE_SIZES"
    }
    return $recorded
}

proc ::gyre::cmd_regions {kitname args} {
    set sizes {}
    if {[llength $args] % 2} {
        set args [lassign $args sizes]
    }
    set options [options $args [list corner tt_27 margin 0.1 against {}]]
    set corner [dict get $options corner]
    set margin [dict get $options margin]
    if {$sizes eq {}} {
        set sizes [design::sizes $kitname]
    }
    set source [proof_source $sizes [dict get $options against]]
    if {$source ne {}} {
        set source_kit [dict get [sizes::read $source] kit]
        if {$source_kit eq $kitname} {
            error "[relative [file normalize $source]] is sized for kit '$kitname', the design's own: the region proof compares a migrated design with its source in the other kit"
        }
    }
    set report [regions $kitname $corner $margin [dict create sizes $sizes]]
    foreach line [region_report [dict get $report rows] $margin $corner] {
        puts $line
    }
    puts "run folder [relative [dict get $report folder]]"

    # A device outside the region that the topology aims it at fails the report; a short margin only warns
    set off {}
    foreach row [dict get $report rows] {
        if {[dict get $row planned] ne [dict get $row region]} {
            lappend off [format "%s (%s at %+.1f mV by lookup, aimed %s)" [dict get $row instance] [dict get $row region] \
                [expr {[dict get $row lookup] * 1e3}] [dict get $row planned]]
        }
    }
    if {[llength $off]} {
        puts "off the aimed region: [join $off {, }]"
    }
    if {$source eq {}} {
        return [expr {[llength $off] > 0}]
    }

    # Against the source design at tt_27, where its regions were set
    design::netlisted $source
    set before [regions $source_kit tt_27 $margin [dict create sizes $source]]
    lassign [region_proof [dict get $before rows] [dict get $report rows]] rows changed
    puts "\nregion proof against [relative [file normalize $source]] ($source_kit) at tt_27 (run folder [relative [dict get $before folder]])"
    puts [format "%-6s %-8s %12s   %-8s %12s  %s" device source "VGS-VTH (mV)" migrated "VGS-VTH (mV)" verdict]
    set moved {}
    foreach row $rows {
        dict with row {}
        puts [format "%-6s %-8s %+12.1f   %-8s %+12.1f  %s" $base $source_region [expr {$source_v * 1e3}] $target_region \
            [expr {$target_v * 1e3}] \
            [expr {$held ? "held by [format %.0f [expr {abs($target_v) * 1000}]] mV" : "CHANGED"}]]
        if {!$held} {
            lappend moved [format "%s (%s at %+.1f mV in the source, %s at %+.1f mV migrated)" $base $source_region \
                [expr {$source_v * 1e3}] $target_region [expr {$target_v * 1e3}]]
        }
    }
    if {[llength $changed]} {
        puts "region proof failed: [join $moved {, }] left the source's region"
        return 1
    }
    puts "region proof: every device holds its source region"
    return [expr {[llength $off] > 0}]
}
