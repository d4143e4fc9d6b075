# The specification's rows as the locked limits files give them

# Every [[spec]] block of a limits file, in order: a dict of name, figure, min, max, unit, stretch and
# statistic where the block has them
proc ::gyre::limits {path} {
    if {![file isfile $path]} {
        error "no limits file $path"
    }
    set rows {}
    regsub -all -line {^\[\[spec\]\]\s*$} [::gyre::slurp $path] \x01 text
    foreach block [lrange [split $text \x01] 1 end] {
        set row {}
        foreach key {name figure min max unit stretch statistic} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\n\]*)\"?\\s*\$" $block -> value]} {
                dict set row $key $value
            }
        }
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path: a \[\[spec\]\] block without a name or a figure"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                error "$path: $key of [dict get $row name] is '[dict get $row $key]', not a number"
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path has no \[\[spec\]\] block"
    }
    return $rows
}

# The limits file of a kit's own design
proc ::gyre::limits_file {kitname} {
    set files {sky130 miller_sky130.limits.toml ihp-sg13g2 miller_ihp.limits.toml}
    if {![dict exists $files $kitname]} {
        error "kit '$kitname' has no limits file"
    }
    return [file join $::gyre::home signoff [dict get $files $kitname]]
}

# The lines of a sign-off's spec/values.csv, each {row where value unit netlist line}, where every value
# must be a finite number
proc ::gyre::signoff_values {path} {
    package require csv
    if {![file isfile $path]} {
        error "$path: no such values file"
    }
    set lines [split [string trim [::gyre::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is '[lindex $lines 0]', not 'row,where,value,unit,netlist'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: can't read the line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![::gyre::finite $value]} {
            error "$path:$number: $row at $where is '$value', not a number"
        }
        lappend values [list $row $where $value $unit $netlist $number]
    }
    return $values
}
