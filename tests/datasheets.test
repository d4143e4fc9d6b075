# The CACE datasheets: our verdict on what CACE prints, its data files, the offset script, and CACE's
# figures against our own runner and signoff

file mkdir runs/tests/cace
set python [file normalize build/venv/bin/python]

# The committed templates and datasheets are what the generator writes, so none can drift from its bench
# or its limits; a datasheet for another sizes file is held to its kit's limits and its own current
case datasheet_files_from_generator {
    set out runs/tests/cace/generated
    file delete -force $out
    exec tclsh cace/generate.tcl -out $out miller_sky130 miller_sky130_hand miller_ihp miller_sky130_migrated -sizes tests/cases/sizes/ibias_0u6.sizes
    foreach path [concat [glob cace/*.yaml] [glob cace/templates/*.sch]] {
        set fresh [file join $out [string range $path [string length cace/] end]]
        if {![file isfile $fresh] || [::gyre::slurp $fresh] ne [string map {"root: .." "root: ../../../.."} [::gyre::slurp $path]]} {
            error "$path differs from what cace/generate.tcl writes: run make templates"
        }
    }
    set text [::gyre::slurp $out/ibias_0u6.yaml]
    foreach wanted {"# gyre: sizes tests/cases/sizes/ibias_0u6.sizes" "typical: 6e-07" "root: ../../../.." "signoff/miller_sky130.limits.toml"} {
        if {[string first $wanted $text] < 0} { error "the datasheet of ibias_0u6 lacks '$wanted'" }
    }
    set code [catch {exec tclsh cace/generate.tcl -out $out -sizes tests/cases/sizes/nokit.sizes 2>@1} output]
    if {!$code || ![string match "*unknown kit 'nokit'*" $output]} { error "a sizes file of kit nokit: $output" }
}

# Summary rows as cells; a row of the wrong width and a missing summary are errors
case datasheet_summary_cells {
    set rows [::gyre::datasheet::summary tests/cases/cace/summary_mixed.md]
    foreach {result status min} {iq Pass "5.506 µA" gain Fail "59.990 dB" pm Error "" area Skip ""} {
        if {[dict get $rows $result status] ne $status || [dict get $rows $result min] ne $min} {
            error "$result read as [dict get $rows $result]"
        }
    }
    refused {a row of 9 cells, not 10} { ::gyre::datasheet::summary tests/cases/cace/summary_short_row.md }
    refused {CACE wrote no summary} { ::gyre::datasheet::summary tests/cases/cace/absent.md }
}

# A Fail passes only where signoff/pending lists it, a listed row that passes must be dropped, an
# Error never passes, a row missing from the summary fails, and Skip is right only for a left-out parameter
case datasheet_judge {
    set rows [::gyre::datasheet::summary tests/cases/cace/summary_mixed.md]
    set sheet {parameters {op {spec {iq {}}} ac {spec {gain {}}}}}
    foreach {listed wanted} {
        {cace_x_schematic_gain} {}
        {} {{ac/gain: Fail}}
        {cace_x_schematic_gain cace_x_schematic_iq} {{op/iq passes, but signoff/pending lists gyre:miss:cace_x_schematic_iq; drop the row}}
    } {
        set failures [lindex [::gyre::datasheet::judge x schematic $sheet $rows $listed] 1]
        if {$failures ne $wanted} { error "listed '$listed' gives '$failures'" }
    }
    set failures [lindex [::gyre::datasheet::judge x schematic {parameters {ac {spec {pm {} ugb {}}}}} $rows {}] 1]
    if {$failures ne {{ac/pm: Error} {ac/ugb: no row in CACE's summary}}} { error $failures }
    set area {parameters {area {spec {area {}}}}}
    if {[lindex [::gyre::datasheet::judge x schematic $area $rows {} area] 1] ne {}} { error "a left-out Skip failed" }
    if {[lindex [::gyre::datasheet::judge x rcx $area $rows {}] 1] ne {{area/area: Skip}}} { error "a Skip passed on a run that kept it" }
    set iq {parameters {op {spec {iq {}}}}}
    if {[lindex [::gyre::datasheet::judge x rcx $iq $rows {} op] 1] ne {{op/iq: Pass, where it was left out of this run}}} {
        error "a left-out parameter that ran was not caught"
    }
}

# A run folder of CACE's shape, written by the test: parameter -> {run {conditions values}}
proc cace_run {folder parameters} {
    file delete -force $folder
    dict for {parameter runs} $parameters {
        dict for {run content} $runs {
            lassign $content conditions values
            set path [file join $folder parameters $parameter $run]
            file mkdir $path
            ::gyre::runner::write [file join $path conditions.yaml] $conditions
            ::gyre::runner::write [file join $path ${parameter}_0.data] "$values\n"
        }
    }
}

# Every data file is read whole with its conditions; a short or garbled file, or none, is an error
case datasheet_collect {
    set sheet {parameters {ac {tool {ngspice {variables {gain null pm}}}}}}
    set folder runs/tests/cace/collect
    cace_run $folder {ac {run_0 {"corner: tt\ntemperature: 27\n" "92.1 1101.9 78.7"}}}
    set rows [::gyre::datasheet::collect $folder $sheet]
    if {$rows ne {{parameter ac corner tt temperature 27 gain 92.1 pm 78.7}}} { error "read $rows" }

    cace_run $folder {ac {run_0 {"corner: tt\ntemperature: 27\n" "92.1"}}}
    refused {1 values where the template writes 3 \(gain, null, pm\)} { ::gyre::datasheet::collect $folder $sheet }
    cace_run $folder {ac {run_0 {"corner: tt\ntemperature: 27\n" "92.1 1101.9 x"}}}
    refused {'x' is not a number} { ::gyre::datasheet::collect $folder $sheet }
    file delete -force $folder
    file mkdir [file join $folder parameters ac]
    refused {CACE left no data file} { ::gyre::datasheet::collect $folder $sheet }
    if {[::gyre::datasheet::collect $folder $sheet ac] ne {}} { error "a left-out parameter gave rows" }
}

# The figures' table has one column for every key of any run, in the order first met, and '-' where a
# run has none, into a folder that does not exist yet
case datasheet_table_columns {
    set path runs/tests/cace/table/new/figures.tsv
    file delete -force runs/tests/cace/table
    ::gyre::datasheet::write_table $path {{parameter ac gain 92.1} {parameter psrr psrr_db 71 corner ss}}
    set lines [split [string trimright [::gyre::slurp $path] \n] \n]
    set wanted [list "parameter\tgain\tpsrr_db\tcorner" "ac\t92.1\t-\t-" "psrr\t-\t71\tss"]
    if {$lines ne $wanted} { error "read back [join $lines |]" }
}

# CACE's netlist of the amplifier keeps the symbol's port order
case datasheet_ports {
    set path runs/tests/cace/ports.spice
    ::gyre::runner::write $path ".subckt miller_opamp vdd vss inp inn out ibias\n.ends\n"
    ::gyre::datasheet::ports $path
    ::gyre::runner::write $path ".subckt miller_opamp vdd vss inn inp out ibias\n.ends\n"
    refused {ports 'vdd vss inn inp out ibias', where the symbol has 'vdd vss inp inn out ibias'} { ::gyre::datasheet::ports $path }
    refused {CACE wrote no netlist} { ::gyre::datasheet::ports runs/tests/cace/absent.spice }
}

# Nodes with only capacitors, in the order first met: a node on a resistor or on a device (also through
# a continuation line) is not one, nor is a port, and a node whose one resistor moves away becomes one
case datasheet_floating_nodes {
    set text [::gyre::slurp tests/cases/cace/rcx_floating.spice]
    set found [::gyre::datasheet::floating $text]
    if {[dict get $found nodes] ne {a_10_20# a_30_40#}} { error "found [dict get $found nodes]" }
    if {[dict get $found ports] ne {vdd vss in out tap}} { error "ports [dict get $found ports]" }
    set lines [split $text \n]
    set moved [lsearch -inline -all -not -glob $lines {C2 *}]
    set moved [linsert $moved [lsearch -glob $moved {C0 *}] [lsearch -inline -glob $lines {C2 *}]]
    if {[dict get [::gyre::datasheet::floating [join $moved \n]] nodes] ne {a_30_40# a_10_20#}} { error "in the other order: [join $moved |]" }
    set moved [string map [list "R1 wire.n1 in 3.1" "R1 a_10_20# in 3.1"] $text]
    if {[dict get [::gyre::datasheet::floating $moved] nodes] ne {a_30_40# wire.n1}} { error "with R1 moved: [dict get [::gyre::datasheet::floating $moved] nodes]" }
}

# Each such node gets 1e15 ohm to the ground pin just before .ends, and nothing else changes; a netlist
# with none, or one mended already, is left as it is
case datasheet_mend {
    set path runs/tests/cace/mend.spice
    file copy -force tests/cases/cace/rcx_floating.spice $path
    if {[::gyre::datasheet::mend $path vss] ne {a_10_20# a_30_40#}} { error "mended another set" }
    set wanted [string map [list ".ends" "Rfloat0 a_10_20# vss 1e15\nRfloat1 a_30_40# vss 1e15\n.ends"] [::gyre::slurp tests/cases/cace/rcx_floating.spice]]
    if {[::gyre::slurp $path] ne $wanted} { error "wrote:\n[::gyre::slurp $path]" }
    if {[::gyre::datasheet::mend $path vss] ne {}} { error "a mended netlist was mended again" }
    if {[::gyre::slurp $path] ne $wanted} { error "a mended netlist was written again" }
    refused {the ground pin 'gnd' is no port} { ::gyre::datasheet::mend $path gnd }
    refused {CACE wrote no extracted netlist} { ::gyre::datasheet::mend runs/tests/cace/absent.spice vss }
}

# The IHP MOS of an extracted netlist take pre_layout=0, on the last line of each call; a call that gives
# the parameter already, another model and a second pass are left alone, and SKY130 asks for nothing
case datasheet_extracted_parameters {
    set parameters [::gyre::datasheet::extracted_parameters [::gyre::kit::load ihp-sg13g2]]
    if {$parameters ne {sg13_hv_nmos {pre_layout 0} sg13_hv_pmos {pre_layout 0}}} { error "IHP gives $parameters" }
    set sky130 [::gyre::datasheet::extracted_parameters [::gyre::kit::load sky130]]
    if {$sky130 ne {}} { error "SKY130 gives $sky130" }

    set path runs/tests/cace/parameters.spice
    file copy -force tests/cases/cace/rcx_floating.spice $path
    if {[::gyre::datasheet::parameterise $path $parameters] != 2} { error "gave another count" }
    set wanted [string map [list "+ ps=4u w=1u l=1u" "+ ps=4u w=1u l=1u pre_layout=0" \
        "X1 out.t1 in vdd vdd sg13_hv_pmos w=2u l=1u" "X1 out.t1 in vdd vdd sg13_hv_pmos w=2u l=1u pre_layout=0"] \
        [::gyre::slurp tests/cases/cace/rcx_floating.spice]]
    if {[::gyre::slurp $path] ne $wanted} { error "wrote:\n[::gyre::slurp $path]" }
    if {[::gyre::datasheet::parameterise $path $parameters] != 0} { error "a second pass gave parameters again" }
    if {[::gyre::slurp $path] ne $wanted} { error "a second pass wrote the netlist again" }

    ::gyre::runner::write $path [string map [list "sg13_hv_pmos w=2u" "sg13_hv_pmos PRE_LAYOUT=1 w=2u"] [::gyre::slurp tests/cases/cace/rcx_floating.spice]]
    if {[::gyre::datasheet::parameterise $path $parameters] != 1} { error "a call with its own pre_layout was given another" }
    if {![string match "*PRE_LAYOUT=1 w=2u l=1u\n*" [::gyre::slurp $path]]} { error "wrote:\n[::gyre::slurp $path]" }

    ::gyre::runner::write $path [string map [list "w=2u l=1u" "w=2u l=1u \$ drawn"] [::gyre::slurp tests/cases/cace/rcx_floating.spice]]
    refused {a comment ends the line where sg13_hv_pmos's parameters would go} { ::gyre::datasheet::parameterise $path $parameters }
    refused {no such file} { ::gyre::datasheet::parameterise runs/tests/cace/absent.spice $parameters }
}

# What ngspice makes of it: the node alone is a singular matrix, and the mended node is solved
case datasheet_mend_solves {
    set folder runs/tests/cace/solve
    file delete -force $folder
    file mkdir $folder
    ::gyre::runner::write $folder/pair.spice ".subckt pair a vss\nR0 a vss 1k\nC0 f a 1f\nC1 f vss 1f\n.ends\n"
    ::gyre::runner::write $folder/deck.spice "* a node with only capacitors\nV1 a 0 1\nX1 a 0 pair\n.include [file normalize $folder/pair.spice]\n.op\n.end\n"
    catch {exec env OMP_NUM_THREADS=1 ngspice -b $folder/deck.spice 2>@1} before
    if {![string match "*singular matrix*check node x1.f*" $before]} { error "ngspice solved the node alone:\n$before" }
    ::gyre::datasheet::mend $folder/pair.spice vss
    if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $folder/deck.spice 2>@1} after]} { error "ngspice on the mended node:\n$after" }
    if {[string match -nocase "*singular*" $after] || [string match -nocase "*transient op*" $after]} { error "the mended node:\n$after" }
}

# A netlist gyre can't read whole is refused, never mended in part
case datasheet_floating_refuses {
    set text [::gyre::slurp tests/cases/cace/rcx_floating.spice]
    foreach {from to pattern} {
        "C6 tap vss 0.1f" "M1 out in vss vss nmos" {a line gyre does not read in an extracted netlist: M1}
        "C6 tap vss 0.1f" "C6 tap vss" {an element with two nodes and no value}
        "C6 tap vss 0.1f" ".param x=1" {a line gyre does not read in an extracted netlist: .param}
        "C6 tap vss 0.1f" "X9 w=1u" {a subcircuit call with no node or no name}
        ".ends" "" {no .ends}
        ".ends" ".ends\n.subckt other a\n.ends" {more than one .subckt}
        ".ends" ".ends\nC9 a b 1f" {a line outside the .subckt}
        ".subckt amp vdd vss in out tap" "" {a line outside the .subckt}
    } {
        set garbled [string map [list $from $to] $text]
        refused $pattern { ::gyre::datasheet::floating $garbled }
    }
    refused {no .subckt} { ::gyre::datasheet::floating "* nothing\n" }
    refused {a continuation line with nothing to continue} { ::gyre::datasheet::floating "+ a b\n" }
    set path runs/tests/cace/garbled.spice
    ::gyre::runner::write $path [string map [list "C6 tap vss 0.1f" "L1 tap vss 1n"] $text]
    refused {garbled.spice: a line gyre does not read} { ::gyre::datasheet::mend $path vss }
    if {[::gyre::slurp $path] ne [string map [list "C6 tap vss 0.1f" "L1 tap vss 1n"] $text]} { error "a refused netlist was written" }
}

# The sheet names exactly one ground pin
case datasheet_ground_pin {
    if {[::gyre::datasheet::ground {pins {vdd {type power} vss {type ground} out {type signal}}}] ne "vss"} { error "no vss" }
    refused {^0 pins of type ground} { ::gyre::datasheet::ground {pins {vdd {type power}}} }
    refused {^0 pins of type ground} { ::gyre::datasheet::ground {name x} }
    refused {^2 pins of type ground} { ::gyre::datasheet::ground {pins {vss {type ground} agnd {type ground}}} }
}

# The offset script as CACE calls it, with the samples in V; returns its result or the exception
proc offset_script {samples seeds} {
    set code "import sys; sys.path.insert(0, 'cace/scripts'); import offset
try:
    print(offset.postprocess({'vos': $samples}, {'iterations': $seeds})\['offset'\]\[0\])
except Exception as error:
    print('exception:', error)"
    return [exec $::python -c $code]
}

# abs(mean) plus 3 sigma by hand: twenty samples at +1 mV and twenty at -1 mV have sigma
# 1 mV sqrt(40/39), so 3.0382 mV about a mean of 0 and 5.0382 mV about a mean of +2 or -2 mV
case offset_script_hand {
    set seeds "list(range(1, 41))"
    foreach {shift expected} {0 3.0382e-3 2e-3 5.0382e-3 -2e-3 5.0382e-3} {
        set result [offset_script "\[$shift + 1e-3\] * 20 + \[$shift - 1e-3\] * 20" $seeds]
        near "offset about a mean of $shift V" $result $expected 1e-7
    }
}

case offset_script_refuses {
    set seeds "list(range(1, 41))"
    foreach {samples seeds pattern} [list \
        {[1e-3] * 39} $seeds {39 offset samples, not 40} \
        {[1e-3] * 39 + ['x']} $seeds {offset sample 40 is 'x', not a number} \
        {[1e-3] * 39 + [float('nan')]} $seeds {offset sample 40 is nan} \
        {[1e-3] * 40} "list(range(2, 42))" {the samples' seeds are .*, not 1 to 40}] {
        set result [offset_script $samples $seeds]
        if {![regexp "^exception: $pattern" $result]} { error "$samples gave '$result'" }
    }
}

# Refusals before CACE runs: no file, no sizes line, an unknown source, and a PDK that is not the
# design's kit
case datasheet_refusals {
    set header "# gyre: sizes designs/miller_opamp/ihp.sizes\n"
    set body "name: miller_opamp\nPDK: nokit\npaths:\n  root: ../../..\n  schematic: a\n  netlist: b\n  runs: c\n  documentation: d\n  templates: e\nparameters:\n  op:\n    spec:\n      iq: {}\n"
    ::gyre::runner::write runs/tests/cace/nokit.yaml $header$body
    ::gyre::runner::write runs/tests/cace/unnamed.yaml $body
    foreach {arguments pattern} {
        {runs/tests/cace/absent.yaml} {no such datasheet}
        {runs/tests/cace/unnamed.yaml} {the first line must be '# gyre: sizes PATH'}
        {runs/tests/cace/nokit.yaml -source layout} {-source takes schematic or rcx, not 'layout'}
        {runs/tests/cace/nokit.yaml} {names PDK nokit, but designs/miller_opamp/ihp.sizes is sized for kit 'ihp-sg13g2'}
    } {
        set code [catch {exec tclsh bin/gyre datasheet {*}$arguments 2>@1} output]
        if {!$code || ![regexp -- $pattern $output]} { error "$arguments: $output" }
    }
}

# A datasheet whose gain limit lies past the design's figure fails make datasheets, and a template
# whose measure never triggers is an error, never a pass
case datasheet_row_must_fail {
    set code [catch {exec make -s datasheets DATASHEETS=tests/cases/cace/ihp_gain_past.yaml RCX= 2>@1} output]
    if {!$code} { error "make datasheets passed a gain limit of 110 dB" }
    if {![regexp {Fail\s+ac\s+gain} $output] || ![regexp {Pass\s+ac\s+pm} $output]} { error $output }
}

case datasheet_template_no_value {
    file mkdir runs/tests/cace/templates
    set text [::gyre::slurp cace/templates/ac.sch]
    if {![regsub {meas ac ugb_hz when gain=0 fall=1} $text {meas ac ugb_hz when gain=1000 fall=1} text]} {
        error "cace/templates/ac.sch has no UGB measure to break"
    }
    ::gyre::runner::write runs/tests/cace/templates/ac.sch $text
    set code [catch {exec tclsh bin/gyre datasheet tests/cases/cace/ihp_no_value.yaml 2>@1} output]
    if {!$code} { error "a template with no UGB passed: $output" }
    if {![regexp {values where the template writes 5} $output]} { error $output }
}

# The figures of a datasheet run: one dict a data file
proc datasheet_figures {name source} {
    set path build/cace/$name/$source.tsv
    if {![file isfile $path]} {
        error "no $path: run make datasheets first"
    }
    set lines [split [string trim [::gyre::slurp $path]] \n]
    set columns [split [lindex $lines 0] \t]
    return [lmap line [lrange $lines 1 end] {
        set row {}
        foreach column $columns value [split $line \t] {
            dict set row $column $value
        }
        set row
    }]
}

proc datasheet_value {rows parameter corner temperature name} {
    set values {}
    foreach row $rows {
        if {[dict get $row parameter] eq $parameter && [dict get $row corner] eq $corner && [dict get $row temperature] == $temperature} {
            lappend values [dict get $row $name]
        }
    }
    return $values
}

# CACE's extracted netlist of the IHP source, mended, solves the op at tt_27 to the schematic's Iq within
# 0.5 %. Unmended, ngspice's fallback gave 2.65 uA there, under the limit. A copy of gyre whose mended
# netlist is dated before the layout lets CACE extract again in its run, which must fail.
case datasheet_ihp_rcx_mended {
    set output [exec tclsh bin/gyre datasheet tests/cases/cace/ihp_rcx_op.yaml -source rcx 2>@1]
    if {![regexp {only capacitors, given 1e15 ohm to vss: a_\d+_\d+#} $output] || ![regexp {Pass\s+op\s+iq} $output]} { error $output }
    set values [datasheet_value [datasheet_figures ihp_rcx_op rcx] op tt 27 iq]
    if {[llength $values] != 1} { error "[llength $values] values of iq at tt_27" }
    set schematic [dict get [::gyre::figures ihp-sg13g2 tt_27 designs/miller_opamp/ihp.sizes] op figures iq_ua]
    near "Iq after extraction (uA)" [expr {[lindex $values 0] * 1e6}] $schematic [expr {0.005 * $schematic}]
}

case datasheet_mend_lost_must_fail {
    set folder runs/tests/cace/mend_lost
    file delete -force $folder
    file mkdir $folder/gyre
    file copy gyre/datasheet.tcl $folder/gyre
    if {[catch {exec patch -p1 -d $folder -i [file normalize tests/cases/cace/mend_lost.patch] 2>@1} output]} {
        error "mend_lost.patch does not apply:\n$output"
    }
    set script "lappend auto_path [list [pwd]]\npackage require gyre\nsource [list $folder/gyre/datasheet.tcl]\n"
    append script {exit [::gyre::main {datasheet tests/cases/cace/ihp_rcx_op.yaml -source rcx}]}
    set code [catch {exec tclsh << $script 2>@1} output]
    if {!$code} { error "the patched copy passed: $output" }
    if {![string match "*CACE wrote its extracted netlist again during the run*" $output]} { error $output }
}

# CACE's gain, UGB, phase margin and Iq at tt_27 on each design's schematic against gyre figures,
# within 0.5 %
foreach {name sizes kit} {
    miller_sky130 designs/miller_opamp/sky130.searched.sizes sky130
    miller_sky130_hand designs/miller_opamp/sky130.sizes sky130
    miller_ihp designs/miller_opamp/ihp.sizes ihp-sg13g2
    miller_sky130_migrated designs/miller_opamp/sky130.migrated.sizes sky130
} {
    case datasheet_${name}_against_figures [list apply {{name sizes kit} {
        set rows [datasheet_figures $name schematic]
        set ours [::gyre::figures $kit tt_27 $sizes]
        foreach {parameter result bench figure scale} {
            op iq op iq_ua 1e6 ac gain ac gain_db 1 ac ugb ac ugb_khz 1e-3 ac pm ac pm_deg 1
        } {
            set values [datasheet_value $rows $parameter tt 27 $result]
            if {[llength $values] != 1} { error "$parameter/$result at tt_27: [llength $values] values" }
            set cace [expr {[lindex $values 0] * $scale}]
            set runner [dict get $ours $bench figures $figure]
            if {abs($cace / $runner - 1) > 0.005} { error "$result: CACE $cace, gyre figures $runner" }
            puts [format "  %-5s CACE %10.5g  gyre figures %10.5g" $result $cace $runner]
        }
    }} $name $sizes $kit]
}

# CACE's offset at ss_125 against signoff's, within the spread of the 40 samples: the IHP source on its
# schematic and on CACE's extracted netlist against signoff's extracted netlist, and the block on CACE's
# extracted netlist against signoff's
foreach {case name source config} {
    datasheet_miller_ihp_offset_against_signoff miller_ihp schematic miller_ihp-ihp
    datasheet_miller_ihp_rcx_offset_against_signoff miller_ihp rcx miller_ihp-ihp
    datasheet_miller_sky130_offset_against_signoff miller_sky130 rcx miller_sky130-sky130.searched
} {
    case $case [list apply {{name source config} {
        set samples [lmap value [datasheet_value [datasheet_figures $name $source] offset ss 125 vos] {expr {$value * 1e3}}]
        if {[llength $samples] != 40} { error "[llength $samples] CACE samples at ss_125" }
        set mean [expr {[tcl::mathop::+ {*}$samples] / 40.0}]
        set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap x $samples {expr {($x - $mean) ** 2}}]] / 39.0)}]
        set cace [expr {abs($mean) + 3 * $sigma}]
        set path build/signoff/$config/spec/values.csv
        if {![file isfile $path]} { error "no $path: run signoff first" }
        set ends [lmap line [split [::gyre::slurp $path] \n] {
            expr {[regexp {^input_offset,"ss_125, 3sigma of 40 samples",([-0-9.eE+]+),} $line -> value] ? $value : [continue]}
        }]
        if {[llength $ends] != 2} { error "$path: [llength $ends] offset ends at ss_125" }
        lassign [lsort -real $ends] low high
        set signoff [expr {abs(($low + $high) / 2) + ($high - $low) / 2}]
        puts [format "  offset at ss_125: CACE %.3f mV, signoff %.3f mV, sigma %.3f mV" $cace $signoff $sigma]
        if {abs($cace - $signoff) > $sigma} { error "CACE $cace mV against signoff $signoff mV, more than sigma $sigma mV apart" }
    }} $name $source $config]
}

# Least and greatest with their corners, in both orders of the runs, and the offset of each set reduced
# from its samples: +1 and -1 mV twenty times each about a mean of 2 mV is 5.0382 mV
case datasheet_extremes {
    set low {parameter ac corner ss temperature 125 pm 61.2}
    set high {parameter ac corner ff temperature -40 pm 72.5}
    foreach runs [list [list $low $high] [list $high $low]] {
        set found [::gyre::datasheet::extremes $runs]
        if {[dict get $found pm least] ne {61.2 ss_125} || [dict get $found pm greatest] ne {72.5 ff_m40}} { error "found $found" }
    }
    set samples {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend samples [dict create parameter offset corner tt temperature 27 iterations $seed vos [expr {$seed <= 20 ? 3e-3 : 1e-3}]]
    }
    near "offset of the set (V)" [lindex [dict get [::gyre::datasheet::extremes $samples] offset greatest] 0] 5.0382e-3 1e-7
    refused {^tt_27: 1 sample, where a spread needs two or more$} { ::gyre::datasheet::extremes [lrange $samples 0 0] }
}

# -doc copies CACE's markdown under the datasheet's own name, with the line that says what made it
case datasheet_doc_named_after_sheet {
    set folder runs/tests/cace/doc
    file delete -force $folder
    catch {exec tclsh bin/gyre datasheet tests/cases/cace/ihp_gain_past.yaml -doc $folder 2>@1} output
    set path $folder/ihp_gain_past_schematic.md
    if {![file isfile $path]} { error "no $path: [glob -nocomplain -directory $folder *]" }
    set first [lindex [split [::gyre::slurp $path] \n] 0]
    if {![string match "<!-- Made by bin/gyre datasheet tests/cases/cace/ihp_gain_past.yaml -source schematic on commit *; CACE 2.13.0 wrote the rest. -->" $first]} {
        error "first line: $first"
    }
}
