# Command line of gyre

namespace eval ::gyre {
    variable usage {usage:
  gyre sizes SIZES                       read and check a sizes file
  gyre schematic KIT SIZES [-out PATH]   write the kit's xschem schematic of the amplifier
  gyre deck SIZES BENCH [-out PATH]      netlist one bench for a design, fed the design's reference current
  gyre figures KIT [SIZES] [-corner C] [-j N]
                                         run the benches on the netlisted amplifier, print their figures
  gyre regions KIT [SIZES] [-corner C] [-margin V] [-against SOURCE_SIZES]
                                         op-point and region of every device, VGS-VTH by table lookup;
                                         for a migrated design, the region proof against its source
  gyre characterise KIT DEVICE -l L      sweep a W/L = 1 device and write its unit table
  gyre tables [-check 1] [-j N]          write every unit table, or compare fresh ones with the committed
  gyre kp SOURCE TARGET                  the Kp ratio of each device pair against VGS-VTH
  gyre proof [-j N]                      devices of other widths against the unit tables
  gyre migrate FROM TO SIZES [-out PATH] carry a sizes file to another kit by the unit-transistor method
  gyre datasheet DATASHEET [-source schematic|rcx] [-j N] [-doc FOLDER]
                                         run a CACE datasheet and judge its rows against signoff/pending
  gyre search KIT SIZES -start migrated|random -seed N [-population M] [-generations G] [-corners LIST]
                       [-stop never|limits|targets] [-out PATH] [-log PATH] [-j N]
                                         size the design by the evolutionary sizer, from SIZES or at random;
                                         with -out, stop only on a candidate that keeps its offset over 40
                                         samples, and exit 1 when none does}
}

