#!/usr/bin/env tclsh
# The amplifier's datasheet from its sign-off report and the -doc copies of its two CACE summaries.
# Usage: tclsh scripts/datasheet-doc.tcl -config TOML [-design NAME] [-report FOLDER] -schematic MD -rcx MD -out PATH

namespace eval ::datasheet_doc {
    variable home [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path $::datasheet_doc::home
package require gyre
package require json

namespace eval ::datasheet_doc {
    # Each row's result in CACE's summary, and the column of the summary that holds its figure
    variable cace {
        dc_gain {gain min} phase_margin {pm min} unity_gain_bandwidth {ugb min} quiescent_current {iq max}
        input_offset {offset max} psrr_1k {psrr min} noise_1k {vn range} slew_rise {sr_rise range}
        slew_fall {sr_fall range} swing_low {swing_low range} swing_high {swing_high range} area {area max}
    }
    # CACE's units, in the escapes of their micro, degree, root and square signs because the script is read before
    # gyre sets UTF-8
    variable units [list \u00b5A uA dB dB kHz kHz \u00b0 deg mV mV nV/\u221aHz nV/rtHz V/\u00b5s V/us V V \u00b5m\u00b2 um2]
    variable header {^<!-- Made by bin/gyre datasheet (\S+) -source (\S+) on commit (\S+); CACE (\S+) wrote the rest\. -->$}
}

# TOML as the project writes it: {table body} pairs in order, "" for the top level, arrays of tables
# once for each block
proc ::datasheet_doc::toml {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set tables {}
    set table ""
    set body {}
    set number 0
    foreach line [split [::gyre::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            lappend tables $table $body
            set table $name
            set body {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: can't read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
        }
        dict set body $key $value
    }
    lappend tables $table $body
    return $tables
}

proc ::datasheet_doc::blocks {tables name} {
    set found {}
    foreach {table body} $tables {
        if {$table eq $name} {
            lappend found $body
        }
    }
    return $found
}

# The configuration with its included limits: corners, rows (the locked ones first), ports, and the name
# of the run of a design
proc ::datasheet_doc::configuration {path design} {
    set tables [toml $path]
    set top [lindex [blocks $tables ""] 0]
    if {![dict exists $top include]} {
        error "$path: no include of the limits file"
    }
    set limits [toml [dict get $top include]]
    set corners [blocks $limits corner]
    if {![llength $corners]} {
        error "[dict get $top include]: no \[\[corner\]\]"
    }
    set rows {}
    foreach {file source locked} [list [dict get $top include] $limits 1 $path $tables 0] {
        foreach row [blocks $source spec] {
            foreach key {name figure unit about} {
                if {![dict exists $row $key]} {
                    error "$file: a \[\[spec\]\] without '$key'"
                }
            }
            foreach key {min max} {
                if {[dict exists $row $key] && ![::gyre::finite [dict get $row $key]]} {
                    error "$file: $key of [dict get $row name] is '[dict get $row $key]', not a number"
                }
            }
            dict set row locked $locked
            lappend rows $row
        }
    }
    set cells [blocks $tables cell]
    if {[llength $cells] != 1 || ![dict exists [lindex $cells 0] ports]} {
        error "$path: one \[\[cell\]\] with its ports is needed"
    }
    set vars [lindex [blocks $tables vars] 0]
    if {$design eq ""} {
        if {![dict exists $vars design]} {
            error "$path: no design in \[vars\]; give -design"
        }
        set design [dict get $vars design]
    }
    set template [expr {[dict exists $top name] ? [dict get $top name] : [file rootname [file tail $path]]}]
    return [dict create path $path limits [dict get $top include] corners $corners rows $rows \
        cell [dict get [lindex $cells 0] name] ports [dict get [lindex $cells 0] ports] \
        design $design default [expr {[dict exists $vars design] && [dict get $vars design] eq $design}] \
        name [string map [list {$design} $design] $template]]
}

# report.json, spec/table.md and spec/values.csv of a sign-off run
proc ::datasheet_doc::report {folder config} {
    set path [file join $folder report.json]
    if {![file isfile $path]} {
        error "$path: no such report; run signoff first"
    }
    if {[catch {::json::json2dict [::gyre::slurp $path]} report]} {
        error "$path: not JSON that can be read: $report"
    }
    foreach key {name version verdict figures checks} {
        if {![dict exists $report $key]} {
            error "$path: no '$key'"
        }
    }
    if {[dict get $report name] ne [dict get $config name]} {
        error "$path is the report of [dict get $report name], not of [dict get $config name]"
    }
    if {![dict exists $report checks spec]} {
        error "$path: no spec check"
    }

    # Signoff's own table: each row's status, by the row's description
    set path [file join $folder spec table.md]
    if {![file isfile $path]} {
        error "$path: no such spec table"
    }
    set table {}
    foreach line [split [::gyre::slurp $path] \n] {
        if {![string match |* $line] || [string match {| Row |*} $line] || [string match {|---*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path: a row of [llength $cells] cells, not 8: $line"
        }
        dict set table [lindex $cells 0] [lindex $cells 7]
    }
    foreach row [dict get $config rows] {
        if {![dict exists $table [dict get $row about]]} {
            error "$path: no row '[dict get $row about]' ([dict get $row name])"
        }
    }

    # Every value of every row and corner
    set path [file join $folder spec values.csv]
    set units {}
    foreach row [dict get $config rows] {
        dict set units [dict get $row name] [dict get $row unit]
    }
    set values {}
    set netlists {}
    foreach line [::gyre::signoff_values $path] {
        lassign $line name where value unit netlist number
        if {![dict exists $units $name]} {
            error "$path:$number: row '$name' is not in the configuration"
        }
        if {$unit ne [dict get $units $name]} {
            error "$path:$number: $name in '$unit', where the configuration gives [dict get $units $name]"
        }
        dict lappend values $name [list $where $value]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            error "$path: no value of row $name"
        }
        if {![dict exists $report figures spec.$name]} {
            error "[file join $folder report.json]: no figure spec.$name"
        }
    }
    return [dict create folder $folder report $report table $table values $values netlists $netlists]
}

# The corner a value was taken at: "ss_125", "ss_125, 3sigma of 40 samples" or "ss_125 sample 17"
proc ::datasheet_doc::corner {where corners} {
    set word [lindex [split $where " ,"] 0]
    return [expr {$word in $corners ? $word : ""}]
}

# Distance to the limit, positive inside it, with the limit it is taken to; with both bounds, the nearer
proc ::datasheet_doc::margin {row value} {
    set found {}
    if {[dict exists $row min]} {
        lappend found [list [expr {$value - [dict get $row min]}] [dict get $row min]]
    }
    if {[dict exists $row max]} {
        lappend found [list [expr {[dict get $row max] - $value}] [dict get $row max]]
    }
    return [lindex [lsort -real -index 0 $found] 0]
}

# {where value} pairs in the order of the corners of the limits, so that a tie goes the same way
# whatever the order of values.csv
proc ::datasheet_doc::ordered {pairs corners} {
    set keyed [lmap pair $pairs {
        set index [lsearch -exact $corners [corner [lindex $pair 0] $corners]]
        list [expr {$index < 0 ? [llength $corners] : $index}] {*}$pair
    }]
    set sorted [lsort -index 0 -integer [lsort -index 1 -dictionary $keyed]]
    return [lmap entry $sorted {lrange $entry 1 2}]
}

# The worst of {where value} pairs: the least for a minimum, the greatest for a maximum, the nearest its
# limit with both; a row without a limit is read at the first corner of the limits
proc ::datasheet_doc::worst {row pairs corners} {
    if {![llength $pairs]} {
        error "[dict get $row name]: no value"
    }
    set pairs [ordered $pairs $corners]
    if {[dict exists $row min] || [dict exists $row max]} {
        set best {}
        foreach pair $pairs {
            set distance [lindex [margin $row [lindex $pair 1]] 0]
            if {![llength $best] || $distance < [lindex $best 0]} {
                set best [list $distance {*}$pair]
            }
        }
        return [lrange $best 1 2]
    }
    if {[llength $pairs] == 1} {
        return [lindex $pairs 0]
    }
    set nominal [lindex $corners 0]
    foreach pair $pairs {
        if {[lindex $pair 0] eq $nominal} {
            return $pair
        }
    }
    error "[dict get $row name]: no value at $nominal, where a row without a limit is read"
}

# Least and greatest of {where value} pairs, each with its where
proc ::datasheet_doc::extremes {pairs corners} {
    set sorted [lsort -real -index 1 [ordered $pairs $corners]]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Each row's worst from values.csv, which must be signoff's own figure in report.json
proc ::datasheet_doc::picks {config report} {
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]
    set picks {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set pairs [dict get $report values $name]
        lassign [worst $row $pairs $corners] where value
        set figure [dict get $report report figures spec.$name]
        if {![::gyre::finite $figure] || abs($value - $figure) > 1e-9 * max(1.0, abs($figure))} {
            error "[file join [dict get $report folder] report.json]: spec.$name is $figure, but the worst of spec/values.csv is $value at $where"
        }
        lassign [extremes $pairs $corners] least greatest
        dict set picks $name [dict create value $value where $where corner [corner $where $corners] least $least greatest $greatest]
    }
    return $picks
}

# Mean and 3 sigma of a 3sigma row at each of its corners, from its two ends; least and greatest of a
# row of samples at each corner
proc ::datasheet_doc::spreads {row pairs corners} {
    set sets {}
    foreach pair $pairs {
        lassign $pair where value
        set corner [corner $where $corners]
        if {$corner eq ""} {
            error "[dict get $row name]: '$where' names no corner of the limits"
        }
        dict lappend sets $corner $value
    }
    set found {}
    dict for {corner values} $sets {
        if {[dict exists $row statistic]} {
            if {[llength $values] != 2} {
                error "[dict get $row name] at $corner: [llength $values] ends, not 2"
            }
            lassign [lsort -real $values] low high
            dict set found $corner [dict create mean [expr {($low + $high) / 2.0}] spread [expr {($high - $low) / 2.0}]]
        } else {
            if {[llength $values] != [dict get $row samples]} {
                error "[dict get $row name] at $corner: [llength $values] samples, not [dict get $row samples]"
            }
            set sorted [lsort -real $values]
            dict set found $corner [dict create least [lindex $sorted 0] greatest [lindex $sorted end]]
        }
    }
    return $found
}

# A CACE summary as bin/gyre datasheet -doc copies it, with the run its first line names
proc ::datasheet_doc::summary {path source} {
    variable header
    if {![file isfile $path]} {
        error "$path: no such CACE summary; bin/gyre datasheet DATASHEET -source $source -doc [file dirname $path] writes it"
    }
    set first [lindex [split [::gyre::slurp $path] \n] 0]
    if {![regexp $header $first -> sheet named commit version]} {
        error "$path: the first line does not name the run that made it: $first"
    }
    if {$named ne $source} {
        error "$path: a summary of the $named run, where the $source run's is needed"
    }
    if {[catch {::gyre::datasheet::summary $path} rows]} {
        error "$path: $rows"
    }
    return [dict create path $path sheet $sheet commit $commit version $version rows $rows]
}

# The sizes file that a CACE datasheet named as it was committed
proc ::datasheet_doc::committed_sizes {repository commit sheet} {
    if {[catch {exec git -C $repository show $commit:$sheet 2>@1} text]} {
        error "git holds no $sheet at commit $commit"
    }
    if {![regexp {^# gyre: sizes (\S+)\n} $text -> sizes]} {
        error "$sheet at commit $commit names no sizes file in its first line"
    }
    return $sizes
}

# A figure of CACE's summary, "87.062 dB", in the row's own unit
proc ::datasheet_doc::cace_figure {path result text unit} {
    variable units
    if {![regexp {^(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?) (\S+)$} $text -> value shown]} {
        error "$path: $result reads '$text', not a number and its unit"
    }
    if {![dict exists $units $shown] || [dict get $units $shown] ne $unit} {
        error "$path: $result is in $shown, where the row is in $unit"
    }
    return $value
}

# What each row reads in a CACE summary: {min value max value}, or {} for a parameter left out of the run
proc ::datasheet_doc::cace_rows {summary source sheet config} {
    variable cace
    set path [dict get $summary path]
    set found {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {![dict exists $cace $name]} {
            continue
        }
        lassign [dict get $cace $name] result side
        if {[catch {parameter $sheet $result} parameter]} {
            error "[dict get $summary sheet]: no result $result for row $name"
        }
        if {$parameter in [dict get $::gyre::datasheet::left_out $source]} {
            dict set found $name {}
            continue
        }
        if {![dict exists $summary rows $result]} {
            error "$path: no row $result, which row $name needs"
        }
        set cells [dict get $summary rows $result]
        set figures {}
        foreach column [expr {$side eq "range" ? {min max} : $side}] {
            dict set figures $column [cace_figure $path $result [dict get $cells $column] [dict get $row unit]]
        }
        dict set found $name $figures
    }
    return $found
}

proc ::datasheet_doc::tree {described} {
    if {[regexp {^(.+)-dirty$} $described -> commit]} {
        return "the working tree after commit $commit"
    }
    return "commit $described"
}

# The parameter of CACE's datasheet that holds a result
proc ::datasheet_doc::parameter {sheet result} {
    dict for {parameter body} [dict get $sheet parameters] {
        if {[dict exists $body spec $result]} {
            return $parameter
        }
    }
    error "no parameter of CACE's datasheet holds $result"
}

# Figures as the document prints them
proc ::datasheet_doc::show {value} {
    if {abs($value) >= 1e5} {
        return [format %.0f $value]
    }
    return [format %.5g $value]
}

proc ::datasheet_doc::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::datasheet_doc::limit {row} {
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[show [dict get $row min]] to [show [dict get $row max]] $unit"
    } elseif {[dict exists $row min]} {
        return "at least [show [dict get $row min]] $unit"
    } elseif {[dict exists $row max]} {
        return "at most [show [dict get $row max]] $unit"
    }
    return "none"
}

# Margin as "27.05 dB (45.1 %)", the distance to the limit and its share of the limit, or the share alone
proc ::datasheet_doc::shown_margin {row value {share_only 0}} {
    set margin [margin $row $value]
    if {![llength $margin]} {
        return "-"
    }
    lassign $margin distance against
    set share [expr {$against == 0 ? "" : "[format %.3g [expr {100.0 * $distance / abs($against)}]] %"}]
    if {$share_only} {
        return $share
    }
    set text "[format %.4g $distance] [dict get $row unit]"
    return [expr {$share eq "" ? $text : "$text ($share)"}]
}

proc ::datasheet_doc::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc ::datasheet_doc::with_unit {value row} {
    return "[show $value] [dict get $row unit]"
}

proc ::datasheet_doc::at {pair row} {
    return "[with_unit [lindex $pair 1] $row] ([lindex $pair 0])"
}

# Everything the document is written from, read and checked before a line is written
proc ::datasheet_doc::gather {options} {
    variable cace
    set config [configuration [dict get $options config] [dict get $options design]]
    set folder [dict get $options report]
    if {$folder eq ""} {
        set folder [file join build signoff [dict get $config name]]
    }
    set report [report $folder $config]
    set picks [picks $config $report]

    # CACE's two runs, of one datasheet whose design is the report's
    set summaries {}
    foreach source {schematic rcx} {
        dict set summaries $source [summary [dict get $options $source] $source]
    }
    set sheet_path [dict get $summaries schematic sheet]
    if {[dict get $summaries rcx sheet] ne $sheet_path} {
        error "[dict get $options schematic] is of $sheet_path, [dict get $options rcx] of [dict get $summaries rcx sheet]"
    }
    lassign [dict values [::gyre::datasheet::read $sheet_path]] sheet sizes_path
    set design [file rootname [file tail $sizes_path]]
    if {$design ne [dict get $config design]} {
        error "CACE's summaries are of design $design ($sheet_path), the report of [dict get $config design]"
    }

    # A summary of a clean tree must be of the design that its datasheet named at that commit; one of a
    # tree with changes can only be taken as of the datasheet as it stands
    foreach source {schematic rcx} {
        set commit [dict get $summaries $source commit]
        if {[string match *-dirty $commit]} {
            continue
        }
        set named [committed_sizes $::datasheet_doc::home $commit $sheet_path]
        if {[::gyre::sizes::resolve $named] ne $sizes_path} {
            error "[dict get $options $source]: at commit $commit $sheet_path was the datasheet of $named, not of [::gyre::relative $sizes_path]"
        }
    }
    set sizes [::gyre::sizes::read $sizes_path]
    set figures {}
    foreach source {schematic rcx} {
        dict set figures $source [cace_rows [dict get $summaries $source] $source $sheet $config]
    }
    foreach row [dict get $config rows] {
        if {[dict get $row locked] && ![dict exists $row stretch] && ![dict exists $cace [dict get $row name]]} {
            error "row [dict get $row name] has no result in CACE's summaries"
        }
    }

    # Conditions
    set first [lindex [dict get $config corners] 0]
    foreach corner [dict get $config corners] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "[dict get $config limits]: a corner without '$key'"
            }
        }
        if {[dict get $corner vdd] != [dict get $first vdd]} {
            error "[dict get $config limits]: corners at more than one supply"
        }
    }
    foreach key {Cload Ibias} {
        if {![dict exists $sheet default_conditions $key typical]} {
            error "$sheet_path: no typical $key"
        }
    }
    if {abs([dict get $sheet default_conditions Ibias typical] - [dict get $sizes ibias]) > 1e-15} {
        error "$sheet_path: a reference current of [dict get $sheet default_conditions Ibias typical] A, where [::gyre::relative $sizes_path] gives [dict get $sizes ibias] A"
    }
    set vdd [dict get $first vdd]
    set conditions [dict create vdd $vdd common [format %.6g [expr {$vdd / 2.0}]] \
        ibias [format %.6g [expr {[dict get $sizes ibias] * 1e6}]] \
        load [format %.6g [expr {[dict get $sheet default_conditions Cload typical] * 1e12}]] \
        processes [dict get $sheet default_conditions corner enumerate] \
        temperatures [dict get $sheet default_conditions temperature enumerate]]
    dict set conditions sets [expr {[llength [dict get $conditions processes]] * [llength [dict get $conditions temperatures]]}]

    # Run names
    if {[catch {exec git -C $::gyre::home describe --always --dirty} described]} {
        error "can't name the commit: $described"
    }
    set json [dict get $report report]
    set command "signoff run [dict get $config path]"
    if {![dict get $config default]} {
        append command " -D design=[dict get $config design]"
    }
    set verdict [dict get $json verdict]
    if {[dict exists $json not_run] && [llength [dict get $json not_run]]} {
        append verdict " ([words [dict get $json not_run]] not run)"
    }
    set runs [dict create signoff "Run: `$command` (signoff [dict get $json version]), report `$folder/`, verdict $verdict, on [tree $described] as `git describe --always --dirty` read it when this file was written."]
    foreach source {schematic rcx} {
        set summary [dict get $summaries $source]
        dict set runs $source "Run: `bin/gyre datasheet $sheet_path -source $source` (CACE [dict get $summary version]), on [tree [dict get $summary commit]] as the first line of its summary records it."
    }

    set rows {}
    foreach row [dict get $config rows] {
        dict set rows [dict get $row name] $row
    }
    return [dict create config $config report $report picks $picks rows $rows sheet $sheet sheet_path $sheet_path \
        sizes_path [::gyre::relative $sizes_path] figures $figures conditions $conditions runs $runs \
        corners [lmap corner [dict get $config corners] {dict get $corner name}]]
}

proc ::datasheet_doc::opening {context} {
    dict with context {}
    set lines [list "# [dict get $config cell] datasheet" ""]
    lappend lines "[dict get $config cell] is a two-stage Miller operational amplifier on the 5 V devices of the [dict get $sheet PDK] PDK, run from a [dict get $conditions vdd] V supply. A PMOS input pair with a PMOS tail drives an NMOS current mirror, and an NMOS common-source stage with a PMOS current-source load follows it. Cc in series with Rz closes the Miller loop, and a diode-connected PMOS takes the reference current from `ibias` and sets the tail and second-stage currents by mirror ratios." ""
    lappend lines "This datasheet is of the design [dict get $config design], whose sizes are in `$sizes_path`. Its CACE datasheet, `$sheet_path`, describes it as \"[dict get $sheet description]\". The figures after extraction are signoff's, and the same rows are given beside them from CACE's runs on the schematic and on the netlist that CACE extracts from the same layout. Every table names the run that made it (section Runs)." ""
    return $lines
}

proc ::datasheet_doc::ports {context} {
    dict with context {}
    dict with conditions {}
    set takes [dict create vdd "$vdd V" vss "0 V" inp "non-inverting input, common mode $common V" \
        inn "inverting input, common mode $common V" out "drives $load pF" ibias "reference current, $ibias uA sunk to vss by the bench"]
    set rows {}
    foreach port [dict get $config ports] {
        if {![dict exists $takes $port] || ![dict exists $sheet pins $port type]} {
            error "port $port of [dict get $config path] has no description here or no pin in $sheet_path"
        }
        set type [dict get $sheet pins $port type]
        set direction [expr {$type in {power ground} ? [dict get {power supply ground ground} $type] : [dict get $sheet pins $port direction]}]
        lappend rows [list `$port` $direction [dict get $takes $port]]
    }
    return [list "## Ports" "" [table {port direction takes} $rows] ""]
}

proc ::datasheet_doc::conditions {context} {
    dict with context {}
    dict with conditions {}
    set lines [list "## Conditions" ""]
    lappend lines "Every figure is taken at a $vdd V supply with $load pF on `out` and a reference current of $ibias uA sunk from `ibias`. The inputs sit at a common mode of $common V in every bench but the slew bench, whose step is given with its rows. Signoff runs its benches at the corners below. CACE runs [words $processes] at [words $temperatures] C, $sets sets that hold these corners, with the passives paired in the same way, and its summary gives the least and greatest of each result over the $sets sets without naming the set." ""
    set rows {}
    foreach corner [dict get $config corners] {
        set row [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
        foreach key {res cap} {
            lappend row [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nominal"}]
        }
        lappend rows $row
    }
    lappend lines [table {corner process {temperature (C)} {supply (V)} resistors capacitors} $rows] ""
    return $lines
}

# A row of signoff's at its worst: name, what it measures, limit, figure, where, margin and status
proc ::datasheet_doc::worst_cells {context name} {
    dict with context {}
    set row [dict get $rows $name]
    set pick [dict get $picks $name]
    return [list `$name` [dict get $row about] [limit $row] [with_unit [dict get $pick value] $row] [dict get $pick where] \
        [shown_margin $row [dict get $pick value]] [dict get $report table [dict get $row about]]]
}

proc ::datasheet_doc::specification {context} {
    variable cace
    dict with context {}
    set spec {}
    set compared {}
    set statistics {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {![dict get $row locked] || [dict exists $row stretch]} {
            continue
        }
        lappend spec [worst_cells $context $name]
        if {[dict exists $row statistic]} {
            lappend statistics "The $name row is the mean plus and minus 3 sigma of [dict get $row samples] mismatch samples at each corner, and its worst is the end nearest its limit."
        }
        set pick [dict get $picks $name]
        set cells [list `$name` [limit $row] "[with_unit [dict get $pick value] $row] at [dict get $pick corner] ([shown_margin $row [dict get $pick value] 1])"]
        lassign [dict get $cace $name] result side
        foreach source {schematic rcx} {
            set found [dict get $figures $source $name]
            if {![dict size $found]} {
                lappend cells "not run"
                continue
            }
            set value [dict get $found [expr {$side eq "range" ? "min" : $side}]]
            # CACE's offset is abs(mean) plus 3 sigma, the magnitude of the worse end, so only its maximum holds it
            set held [expr {[dict exists $row statistic] ? [dict remove $row min] : $row}]
            lappend cells "[with_unit $value $row] ([shown_margin $held $value 1])"
        }
        lappend compared $cells
    }
    set netlist [expr {[dict get $report netlists] eq "layout" ? "after extraction" : "on the [join [dict get $report netlists] { and }] netlist"}]
    set lines [list "## Specification" ""]
    lappend lines "Each row of the specification is given at its worst corner $netlist, the least for a minimum and the greatest for a maximum. [join $statistics { }] The margin is the distance to the limit, and in parentheses that distance as a share of the limit, so a row past its limit has a negative margin. The status is signoff's." ""
    lappend lines [dict get $runs signoff] ""
    lappend lines [table {row measures limit worst where margin status} $spec] ""
    lappend lines "The table below gives the same rows on the schematic and on the netlist that CACE extracts from the layout beside signoff's figures, each with its margin as a share of the limit. CACE's figure is the least or greatest over its [dict get $conditions sets] sets, and its offset is abs(mean) plus 3 sigma over the mismatch samples of a set, which is the magnitude of the worse end." ""
    lappend lines [dict get $runs signoff] [dict get $runs schematic] [dict get $runs rcx] ""
    lappend lines [table {row limit signoff {CACE, schematic} {CACE, extracted}} $compared] ""
    return $lines
}

proc ::datasheet_doc::stretch {context} {
    variable cace
    dict with context {}
    set measured {}
    set ranges {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {![dict exists $row stretch] || [dict exists $row samples] || [dict get $picks $name corner] eq ""} {
            continue
        }
        set pick [dict get $picks $name]
        set at [expr {[limit $row] eq "none" ? "[dict get $pick where] (nominal)" : "[dict get $pick where] (worst)"}]
        lappend measured [list `$name` [dict get $row about] [limit $row] [with_unit [dict get $pick value] $row] $at \
            [at [dict get $pick least] $row] [at [dict get $pick greatest] $row] [shown_margin $row [dict get $pick value]]]
        if {![dict exists $cace $name]} {
            continue
        }
        set cells [list `$name`]
        foreach source {schematic rcx} {
            set found [dict get $figures $source $name]
            if {![dict size $found]} {
                lappend cells "not run"
            } elseif {[dict exists $found min] && [dict exists $found max]} {
                lappend cells "[show [dict get $found min]] to [with_unit [dict get $found max] $row]"
            } else {
                set value [lindex [dict values $found] 0]
                lappend cells "[with_unit $value $row] ([shown_margin $row $value 1])"
            }
        }
        lappend ranges $cells
    }
    set left_out [dict get $::gyre::datasheet::left_out rcx]
    set lines [list "## Stretch rows" ""]
    lappend lines "These rows gate nothing. A row with a limit is given at its worst corner with its margin, and a row without one at [lindex $corners 0], each with the corners of its least and greatest figure." ""
    lappend lines [dict get $runs signoff] ""
    lappend lines [table {row measures limit figure at least greatest margin} $measured] ""
    lappend lines "CACE gives a row with a limit at its worst over its [dict get $conditions sets] sets, and a row without one from its least to its greatest. [string totitle [words $left_out] 0 0] are left out of its run on the extracted netlist (\"CACE datasheets\", section The verdict)." ""
    lappend lines [dict get $runs schematic] [dict get $runs rcx] ""
    lappend lines [table {row {CACE, schematic} {CACE, extracted}} $ranges] ""
    return $lines
}

proc ::datasheet_doc::mismatch {context} {
    dict with context {}
    set worst {}
    set spreads {}
    set counts {}
    set gating {}
    foreach row [dict get $config rows] {
        if {![dict exists $row samples]} {
            continue
        }
        set name [dict get $row name]
        lappend worst [worst_cells $context $name]
        if {[dict get $row locked] && ![dict exists $row stretch]} {
            lappend gating $name
        }
        if {[dict get $row samples] ni $counts} {
            lappend counts [dict get $row samples]
        }
        if {![dict exists $row statistic]} {
            continue
        }

        # The row of single samples of the same figure at the same corners, where there is one
        set partner {}
        foreach other [dict get $config rows] {
            if {[dict exists $other samples] && ![dict exists $other statistic] && [dict get $other figure] eq [dict get $row figure]
                    && [dict exists $other corners] && [dict exists $row corners] && [dict get $other corners] eq [dict get $row corners]} {
                set partner $other
            }
        }
        set statistics [spreads $row [dict get $report values $name] $corners]
        set samples [expr {[llength $partner] ? [spreads $partner [dict get $report values [dict get $partner name]] $corners] : {}}]
        foreach corner $corners {
            if {![dict exists $statistics $corner]} {
                continue
            }
            set cells [list `$name` $corner [with_unit [dict get $statistics $corner mean] $row] [with_unit [dict get $statistics $corner spread] $row]]
            if {[dict exists $samples $corner]} {
                lappend cells [with_unit [dict get $samples $corner least] $row] [with_unit [dict get $samples $corner greatest] $row]
            } else {
                lappend cells "not kept" "not kept"
            }
            lappend spreads $cells
        }
    }
    if {![llength $worst]} {
        return {}
    }
    set lines [list "## Mismatch" ""]
    lappend lines "The mismatch rows run [words $counts] fixed-seed samples at each of their corners. A 3 sigma row holds the mean plus and minus 3 sigma at each corner to its limit, and a row of samples every single sample. Only the rows of the specification gate ([words $gating] here), and the others are stretch rows." ""
    lappend lines [dict get $runs signoff] ""
    lappend lines [table {row measures limit worst where margin status} $worst] ""
    lappend lines "The mean and 3 sigma at each corner come from the two ends that signoff keeps. The least and greatest single samples are those of the row of samples of the same figure, and signoff keeps no single samples of a row without one." ""
    lappend lines [dict get $runs signoff] ""
    lappend lines [table {row corner mean {3 sigma} {least sample} {greatest sample}} $spreads] ""
    return $lines
}

proc ::datasheet_doc::area {context} {
    variable cace
    dict with context {}
    set found {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        if {[dict get $picks $name corner] ne "" || [dict exists $row samples]} {
            continue
        }
        lappend found [list `$name` "signoff, [dict get $picks $name where]" [with_unit [dict get $picks $name value] $row]]
        if {![dict exists $cace $name]} {
            continue
        }
        set result [lindex [dict get $cace $name] 0]
        set tool [dict get $sheet parameters [parameter $sheet $result] tool]
        foreach source {schematic rcx} {
            set values [dict get $figures $source $name]
            if {[dict size $values]} {
                lappend found [list `$name` "CACE's [lindex $tool 0] on the $source run" [with_unit [lindex [dict values $values] 0] $row]]
            }
        }
    }
    if {![llength $found]} {
        return {}
    }
    set lines [list "## Area" ""]
    lappend lines [dict get $runs signoff] [dict get $runs rcx] ""
    lappend lines [table {row from value} $found] ""
    return $lines
}

proc ::datasheet_doc::runs {context} {
    dict with context {}
    set lines [list "## Runs" ""]
    lappend lines "Signoff's report folder records no commit, so its run is named by what `git describe --always --dirty` gave when this file was written. That is the tree of the run only when nothing changed in between. Each CACE run is named by the first line of its summary, which `bin/gyre datasheet -doc` writes at the end of the run, and a summary of a clean tree must come from a datasheet that named this design's sizes file at that commit. A tree with changes not yet committed is named as the working tree after its last commit." ""
    lappend lines "`make datasheet-doc` writes this file after a sign-off of the design and the two CACE runs `bin/gyre datasheet $sheet_path -doc FOLDER` and `bin/gyre datasheet $sheet_path -source rcx -doc FOLDER`. The test `datasheet_doc_matches_runs` writes it again from the runs of `make test` and fails when any line but the Run lines differs from the committed file."
    return $lines
}

proc ::datasheet_doc::write {options} {
    set context [gather $options]
    set lines [list "<!-- Generated by scripts/datasheet-doc.tcl (make datasheet-doc) from signoff's report and CACE's summaries; edit the generator, not this file. -->"]
    foreach section {opening ports conditions specification stretch mismatch area runs} {
        lappend lines {*}[$section $context]
    }
    return [join $lines \n]\n
}

proc ::datasheet_doc::main {argv} {
    set options [dict create config "" design "" report "" schematic "" rcx "" out ""]
    if {[llength $argv] % 2} {
        error "usage: tclsh scripts/datasheet-doc.tcl -config TOML \[-design NAME\] \[-report FOLDER\] -schematic MD -rcx MD -out PATH"
    }
    foreach {option value} $argv {
        set key [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $options $key]} {
            error "unknown option '$option'"
        }
        dict set options $key $value
    }
    foreach key {config schematic rcx out} {
        if {[dict get $options $key] eq ""} {
            error "give -$key"
        }
    }
    set text [write $options]
    file mkdir [file dirname [dict get $options out]]
    ::gyre::runner::write [dict get $options out] $text
    puts "wrote [dict get $options out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $::datasheet_doc::home
    if {[catch {::datasheet_doc::main $argv} message]} {
        puts stderr "datasheet-doc: $message"
        exit 1
    }
}
