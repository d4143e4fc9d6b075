# Design names and the files built for them

namespace eval ::gyre::design {
    # The committed design of each kit, whose schematic is committed beside its sizes
    variable committed {sky130 sky130.sizes ihp-sg13g2 ihp.sizes}
    variable cell miller_opamp
}

# The amplifier's folder holds its topology (connections, regions, matched groups) and its design targets
proc ::gyre::design::folder {} {
    variable cell
    return [file join $::gyre::home designs $cell]
}

proc ::gyre::design::topology {} {
    return [source [file join [folder] topology.tcl]]
}

# Design targets, figure -> {min V} or {max V}
proc ::gyre::design::targets {} {
    set path [file join [folder] targets.tcl]
    if {![file isfile $path]} {
        error "the design has no targets: [::gyre::relative $path] is missing"
    }
    set targets [source $path]
    dict for {figure bound} $targets {
        if {[llength $bound] != 2 || [lindex $bound 0] ni {min max} || ![string is double -strict [lindex $bound 1]]} {
            error "[::gyre::relative $path]: the target of $figure must read 'min VALUE' or 'max VALUE', not '$bound'"
        }
    }
    return $targets
}

# The committed sizes file of a kit's own design
proc ::gyre::design::sizes {kitname} {
    variable committed
    if {![dict exists $committed $kitname]} {
        error "the amplifier has no sizes file for kit '$kitname': it has them for [join [dict keys $committed] {, }]"
    }
    return [file join $::gyre::home designs miller_opamp [dict get $committed $kitname]]
}

# A design's name is its sizes file's name without .sizes (sky130.migrated for sky130.migrated.sizes).
# Every netlist, deck and layout of the design goes under build/ by that name, so a file elsewhere that
# takes the name of a sizes file under designs/ is refused rather than built over it.
proc ::gyre::design::name {path} {
    set name [file rootname [file tail $path]]
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9._-]*$} $name]} {
        error "$path: '$name' can't name a design; use letters, digits, '.', '_' and '-'"
    }
    foreach taken [glob -nocomplain -directory [file join $::gyre::home designs] */*.sizes] {
        if {[file rootname [file tail $taken]] eq $name && [file normalize $taken] ne [file normalize $path]} {
            error "$path: the design name '$name' belongs to [::gyre::relative [file normalize $taken]]; give the file another name"
        }
    }
    return $name
}

# The kit's own designs keep their schematics under designs/, any other under build/schematic/
proc ::gyre::design::schematic {path} {
    variable committed
    variable cell
    set name [name $path]
    dict for {kitname file} $committed {
        set own [file join $::gyre::home designs miller_opamp $file]
        if {[file normalize $path] eq [file normalize $own]} {
            return [file join $::gyre::home designs miller_opamp $kitname $cell.sch]
        }
    }
    return [file join $::gyre::home build schematic $name $cell.sch]
}

proc ::gyre::design::netlist {path} {
    variable cell
    return [file join $::gyre::home build netlist [name $path] $cell.spice]
}

proc ::gyre::design::deck {path bench} {
    return [file join $::gyre::home build benches [name $path] $bench.spice]
}

proc ::gyre::design::layout {path} {
    return [file join $::gyre::home build layout [name $path]]
}

# What to run when a built file of a design is missing
proc ::gyre::design::hint {path} {
    return "run make design SIZES=[::gyre::relative [file normalize $path]] first"
}

# A design's schematic and netlist, built as make design builds them when either is missing or older
# than the sizes file, so that a bare sizes file can be migrated in one command
proc ::gyre::design::netlisted {path} {
    set schematic [schematic $path]
    set netlist [netlist $path]
    set built 1
    foreach file [list $schematic $netlist] {
        if {![file isfile $file] || [file mtime $file] < [file mtime $path]} {
            set built 0
        }
    }
    if {$built} {
        return $netlist
    }
    set sizes [::gyre::sizes::read $path]
    type_out [::gyre::kit::load [dict get $sizes kit]] $sizes $schematic $netlist
    puts "built [::gyre::relative [file normalize $netlist]] from [::gyre::relative [file normalize $path]]"
    return $netlist
}

# A design's schematic typed out from its sizes and netlisted as a subcircuit
proc ::gyre::design::type_out {kit sizes schematic netlist} {
    ::gyre::schematic::write $kit $sizes [topology] $schematic
    file mkdir [file dirname $netlist]
    if {[catch {exec [file join $::gyre::home scripts xschem-netlist] --subckt [dict get $kit name] $schematic $netlist 2>@1} message]} {
        error "netlisting [::gyre::relative [file normalize $schematic]] failed: $message"
    }
    return $netlist
}
