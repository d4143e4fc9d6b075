#!/usr/bin/env tclsh
# The pins of a cell's symbol, netlist and LEF in one order. Usage: tclsh scripts/view-pins.tcl SYMBOL NETLIST LEF
# The cell is named by the symbol's file, as xschem names the subcircuit of an instance.

proc slurp {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# xschem's attributes as a dict; a quoted value keeps its spaces
proc attributes {text} {
    set found {}
    foreach {- key value} [regexp -all -inline {(\w+)=("(?:[^"\\]|\\.)*"|\S*)} $text] {
        dict set found $key [string trim $value \"]
    }
    return $found
}

# Pins and their dir in the order that xschem netlists them: the file order of the B 5 records, or ascending
# sim_pinnumber when every pin has one (sort_symbol_pins in xschem's save.c)
proc symbol_pins {path} {
    set text [slurp $path symbol]
    set names {}
    set directions {}
    set numbers {}
    set record ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        append record $line \n

        # An attribute block may run over several lines
        if {![info complete $record]} {
            continue
        }
        set current $record
        set record ""
        if {![regexp {^\s*B\s+5\s} $current]} {
            continue
        }
        if {[catch {llength $current} fields] || $fields != 7} {
            error "$path: the pin record ending on line $line_number can't be read"
        }
        set pin [attributes [lindex $current end]]
        if {![dict exists $pin name] || [dict get $pin name] eq ""} {
            error "$path: the pin ending on line $line_number has no name"
        }
        if {![dict exists $pin dir] || [dict get $pin dir] ni {in out inout}} {
            error "$path: pin [dict get $pin name] has no dir of in, out or inout"
        }
        lappend names [dict get $pin name]
        lappend directions [dict get $pin dir]
        lappend numbers [expr {[dict exists $pin sim_pinnumber] ? [dict get $pin sim_pinnumber] : ""}]
    }
    if {[string trim $record] ne ""} {
        error "$path: an attribute block is not closed"
    }
    if {![llength $names]} {
        error "$path: no pins"
    }
    if {[lsearch -exact $numbers ""] < 0} {
        foreach number $numbers name $names {
            if {![string is integer -strict $number]} {
                error "$path: pin $name has sim_pinnumber '$number', which is no integer"
            }
        }
        set order [lsort -integer -indices $numbers]
        set names [lmap index $order {lindex $names $index}]
        set directions [lmap index $order {lindex $directions $index}]
    }
    return [list $names $directions]
}

# Ports of the cell's .subckt line, with its continuation lines, up to the first parameter
proc netlist_ports {path cell} {
    set text [slurp $path netlist]
    set joined [regsub -all {\n\+} $text " "]
    set lines [regexp -all -inline -line -nocase "^\\s*\\.subckt\\s+${cell}(?:\\s.*)?\$" $joined]
    if {[llength $lines] == 0} {
        error "$path: no .subckt $cell line"
    }
    if {[llength $lines] > 1} {
        error "$path: [llength $lines] .subckt $cell lines"
    }
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {
        if {[string match *=* $word]} {
            break
        }
        lappend ports $word
    }
    if {![llength $ports]} {
        error "$path: .subckt $cell has no ports"
    }
    return $ports
}

# PIN names of the cell's MACRO in file order, and each one's DIRECTION
proc lef_pins {path cell} {
    set text [slurp $path LEF]
    set pins {}
    set directions {}
    set pin ""
    set inside 0
    set seen 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        lassign $words first second
        if {$first eq "MACRO"} {
            set inside [expr {$second eq $cell}]
            incr seen $inside
        } elseif {$inside && $first eq "PIN"} {
            if {$second eq ""} {
                error "$path: a PIN with no name"
            }
            lappend pins $second
            set pin $second
        } elseif {$inside && $pin ne "" && $first eq "DIRECTION"} {
            if {[llength $directions] == [llength $pins]} {
                error "$path: PIN $pin has two DIRECTION lines"
            }
            lappend directions [string trimright $second \;]
        } elseif {$inside && $pin ne "" && $first eq "END" && $second eq $pin} {
            if {[llength $directions] < [llength $pins]} {
                error "$path: PIN $pin has no DIRECTION"
            }
            set pin ""
        } elseif {$inside && $first eq "END" && $second eq $cell} {
            set inside 0
        }
    }
    if {$seen == 0} {
        error "$path: no MACRO $cell"
    }
    if {$seen > 1} {
        error "$path: $seen MACROs $cell"
    }
    if {![llength $pins]} {
        error "$path: MACRO $cell has no PIN"
    }
    return [list $pins $directions]
}

# The first position where two lists differ
proc compare {name pins other_name others} {
    set count [expr {max([llength $pins], [llength $others])}]
    for {set index 0} {$index < $count} {incr index} {
        set pin [lindex $pins $index]
        set other [lindex $others $index]
        if {$pin ne $other} {
            set here [expr {$pin eq "" ? "none" : $pin}]
            set there [expr {$other eq "" ? "none" : $other}]
            error "pin [expr {$index + 1}]: $name has $here, $other_name has $there ($name: $pins; $other_name: $others)"
        }
    }
}

proc main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/view-pins.tcl SYMBOL NETLIST LEF"
    }
    lassign $arguments symbol netlist lef
    set cell [file rootname [file tail $symbol]]

    lassign [symbol_pins $symbol] pins directions
    foreach pin $pins {
        if {[llength [lsearch -all -exact $pins $pin]] > 1} {
            error "$symbol: pin $pin is named more than once"
        }
    }
    compare "the symbol" $pins "the .subckt line" [netlist_ports $netlist $cell]
    lassign [lef_pins $lef $cell] lef_pins lef_directions
    compare "the symbol" $pins "the LEF" $lef_pins

    # The symbol's dir against the LEF's DIRECTION
    set words {in INPUT out OUTPUT inout INOUT}
    foreach pin $pins direction $directions lef_direction $lef_directions {
        if {[dict get $words $direction] ne $lef_direction} {
            error "pin $pin: the symbol has dir=$direction, the LEF has DIRECTION $lef_direction"
        }
    }
    puts "$cell: pass, $pins in the symbol, the .subckt line and the LEF"
}

if {[catch {main $argv} message]} {
    puts stderr "view-pins: $message"
    exit 1
}
exit 0