proc ::gyre::main {argv} {
    variable usage
    set argv [lassign $argv command]
    if {[catch {
        switch -- $command {
            sizes     { cmd_sizes {*}$argv }
            schematic { cmd_schematic {*}$argv }
            deck      { cmd_deck {*}$argv }
            figures   { cmd_figures {*}$argv }
            regions   { cmd_regions {*}$argv }
            characterise { cmd_characterise {*}$argv }
            tables    { cmd_tables {*}$argv }
            kp        { cmd_kp {*}$argv }
            proof     { cmd_proof {*}$argv }
            migrate   { cmd_migrate {*}$argv }
            datasheet { cmd_datasheet {*}$argv }
            search    { cmd_search {*}$argv }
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

# A whole number given to an option, read as decimal: Tcl would read 010 as octal 8 and refuse 08
proc ::gyre::whole {option value {least 1}} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least} {
        error "-$option takes a whole number[expr {$least > 0 ? " of at least $least" : ""}], not '$value'"
    }
    return [scan $value %d]
}

# The job count of -j; left out, one job a core
proc ::gyre::jobs {value} {
    if {$value eq {}} {
        return [runner::cores]
    }
    return [whole j $value]
}

# A sizes file read against its kit, and every transistor's L against the kit's unit tables, which the
# region report and the migration need
proc ::gyre::cmd_sizes {path} {
    set sizes [sizes::read $path]
    set kitname [dict get $sizes kit]
    set kit [kit::load $kitname]
    puts "$path: kit $kitname, [llength [dict get $sizes order]] devices, ibias [show [expr {[dict get $sizes ibias] * 1e6}]] uA"
    if {[dict get $sizes source] ne {}} {
        puts "migrated from [relative [file normalize [dict get $sizes source]]]"
    }
    set missing {}
    foreach instance [dict get $sizes order] {
        set entry [dict get $sizes devices $instance]
        if {[dict get [kit::device $kit [dict get $entry model]] kind] ne "mos"} {
            continue
        }
        if {[catch {table::load $kitname [dict get $entry model] [dict get $entry l]} message]} {
            lappend missing "$instance: $message"
        }
    }
    if {[llength $missing]} {
        error "[join $missing "\n"]\nthe schematic and the benches can be built, but gyre regions and gyre migrate need these tables"
    }
    return 0
}

proc ::gyre::cmd_schematic {kitname path args} {
    set kit [kit::load $kitname]
    set sizes [sizes::read $path]
    set topology [::gyre::design::topology]
    set options [options $args [list out [design::schematic $path]]]
    puts "wrote [relative [file normalize [schematic::write $kit $sizes $topology [dict get $options out]]]]"
    return 0
}

proc ::gyre::cmd_deck {path bench args} {
    set options [options $args [list out [design::deck $path $bench]]]
    puts "wrote [relative [file normalize [write_deck $path $bench [dict get $options out]]]]"
    return 0
}

proc ::gyre::cmd_figures {kitname args} {
    variable benches
    set sizes {}
    if {[llength $args] % 2} {
        set args [lassign $args sizes]
    }
    set options [options $args [list corner tt_27 j {}]]
    set corner [dict get $options corner]
    set results [figures $kitname $corner $sizes [jobs [dict get $options j]]]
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

# Unit sweeps: one request a table, the unit device W = L on one finger
proc ::gyre::unit_request {kitname model l folder} {
    set kit [kit::load $kitname]
    set device [kit::device $kit $model]
    if {[dict get $device kind] ne "mos"} {
        error "$model of kit '$kitname' is not a transistor: the transistors are [join [kit::devices $kit mos] {, }]"
    }
    if {$l < [dict get $device l_min] - 1e-9 || $l > [dict get $device l_max] + 1e-9} {
        error "L = [show $l] um lies outside the $model's [dict get $device l_min] to [dict get $device l_max] um"
    }
    if {$l < [dict get $device finger_min] - 1e-9 || $l > [dict get $device finger_max] + 1e-9} {
        error "a unit device of L = [show $l] um has a finger outside the $model's [dict get $device finger_min] to [dict get $device finger_max] um"
    }
    return [dict create name $kitname/$model/[show $l] kit $kit model $model w $l l $l nf 1 folder $folder]
}

proc ::gyre::summary_line {table} {
    set meta [dict get $table meta]
    set fit [table::fit $table]
    set peak [table::peak_gm_id $table]
    set at [lindex [table::column $table id] [lsearch -exact -real [table::column $table gm_id] $peak]]
    return [format "%-11s %-14s %5s %9.4f %9.4f %7.3f %10.3g %9.2f %10.3g" [dict get $meta kit] [dict get $meta device] \
        [dict get $meta l] [dict get $meta vth] [dict get $meta vth_model] [dict get $fit n] [dict get $fit i0] \
        $peak $at]
}

proc ::gyre::summary_header {} {
    return [format "%-11s %-14s %5s %9s %9s %7s %10s %9s %10s" kit device "L (um)" "VTH (V)" "model" n "I0 (A)" "gm/ID max" "at ID (A)"]
}

proc ::gyre::cmd_characterise {kitname model args} {
    set options [options $args {l {} out {}}]
    if {[dict get $options l] eq {}} {
        error "give the channel length: gyre characterise $kitname $model -l L"
    }
    set l [number [dict get $options l]]
    set request [unit_request $kitname $model $l [file join $::gyre::home runs characterise $kitname ${model}_[show $l]]]
    set columns [dict get [table::sweep [list $request] 1] [dict get $request name]]
    set table [table::from_sweep $columns $kitname $model $l $l]
    set out [dict get $options out]
    if {$out eq {}} {
        set out [table::path $kitname $model $l]
    }
    table::write $table $out "bin/gyre characterise $kitname $model -l [show $l]"
    puts [summary_header]
    puts [summary_line $table]
    puts "wrote [relative [file normalize $out]]"
    return 0
}

# Every table of every kit at every L the designs use. With -check the fresh tables go under runs/
# and are compared with the committed ones, which must be exactly the expected set.
proc ::gyre::cmd_tables {args} {
    set options [options $args {check 0 j {}}]
    set check [dict get $options check]
    set parallel [jobs [dict get $options j]]
    set requests {}
    foreach kitname [kit::known] {
        set kit [kit::load $kitname]
        foreach model [kit::devices $kit mos] {
            foreach l [table::lengths] {
                lappend requests [unit_request $kitname $model $l [file join $::gyre::home runs tables $kitname ${model}_[show $l]]]
            }
        }
    }
    set sweeps [table::sweep $requests $parallel]
    set problems {}
    set expected {}
    puts [summary_header]
    foreach request $requests {
        set kitname [dict get $request kit name]
        set model [dict get $request model]
        set l [dict get $request l]
        set table [table::from_sweep [dict get $sweeps [dict get $request name]] $kitname $model $l $l]
        set committed [table::path $kitname $model $l]
        lappend expected [file normalize $committed]
        set command "bin/gyre characterise $kitname $model -l [show $l]"
        if {!$check} {
            table::write $table $committed $command
            puts [summary_line $table]
            continue
        }
        set fresh [table::write $table [file join [dict get $request folder] [file tail $committed]] $command]
        puts [summary_line [table::read $fresh]]
        if {[catch {table::read $committed} old]} {
            lappend problems $old
            continue
        }
        foreach difference [table::differences $old [table::read $fresh]] {
            lappend problems "[relative $committed] is stale: $difference"
        }
    }
    foreach path [glob -nocomplain -directory [file join $::gyre::home tables] */*.csv] {
        if {[file normalize $path] ni $expected} {
            lappend problems "[relative [file normalize $path]] is no table of a kit and L that the designs use"
        }
    }
    foreach problem $problems {
        puts "FAIL $problem"
    }
    if {$check} {
        puts "[llength $requests] tables regenerated, [llength $problems] problems"
    }
    return [expr {[llength $problems] > 0}]
}

# The Kp ratio, target over source, of each device type and L against VGS-VTH
proc ::gyre::cmd_kp {source target args} {
    set options [options $args {from -0.25 to 0.5 step 0.05}]
    set from_kit [kit::load $source]
    set to_kit [kit::load $target]
    set steps [expr {round(([dict get $options to] - [dict get $options from]) / [dict get $options step])}]
    set points {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend points [expr {[dict get $options from] + $k * [dict get $options step]}]
    }
    puts "Kp ratio, $target over $source, at VGS-VTH (mV)"
    puts [format "%-6s %-5s" type "L"][join [lmap v $points {format %7.0f [expr {1000 * $v}]}] ""]
    foreach type {nmos pmos} {
        set old [lindex [kit::devices $from_kit mos $type] 0]
        set new [lindex [kit::devices $to_kit mos $type] 0]
        foreach l [table::lengths] {
            set source_table [table::read [table::path $source $old $l]]
            set target_table [table::read [table::path $target $new $l]]
            set line [format "%-6s %-5s" $type [show $l]]
            foreach v $points {
                if {[catch {table::kp_ratio $target_table $source_table $v} ratio]} {
                    append line [format %7s -]
                } else {
                    append line [format %7.3f $ratio]
                }
            }
            puts $line
        }
    }
    return 0
}

proc ::gyre::cmd_proof {args} {
    set options [options $args {j {}}]
    lassign [proof::run [jobs [dict get $options j]]] points skipped
    set listed [proof::listed]
    lassign [proof::judge $points $listed] verdicts failures

    foreach reason $skipped {
        puts "not run: $reason"
    }
    foreach point $points {
        dict with point {}
        set text [format "%-48s %10.4g A predicted %10.4g A %+7.1f %%" $name $measured $predicted [expr {100 * $error}]]
        if {$kp ne {}} {
            append text [format "  Kp %.3f" $kp]
        }
        switch -- [dict get $verdicts $name] {
            pass  { puts "pass $text" }
            miss  { puts "miss $text (listed): $reason" }
            stale { puts "FAIL $text: within the bar, but signoff/pending lists gyre:miss:$name; drop the row" }
            default { puts "FAIL $text: $reason" }
        }
    }
    foreach name $listed {
        if {![dict exists $verdicts $name]} {
            puts "FAIL signoff/pending lists gyre:miss:$name, which the proof has no point of"
        }
    }

    puts ""
    foreach kitname [list $proof::source $proof::target] {
        set kit [kit::load $kitname]
        foreach model [kit::devices $kit mos] {
            foreach kind {same cross} {
                set table [proof::map $points $kitname $model $kind]
                if {$table ne {}} {
                    puts $table
                }
            }
            foreach kind {same cross} {
                set chosen {}
                foreach point $points {
                    if {[dict get $point kit] eq $kitname && [dict get $point model] eq $model && [dict get $point kind] eq $kind} {
                        lappend chosen $point
                    }
                }
                if {[llength $chosen]} {
                    set worst [proof::worst $chosen]
                    puts [format "worst %-5s %+.1f %% at %s" $kind [expr {100 * [dict get $worst error]}] [dict get $worst name]]
                }
            }
            puts ""
        }
    }

    set counts {same {0 0} cross {0 0}}
    foreach point $points {
        lassign [dict get $counts [dict get $point kind]] total kept
        dict set counts [dict get $point kind] [list [incr total] [incr kept [dict get $point ok]]]
    }
    dict for {kind count} $counts {
        puts "$kind-kit points: [lindex $count 0], [lindex $count 1] within [expr {round($proof::bar * 100)}] %"
    }
    if {[dict exists $failures same]} {
        puts "width proof failed: the table's prediction missed at [llength [dict get $failures same]] points that are not listed"
    }
    if {[dict exists $failures cross]} {
        puts "width proof failed: the cross-kit prediction missed at [llength [dict get $failures cross]] points that are not listed"
    }
    if {[dict exists $failures stale]} {
        puts "width proof failed: [llength [dict get $failures stale]] gyre:miss rows of the proof are not true"
    }
    return [expr {[dict size $failures] > 0}]
}

# The project's own source goes to designs/ as the migrated design; any other sizes file beside itself,
# named for the target kit (held.sizes to held.sky130.sizes), so that it never writes over a design of ours
proc ::gyre::cmd_migrate {from to path args} {
    set out [file rootname $path].$to.sizes
    if {![catch {design::sizes $from} own] && [file normalize $own] eq [file normalize $path]} {
        set out [file join $::gyre::home designs miller_opamp $to.migrated.sizes]
    }
    set options [options $args [list out $out]]
    set result [migrate::run $from $to $path]
    foreach line [migrate::report $result] {
        puts $line
    }
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set partial $out.partial
    set channel [open $partial w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    if {[catch {sizes::read $partial} message]} {
        file delete $partial
        error "the migrated sizes do not read back: $message"
    }
    file rename -force $partial $out
    puts "wrote [relative [file normalize $out]]"
    return 0
}
