# CACE datasheets: the folders CACE wants, its run, and our verdict on what it printed

namespace eval ::gyre::datasheet {
    # The venv that .ci/run and make install CACE into
    variable cace [file join $::gyre::home build venv bin cace]
    variable sources {schematic rcx}
    variable plots {pm_vs_corner ugb_vs_corner offset_histogram}
    # Parameters left out of a source. Area is a layout figure. On the R-C netlist that CACE extracts
    # (about 15,000 lines for the block) one slew transient takes 110 s of a core and the swing bench
    # steps tens of op-points, so both run on the schematic only.
    variable left_out {schematic {area} rcx {slew swing}}
    # A node of an extracted netlist with only capacitors on it gets this resistance to ground
    variable leak 1e15

    # CACE's own extraction, by its own code, ahead of the run that simulates its netlist
    variable extract {
import sys
from cace.parameter.parameter_manager import ParameterManager
from cace.common.cace_regenerate import regenerate_netlists

manager = ParameterManager(max_jobs=1)
if manager.load_datasheet(sys.argv[1], init_run_dir=False):
    sys.exit(f"CACE can't read {sys.argv[1]}")
manager.set_runtime_options("netlist_source", sys.argv[2])
manager.set_runtime_options("force", True)
if not regenerate_netlists(manager.datasheet, manager.runtime_options):
    sys.exit(f"CACE's {sys.argv[2]} extraction failed")
}
}

