# xschem schematics typed out from a sizes file and a topology

namespace eval ::gyre::schematic {
    # Kit symbols, relative to the kit's libs.tech/xschem
    variable symbols {
        sky130 {
            pfet  sky130_fd_pr/pfet_g5v0d10v5.sym
            nfet  sky130_fd_pr/nfet_g5v0d10v5.sym
            mim   sky130_fd_pr/cap_mim_m3_1.sym
            xhigh sky130_fd_pr/res_xhigh_po.sym
        }
        ihp-sg13g2 {
            sg13_hv_nmos sg13g2_pr/sg13_hv_nmos.sym
            sg13_hv_pmos sg13g2_pr/sg13_hv_pmos.sym
            cap_cmim     sg13g2_pr/cap_cmim.sym
            rhigh        sg13g2_pr/rhigh.sym
        }
    }

    # xschem's pin symbol of each port direction
    variable pin_symbols {input ipin output opin inout iopin}

    variable column 300
    variable row 160
}

# Write the schematic of one cell to PATH, or stop with an error and write nothing
proc ::gyre::schematic::write {kit sizes topology path} {
    set text [compose $kit $sizes $topology]
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}

# The schematic text
proc ::gyre::schematic::compose {kit sizes topology} {
    variable pin_symbols
    variable column
    variable row

    set kit_name [dict get $kit name]
    if {[dict get $sizes kit] ne $kit_name} {
        error "[dict get $sizes file] is sized for kit '[dict get $sizes kit]', not '$kit_name'"
    }
    set nets [dict get $topology nets]
    foreach instance [dict get $sizes order] {
        if {![dict exists $nets $instance]} {
            error "[dict get $sizes file]: $instance is not in the topology of [dict get $topology cell]"
        }
    }
    foreach instance [dict keys $nets] {
        if {$instance ni [dict get $sizes order]} {
            error "[dict get $sizes file]: no sizes for $instance of [dict get $topology cell]"
        }
    }

    # Header
    lappend lines "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    set command "bin/gyre schematic $kit_name [dict get $sizes file]"
    lappend lines "T {Written by $command, do not edit by hand} -400 -260 0 0 0.4 0.4 {}"

    # Ports
    set y 0
    set number 0
    foreach port [dict get $topology ports] {
        incr number
        set symbol [dict get $pin_symbols [dict get $topology directions $port]].sym
        lappend lines "C {devices/$symbol} -400 $y 0 0 {name=p$number lab=$port sim_pinnumber=$number}"
        incr y 40
    }

    # Devices, one row per sizes line and one column per parallel copy
    set label 0
    set y 0
    foreach instance [dict get $sizes order] {
        set entry [dict get $sizes devices $instance]
        set device [::gyre::kit::device $kit [dict get $entry model]]
        set symbol [symbol $kit [dict get $entry model]]
        set pins [dict get $symbol pins]
        foreach kit_pin [dict get $device pins] {
            if {![dict exists $nets $instance $kit_pin]} {
                error "the topology of [dict get $topology cell] gives no net for pin $kit_pin of $instance"
            }
        }

        # A pin that the kit's symbol takes as a property, such as the body of IHP's rhigh
        set kit_pins {}
        set extra {}
        set by_property [expr {[dict exists $device property_pins] ? [dict get $device property_pins] : {}}]
        foreach kit_pin [dict get $device pins] {
            if {[dict exists $by_property $kit_pin]} {
                lappend extra [dict get $by_property $kit_pin]=[dict get $nets $instance $kit_pin]
            } else {
                lappend kit_pins $kit_pin
            }
        }
        if {[llength $pins] != [llength $kit_pins]} {
            error "[dict get $symbol file] has [llength $pins] pins, and [dict get $device name] has [llength $kit_pins] drawn as pins"
        }
        set properties [join [list [properties $kit $device $symbol $entry] {*}$extra]]
        set count [dict get $entry count]
        for {set copy 1} {$copy <= $count} {incr copy} {
            set name $instance
            if {$count > 1} {
                append name _$copy
            }
            set x [expr {($copy - 1) * $column}]
            lappend lines "C {[dict get $symbol path]} $x $y 0 0 {name=$name $properties}"
            foreach kit_pin $kit_pins pin $pins {
                lassign $pin pin_name pin_x pin_y
                # Labels right of the symbol are mirrored so that their text reads outwards
                set flip [expr {$pin_x >= 0}]
                incr label
                lappend lines "C {devices/lab_pin.sym} [decimal [expr {$x + $pin_x}]] [decimal [expr {$y + $pin_y}]] 0 $flip {name=l$label lab=[dict get $nets $instance $kit_pin]}"
            }
        }
        incr y $row
    }
    return [join $lines \n]\n
}

# Path, pins in netlist order and format line of a model's kit symbol
proc ::gyre::schematic::symbol {kit model} {
    variable symbols
    set kit_name [dict get $kit name]
    if {![dict exists $symbols $kit_name $model]} {
        error "no xschem symbol is known for model '$model' of kit '$kit_name'"
    }
    set path [dict get $symbols $kit_name $model]
    set file [file join [dict get $kit root] libs.tech xschem $path]
    if {![file isfile $file]} {
        error "kit '$kit_name' has no xschem symbol $file"
    }
    set text [::gyre::slurp $file]

    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {![regexp {\sformat="((?:[^"\\]|\\.)*)"} $text -> format]} {
        error "$file has no format line"
    }
    return [dict create path $path file $file pins $pins format $format]
}

# Instance properties: sizes, model and the kit's format line without its multiplier. The names of the
# width, length and finger properties, and their unit, follow the kit's symbol (W=2 on SKY130, w=2u on IHP).
proc ::gyre::schematic::properties {kit device symbol entry} {
    set format [dict get $symbol format]
    if {![regexp {(\S*)@model\M} $format -> prefix]} {
        error "[dict get $symbol file] does not take the device name from @model"
    }
    set name [dict get $device name]
    if {$prefix ne "" && [string first $prefix $name] != 0} {
        error "[dict get $symbol file] writes devices named $prefix..., not $name"
    }

    # Parallel copies are separate instances, so the kit's m= and mult= must not reach the netlist
    regsub -all {[ \t]*\m(?:m|mult|MF)=@\w+} $format {} format
    regsub -all {\n\+[ \t]*(?=\n|$)} $format {} format
    set format [string trimright $format]

    set unit [dict get $kit unit]
    set properties [list model=[string range $name [string length $prefix] end]]
    foreach {key field} {w w l l} {
        if {![regexp -nocase "\\m${key}=@(\\w+)" $format -> attribute]} {
            error "[dict get $symbol file] has no $key=@... in its format"
        }
        lappend properties $attribute=[decimal [dict get $entry $field]]$unit
    }
    if {[dict get $device kind] eq "mos"} {
        set fingers [dict get $device fingers]
        if {![regexp "\\m${fingers}=@(\\w+)" $format -> attribute]} {
            error "[dict get $symbol file] has no $fingers=@... in its format"
        }
        lappend properties $attribute=[dict get $entry nf]
    }
    lappend properties "format=\"$format\""
    return [join $properties]
}

# A number as it is written in a schematic: 2 rather than 2.0
proc ::gyre::schematic::decimal {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return [expr {double($value)}]
}