# The datasheet, with the sizes file that its first line names
proc ::gyre::datasheet::read {path} {
    if {![file isfile $path]} {
        error "$path: no such datasheet"
    }
    set text [::gyre::slurp $path]
    if {![regexp {^# gyre: sizes (\S+)\n} $text -> sizes]} {
        error "$path: the first line must be '# gyre: sizes PATH', naming the design's sizes file"
    }
    package require yaml
    if {[catch {::yaml::yaml2dict -stream $text} sheet]} {
        error "$path: not YAML that can be read: $sheet"
    }
    foreach key {name PDK paths parameters} {
        if {![dict exists $sheet $key]} {
            error "$path: no '$key'"
        }
    }
    foreach key {schematic netlist runs documentation templates} {
        if {![dict exists $sheet paths $key]} {
            error "$path: no path '$key'"
        }
    }
    return [dict create sheet $sheet sizes [::gyre::sizes::resolve $sizes]]
}

# Every result that the datasheet holds a spec for, as {parameter result} pairs
proc ::gyre::datasheet::results {sheet} {
    set pairs {}
    dict for {parameter body} [dict get $sheet parameters] {
        if {![dict exists $body spec]} {
            error "parameter $parameter has no spec"
        }
        foreach result [dict keys [dict get $body spec]] {
            lappend pairs [list $parameter $result]
        }
    }
    return $pairs
}

# The corner library and the init file of a kit, as signoff composes its corners: tt with nominal
# passives, ss with high R and C, ff with low, each also with mismatch (_mm) for the offset samples
proc ::gyre::datasheet::corners {kitname folder} {
    set kit [::gyre::kit::load $kitname]
    file mkdir $folder
    set lines [list "* Corners of $kitname for the CACE templates, written by bin/gyre datasheet"]
    foreach {section corner} {tt tt_27 ss ss_125 ff ff_125} {
        foreach mismatch {0 1} {
            set name [expr {$mismatch ? "${section}_mm" : $section}]
            lappend lines ".lib $name" {*}[::gyre::kit::models $kit $corner $mismatch] {*}[::gyre::kit::extracted $kit $corner] ".endl $name" ""
        }
    }
    ::gyre::runner::write [file join $folder corners.lib] [join $lines \n]
    set init [::gyre::slurp [file join [dict get $kit root] [dict get $kit init]]]
    ::gyre::runner::write [file join $folder spiceinit] "$init\nset num_threads=1\n"
}

# The cells of summary.md's table: result -> {parameter status min typ max}
proc ::gyre::datasheet::summary {path} {
    if {![file isfile $path]} {
        error "CACE wrote no summary ($path)"
    }
    set rows {}
    foreach line [split [::gyre::slurp $path] \n] {
        if {![string match |* $line] || [string match {*Parameter*Tool*Result*} $line] || [string match {| :--*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map [list \u200b ""] $cell]}]
        if {[llength $cells] != 10} {
            error "$path: a row of [llength $cells] cells, not 10: $line"
        }
        lassign $cells display tool result min_limit min_value typ_target typ_value max_limit max_value status
        dict set rows $result [dict create display $display status [lindex $status 0] min $min_value typ $typ_value max $max_value]
    }
    return $rows
}

# Every data file of a run with its conditions: one row a data file
proc ::gyre::datasheet::collect {run sheet {skipped {}}} {
    package require yaml
    set rows {}
    dict for {parameter body} [dict get $sheet parameters] {
        if {![dict exists $body tool ngspice] || $parameter in $skipped} {
            continue
        }
        set variables [dict get $body tool ngspice variables]
        set folder [file join $run parameters $parameter]
        set files [lsort -dictionary [glob -nocomplain -directory $folder -type f */*.data */*/*.data]]
        if {![llength $files]} {
            error "parameter $parameter: CACE left no data file under $folder"
        }
        foreach file $files {
            set values [regexp -all -inline {\S+} [::gyre::slurp $file]]
            if {[llength $values] != [llength $variables]} {
                error "$file: [llength $values] values where the template writes [llength $variables] ([join $variables {, }])"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$file: '$value' is not a number"
                }
            }
            set conditions [::yaml::yaml2dict -file [file join [file dirname $file] conditions.yaml]]
            set row [dict create parameter $parameter]
            foreach key {corner temperature iterations} {
                if {[dict exists $conditions $key]} {
                    dict set row $key [dict get $conditions $key]
                }
            }
            foreach name $variables value $values {
                if {$name ne "null"} {
                    dict set row $name $value
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

# Where each result is least and greatest over the runs: result -> {least {value corner} greatest
# {value corner}}, with corners named as signoff names them (ss_125, tt_m40). The offset is reduced
# from its samples here too, abs(mean) plus 3 sigma a set, as a second reading of the user script.
proc ::gyre::datasheet::extremes {figures} {
    set sets {}
    set found {}
    foreach row $figures {
        set temperature [dict get $row temperature]
        set corner [dict get $row corner]_[expr {$temperature < 0 ? "m[expr {-$temperature}]" : $temperature}]
        dict for {name value} $row {
            if {$name in {parameter corner temperature iterations}} {
                continue
            }
            if {$name eq "vos" && [dict exists $row iterations]} {
                dict lappend sets $corner $value
            }
            foreach {side test} {least < greatest >} {
                if {![dict exists $found $name $side] || [expr "\$value $test [lindex [dict get $found $name $side] 0]"]} {
                    dict set found $name $side [list $value $corner]
                }
            }
        }
    }
    dict for {corner samples} $sets {
        if {[catch {::gyre::spread $samples} spread]} {
            error "$corner: $spread"
        }
        set value [dict get $spread worst]
        foreach {side test} {least < greatest >} {
            if {![dict exists $found offset $side] || [expr "\$value $test [lindex [dict get $found offset $side] 0]"]} {
                dict set found offset $side [list $value $corner]
            }
        }
    }
    return $found
}

# The DUT netlist that CACE wrote keeps the symbol's port order, which CACE itself does not check
proc ::gyre::datasheet::ports {netlist} {
    if {![file isfile $netlist]} {
        error "CACE wrote no netlist of the amplifier ($netlist)"
    }
    set ports [dict get [::gyre::design::topology] ports]
    if {![regexp -line {^\.subckt\s+miller_opamp\s+(.*)$} [::gyre::slurp $netlist] -> found]} {
        error "$netlist has no .subckt miller_opamp"
    }
    if {[regexp -all -inline {\S+} $found] ne $ports} {
        error "$netlist: ports '[string trim $found]', where the symbol has '$ports'"
    }
}

# The elements of a netlist's lines, each {first last text}: its first and last line, and its text with
# every continuation line joined
proc ::gyre::datasheet::elements {lines} {
    set elements {}
    set index 0
    foreach line $lines {
        if {[string match +* $line]} {
            if {![llength $elements]} {
                error "a continuation line with nothing to continue"
            }
            lassign [lindex $elements end] first - joined
            lset elements end [list $first $index "$joined [string range $line 1 end]"]
        } else {
            lappend elements [list $index $index $line]
        }
        incr index
    }
    return $elements
}

# The nodes and the subcircuit's name of a call's fields, up to its first parameter
proc ::gyre::datasheet::call {fields} {
    set nodes {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            break
        }
        lappend nodes $field
    }
    return $nodes
}

# The nodes of a flat extracted netlist that carry only capacitors, in the order first met, with the
# ports and element names. Magic gives the poly of an IHP rhigh bar its capacitance but writes the bar
# as a device between its two heads, so the bar itself is such a node, which ngspice can't solve at DC.
proc ::gyre::datasheet::floating {text} {
    set lines [lmap element [elements [split $text \n]] {lindex $element 2}]

    set ports {}
    set state before
    set kinds [dict create]
    set names {}
    foreach line $lines {
        regsub {\s\$.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string match {\**} [lindex $fields 0]]} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "more than one .subckt, where the extracted netlist is flat"
            }
            set ports [lrange $fields 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error ".ends with no .subckt"
            }
            set state after
            continue
        }
        if {$first eq ".end"} {
            continue
        }
        if {$state ne "inside"} {
            error "a line outside the .subckt: $line"
        }
        switch -glob -- $first {
            c* - r* {
                if {[llength $fields] < 4} {
                    error "an element with two nodes and no value: $line"
                }
                set nodes [lrange $fields 1 2]
            }
            x* {
                set nodes [call $fields]
                if {[llength $nodes] < 2} {
                    error "a subcircuit call with no node or no name: $line"
                }
                set nodes [lrange $nodes 0 end-1]
            }
            default {
                error "a line gyre does not read in an extracted netlist: $line"
            }
        }
        lappend names $first
        set kind [string index $first 0]
        foreach node $nodes {
            dict set kinds $node $kind 1
        }
    }
    if {$state eq "before"} {
        error "no .subckt"
    }
    if {$state eq "inside"} {
        error "no .ends"
    }

    set found {}
    dict for {node seen} $kinds {
        if {[dict keys $seen] eq "c" && $node ni $ports && $node ne "0"} {
            lappend found $node
        }
    }
    return [dict create nodes $found ports $ports names $names]
}

# Each node with only capacitors gets a DC path to the ground pin through 1e15 ohm. No DC current can
# flow into such a node, so the operating point is the extraction's, and every capacitor stays as
# extracted. Returns the nodes so mended.
proc ::gyre::datasheet::mend {path ground} {
    variable leak
    if {![file isfile $path]} {
        error "CACE wrote no extracted netlist ([::gyre::relative $path])"
    }
    set text [::gyre::slurp $path]
    if {[catch {floating $text} found]} {
        error "[::gyre::relative $path]: $found"
    }
    if {$ground ni [dict get $found ports]} {
        error "[::gyre::relative $path]: the ground pin '$ground' is no port of the .subckt"
    }
    set nodes [dict get $found nodes]
    if {![llength $nodes]} {
        return {}
    }
    set added {}
    foreach node $nodes {
        set name rfloat[llength $added]
        if {$name in [dict get $found names]} {
            error "[::gyre::relative $path]: it has an element $name already"
        }
        lappend added "Rfloat[llength $added] $node $ground $leak"
    }
    regexp -line -nocase -indices {^\s*\.ends\M} $text place
    set at [lindex $place 0]
    ::gyre::runner::write $path "[string range $text 0 [expr {$at - 1}]][join $added \n]\n[string range $text $at end]"
    return $nodes
}

# Each subcircuit call of a model in PARAMETERS (model -> {name value ...}) takes those parameters where
# its line does not give them already. Returns the number of instances so given.
proc ::gyre::datasheet::parameterise {path parameters} {
    set lines [split [::gyre::slurp $path] \n]
    set count 0
    foreach element [elements $lines] {
        lassign $element first last joined
        regsub {\s\$.*$} $joined {} joined
        set fields [regexp -all -inline {\S+} $joined]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set model [lindex [call $fields] end]
        if {![dict exists $parameters $model]} {
            continue
        }
        set added {}
        dict for {name value} [dict get $parameters $model] {
            if {![regexp -nocase "(^|\\s)$name=" $joined]} {
                lappend added $name=$value
            }
        }
        if {[llength $added]} {
            if {[regexp {\s\$} [lindex $lines $last]]} {
                error "[::gyre::relative $path]: a comment ends the line where $model's parameters would go: [lindex $lines $last]"
            }
            lset lines $last "[lindex $lines $last] [join $added]"
            incr count
        }
    }
    if {$count} {
        ::gyre::runner::write $path [join $lines \n]
    }
    return $count
}

# The parameters that each model of a kit takes in an extracted netlist, model -> {name value ...}
proc ::gyre::datasheet::extracted_parameters {kit} {
    set parameters {}
    dict for {model device} [dict get $kit devices] {
        if {[dict exists $device extracted]} {
            dict set parameters [dict get $device name] [dict get $device extracted]
        }
    }
    return $parameters
}

# The sheet's one ground pin
proc ::gyre::datasheet::ground {sheet} {
    set grounds {}
    if {[dict exists $sheet pins]} {
        dict for {pin body} [dict get $sheet pins] {
            if {[dict exists $body type] && [dict get $body type] eq "ground"} {
                lappend grounds $pin
            }
        }
    }
    if {[llength $grounds] != 1} {
        error "[llength $grounds] pins of type ground, where the extracted netlist needs one"
    }
    return [lindex $grounds 0]
}

# The project's verdict on a run: every result of the spec has a row, a Fail is allowed only where
# signoff/pending lists it, and anything else fails
proc ::gyre::datasheet::judge {name source sheet rows listed {skipped {}}} {
    set failures {}
    set lines {}
    foreach pair [results $sheet] {
        lassign $pair parameter result
        set key cace_${name}_${source}_$result
        if {![dict exists $rows $result]} {
            lappend failures "$parameter/$result: no row in CACE's summary"
            continue
        }
        set row [dict get $rows $result]
        set status [dict get $row status]
        set shown [format "%-8s %-10s %-14s min %-14s typ %-14s max %-14s" $status $parameter $result \
            [dict get $row min] [dict get $row typ] [dict get $row max]]
        if {$parameter in $skipped} {
            if {$status ne "Skip"} {
                lappend failures "$parameter/$result: $status, where it was left out of this run"
            }
            append shown " (left out of the $source run)"
        } elseif {$status eq "Pass" && $key in $listed} {
            lappend failures "$parameter/$result passes, but signoff/pending lists gyre:miss:$key; drop the row"
        } elseif {$status eq "Fail" && $key in $listed} {
            append shown " (listed: gyre:miss:$key)"
        } elseif {$status ne "Pass"} {
            lappend failures "$parameter/$result: $status"
        }
        lappend lines $shown
    }
    return [list $lines $failures]
}

proc ::gyre::datasheet::listed {} {
    set names {}
    set path [file join $::gyre::home signoff pending]
    if {![file isfile $path]} {
        error "no signoff/pending"
    }
    foreach line [split [::gyre::slurp $path] \n] {
        if {[regexp {^gyre:miss:(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc ::gyre::datasheet::run {path source jobs doc} {
    variable cace
    variable sources
    if {$source ni $sources} {
        error "-source takes [join $sources { or }], not '$source'"
    }
    lassign [dict values [read $path]] sheet sizes
    set name [file rootname [file tail $path]]
    set kitname [dict get [::gyre::sizes::read $sizes] kit]
    set kit [::gyre::kit::load $kitname]
    if {[file tail [dict get $kit root]] ne [dict get $sheet PDK]} {
        error "$path names PDK [dict get $sheet PDK], but [::gyre::relative $sizes] is sized for kit '$kitname'"
    }
    set root [file normalize [file join [file dirname $path] [dict get $sheet paths root]]]
    if {$root ne $::gyre::home} {
        error "$path: its root must be the project's ([::gyre::relative $root] is not)"
    }
    if {![file executable $cace]} {
        error "no CACE at [::gyre::relative $cace]: run make cace"
    }

    # CACE wants the design's schematic and symbol side by side
    set schematic [::gyre::design::schematic $sizes]
    if {![file isfile $schematic]} {
        error "no schematic [::gyre::relative $schematic]: [::gyre::design::hint $sizes]"
    }
    set folder [file join $root [dict get $sheet paths schematic]]
    file delete -force $folder [file join $root [dict get $sheet paths netlist]]
    file mkdir $folder
    file copy $schematic [file join $folder miller_opamp.sch]
    file copy [file join $root views miller_opamp.sym] [file join $folder miller_opamp.sym]
    if {$source eq "rcx"} {
        if {![dict exists $sheet paths layout]} {
            error "$path has no layout path, so it can't run on the extracted netlist"
        }
        set gds [file join $root [dict get $sheet paths layout] miller_opamp.gds]
        if {![file isfile $gds]} {
            error "no layout [::gyre::relative $gds]: run make design-layout SIZES=[::gyre::relative $sizes]"
        }
        set ground [ground $sheet]
    }
    corners $kitname [file join $root build cace [dict get $sheet PDK]]

    # Each source runs in a folder of its own, emptied first, because CACE names its run folders by
    # the second and a second run in the same second would land in the first one's folder
    set runs [file join $root build cace $name runs-$source]
    set docs [file join $root [dict get $sheet paths documentation]]
    file delete -force $runs [file join $docs miller_opamp_$source.md] [file join $docs miller_opamp $source]
    set log [file join $root build cace $name $source.log]
    file mkdir [file dirname $log]
    ::gyre::runner::write $log ""
    set command [list $cace $path -s $source -j $jobs --no-progress-bar --nofail --run-path $runs]
    variable left_out
    set skipped [lmap parameter [dict get $left_out $source] {
        expr {[dict exists $sheet parameters $parameter] ? $parameter : [continue]}
    }]
    if {[llength $skipped]} {
        lappend command -sp {*}$skipped
    }

    # CACE extracts first, by its own code, and we mend its netlist before any bench reads it. The run
    # that follows finds the netlist newer than the layout and simulates it as it stands.
    set mended {}
    if {$source eq "rcx"} {
        variable extract
        set python [file join [file dirname $cace] python]
        if {[catch {exec $python -c $extract [file normalize $path] rcx >>$log 2>@1} message]} {
            error "CACE's extraction stopped: $message (see [::gyre::relative $log])"
        }
        set netlist [file join $root [dict get $sheet paths netlist] rcx miller_opamp.spice]
        set mended [mend $netlist $ground]
        set given [parameterise $netlist [extracted_parameters $kit]]
        set extracted [::gyre::slurp $netlist]
    }

    if {[catch {exec {*}$command >>$log 2>@1} message]} {
        error "CACE stopped: $message (see [::gyre::relative $log])"
    }
    if {$source eq "rcx" && (![file isfile $netlist] || [::gyre::slurp $netlist] ne $extracted)} {
        error "CACE wrote its extracted netlist again during the run, so the benches did not read the one mended ([::gyre::relative $log])"
    }
    set folders [glob -nocomplain -directory $runs -type d RUN_*]
    if {[llength $folders] != 1} {
        error "CACE left [llength $folders] run folders in [::gyre::relative $runs], not one"
    }
    set run [lindex $folders 0]

    ports [file join $root [dict get $sheet paths netlist] schematic miller_opamp.spice]
    set figures [collect $run $sheet $skipped]
    set table [file join $root build cace $name $source.tsv]
    write_table $table $figures

    lassign [judge $name $source $sheet [summary [file join $run summary.md]] [listed] $skipped] shown failures
    puts "datasheet [::gyre::relative $path], $source netlist, CACE run [::gyre::relative $run]"
    if {[llength $mended]} {
        variable leak
        puts "  nodes of the extracted netlist with only capacitors, given $leak ohm to $ground: [join $mended {, }]"
    }
    if {$source eq "rcx" && $given} {
        puts "  instances given the kit's parameters for an extracted netlist: $given"
    }
    foreach line $shown {
        puts "  $line"
    }
    puts "  where each result is least and greatest (SI units):"
    set extremes [extremes $figures]
    set summary [summary [file join $run summary.md]]
    if {[dict exists $extremes offset] && [dict exists $summary offset]} {
        set shown_max [dict get $summary offset max]
        set ours [lindex [dict get $extremes offset greatest] 0]
        if {![regexp {^([-0-9.eE+]+) mV$} $shown_max -> cace] || abs($cace - $ours * 1e3) > 6e-4} {
            lappend failures "offset: CACE's script shows '$shown_max' at worst, the samples give [format %.4f [expr {$ours * 1e3}]] mV"
        }
    }
    dict for {result sides} $extremes {
        puts [format "    %-12s least %-12.5g at %-7s greatest %-12.5g at %s" $result {*}[dict get $sides least] {*}[dict get $sides greatest]]
    }
    puts "figures of every run: [::gyre::relative $table]"
    if {$doc ne ""} {
        copy_doc $path $name $source $docs $doc
    }
    if {[llength $failures]} {
        error "datasheet $name ($source) failed: [join $failures {; }]"
    }
    return 0
}

# The figures of every run as a TSV table, one column for every key of any run, '-' where a run has none
proc ::gyre::datasheet::write_table {path figures} {
    set columns {}
    foreach row $figures {
        foreach key [dict keys $row] {
            if {$key ni $columns} {
                lappend columns $key
            }
        }
    }
    set lines [list [join $columns \t]]
    foreach row $figures {
        lappend lines [join [lmap key $columns {expr {[dict exists $row $key] ? [dict get $row $key] : "-"}}] \t]
    }
    file mkdir [file dirname $path]
    ::gyre::runner::write $path [join $lines \n]\n
}

# CACE's markdown datasheet and our plots, under doc/, saying what made them
proc ::gyre::datasheet::copy_doc {path name source docs target} {
    variable plots
    set markdown [file join $docs miller_opamp_$source.md]
    if {![file isfile $markdown]} {
        error "CACE wrote no datasheet [::gyre::relative $markdown]"
    }
    if {[catch {exec git -C $::gyre::home describe --always --dirty} commit]} {
        error "can't name the commit: $commit"
    }
    file mkdir [file join $target $name $source]
    set text [::gyre::slurp $markdown]
    set text [string map [list "(./miller_opamp/$source/" "(./$name/$source/"] $text]
    set header "<!-- Made by bin/gyre datasheet [::gyre::relative [file normalize $path]] -source $source on commit $commit; CACE 2.13.0 wrote the rest. -->\n"
    ::gyre::runner::write [file join $target ${name}_$source.md] $header$text
    foreach plot $plots {
        set file [file join $docs miller_opamp $source $plot.png]
        if {[file isfile $file]} {
            file copy -force $file [file join $target $name $source $plot.png]
        }
    }
}

proc ::gyre::cmd_datasheet {path args} {
    set options [options $args [list source schematic j {} doc ""]]
    return [datasheet::run $path [dict get $options source] [jobs [dict get $options j]] [dict get $options doc]]
}
