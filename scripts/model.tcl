#!/usr/bin/env tclsh
# The block's Verilog-A model: written from its signoff report, and held to its extracted netlist
# Usage: tclsh scripts/model.tcl write [-design NAME] [-report FOLDER|VALUES.csv] [-out FILE]
#        tclsh scripts/model.tcl compare [-design NAME] [-model FILE] [-j N]

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gyre
package require json

namespace eval ::model {
    variable home $::gyre::home

    # Report rows the model is fitted to, with their units
    variable rows {
        dc_gain              dB
        unity_gain_bandwidth kHz
        phase_margin         deg
        quiescent_current    uA
        slew_rise            V/us
        slew_fall            V/us
        swing_low            V
        swing_high           V
    }

    # Benches of the comparison and the figures each prints
    variable benches {
        op    {iq_ua}
        ac    {gain_db ugb_khz pm_deg}
        slew  {sr_rise_v_us sr_fall_v_us}
        swing {swing_low_v swing_high_v}
    }

    # Bars: figure, label, unit, kind (difference or ratio), bar
    variable bars {
        gain_db      "DC gain"        dB   difference 1
        ugb_khz      UGB              kHz  ratio      0.05
        pm_deg       "phase margin"   deg  difference 3
        iq_ua        Iq               uA   ratio      0.02
        sr_rise_v_us "rising slew"    V/us ratio      0.10
        sr_fall_v_us "falling slew"   V/us ratio      0.10
        swing_low_v  "swing, low"     V    difference 0.05
        swing_high_v "swing, high"    V    difference 0.05
    }

    # Width of the output clamp's knee, V
    variable knee 0.01
}

# The block: the design that the block's configuration names in [vars]
proc ::model::block {} {
    variable home
    set text [::gyre::slurp [file join $home signoff miller_sky130.toml]]
    if {![regexp -line {^design\s*=\s*"([^"]+)"} $text -> design]} {
        error "signoff/miller_sky130.toml names no design in \[vars\]"
    }
    return $design
}

proc ::model::report_folder {design} {
    variable home
    return [file join $home build signoff miller_sky130-$design]
}

# The tt_27 figures of a signoff report, or of its values.csv alone, row -> value in the row's unit
proc ::model::read_report {report} {
    variable rows
    set path $report
    if {![file isfile $path]} {
        set path [file join $report spec values.csv]
    }
    if {![file isfile $path]} {
        error "no $path: sign the design off first (signoff run signoff/miller_sky130.toml -D design=NAME)"
    }
    set figures {}
    foreach line [::gyre::signoff_values $path] {
        lassign $line row where value unit
        if {![dict exists $rows $row] || $where ne "tt_27"} {
            continue
        }
        if {[dict exists $figures $row]} {
            error "$path: $row has two tt_27 lines"
        }
        if {$unit ne [dict get $rows $row]} {
            error "$path: $row at tt_27 is in '$unit', not [dict get $rows $row]"
        }
        dict set figures $row [expr {double($value)}]
    }
    foreach row [dict keys $rows] {
        if {![dict exists $figures $row]} {
            error "$path: no $row row at tt_27"
        }
    }
    return $figures
}

# The run that made a report: its name, and the sha256 of the layout it signed off
proc ::model::report_run {folder} {
    set path [file join $folder report.json]
    if {![file isfile $path]} {
        error "no $path"
    }
    set report [::json::json2dict [::gyre::slurp $path]]
    set layout "no layout"
    if {[dict exists $report inputs]} {
        dict for {input hash} [dict get $report inputs] {
            if {[string match *.gds $input]} {
                set layout "layout sha256 [string range $hash 0 11]..."
            }
        }
    }
    return [dict create name [dict get $report name] layout $layout]
}

# Poles and zero. The first pole is solved so that the gain crosses 0 dB exactly at the UGB. The second
# pole and a right-half-plane zero at the same frequency take the rest of the lag at the UGB, so that
# the model's own phase margin there is the block's.
proc ::model::fit {figures} {
    set pi [expr {acos(-1)}]
    set gain [dict get $figures dc_gain]
    set ugb [expr {[dict get $figures unity_gain_bandwidth] * 1e3}]
    set margin [dict get $figures phase_margin]
    if {$gain <= 0} {
        error "the DC gain is $gain dB: the model needs a gain above 0 dB"
    }
    if {$ugb <= 0} {
        error "the UGB is $ugb Hz: the model needs a positive UGB"
    }
    set a0 [expr {10 ** ($gain / 20.0)}]
    set wu [expr {2 * $pi * $ugb}]

    # An all-pass pair leaves the magnitude to the first pole alone
    set wp1 [expr {$wu / sqrt($a0 * $a0 - 1)}]
    set lag [expr {$pi - $margin * $pi / 180 - atan($wu / $wp1)}]
    if {$lag <= 0 || $lag >= $pi} {
        error "a phase margin of $margin degrees can't be fitted: the second pole and its zero must take between 0 and 180 degrees at the UGB, and would take [format %.2f [expr {$lag * 180 / $pi}]]"
    }
    set wp2 [expr {$wu / tan($lag / 2)}]
    return [dict create fp1 [expr {$wp1 / 2 / $pi}] fp2 [expr {$wp2 / 2 / $pi}] fz [expr {$wp2 / 2 / $pi}]]
}

# The model's own gain (dB) and phase (deg) at a frequency, as its equations give them
proc ::model::response {gain_db fp1 fp2 fz frequency} {
    set pi [expr {acos(-1)}]
    set a0 [expr {10 ** ($gain_db / 20.0)}]
    set f $frequency
    set magnitude [expr {$a0 * sqrt(1 + ($f / $fz) ** 2) / sqrt(1 + ($f / $fp1) ** 2) / sqrt(1 + ($f / $fp2) ** 2)}]
    set phase [expr {-(atan($f / $fp1) + atan($f / $fp2) + atan($f / $fz)) * 180 / $pi}]
    return [list [expr {20 * log10($magnitude)}] $phase]
}

# The design's own figures that the report lacks, from one op run at tt_27 on the extracted netlist: the
# ibias pin's drop from vdd at the reference current, and the gate capacitance of each input. The same run
# gives the currents and Cc of the slew bench's hand check.
proc ::model::design_figures {design folder netlist} {
    set kit [::gyre::kit::load sky130]
    set deck [::gyre::slurp [bench_path $design op]]
    set iref [::gyre::deck_ibias $deck [::gyre::relative [bench_path $design op]]]
    set load [load_capacitance $design]

    set transistors {}
    foreach model [::gyre::kit::devices $kit mos] {
        dict set transistors [dict get [::gyre::kit::device $kit $model] name] $model
    }
    set mim [dict get [::gyre::kit::device $kit mim] name]
    set probes {cgg_inp {} cgg_inn {} tail_a {} m7_a {} cc_f {}}
    foreach line [split [::gyre::slurp $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        set instance xdut.[string tolower [lindex $words 0]]
        if {[llength $words] >= 4 && [lindex $words 3] eq $mim} {
            # The kit's cap_mim_m3_1 is a subcircuit around one capacitor, c1
            dict lappend probes cc_f "@c.$instance.c1\[capacitance\]"
            continue
        }
        if {[llength $words] < 6 || ![dict exists $transistors [lindex $words 5]]} {
            continue
        }
        lassign $words - drain gate source
        set probe @[::gyre::kit::probe $kit [dict get $transistors [lindex $words 5]] $instance]
        foreach input {inp inn} {
            if {[net $gate $input]} {
                dict lappend probes cgg_$input "$probe\[cgg\]"
            }
        }
        if {[net $gate ibias] && ([net $drain tail] || [net $source tail])} {
            dict lappend probes tail_a "abs($probe\[id\])"
        }
        if {[net $gate ibias] && ([net $drain out] || [net $source out])} {
            dict lappend probes m7_a "abs($probe\[id\])"
        }
    }
    set lines {}
    dict for {name terms} $probes {
        if {![llength $terms]} {
            error "$netlist: found no device for $name"
        }
        lappend lines "let $name = [join $terms { + }]"
    }
    lappend lines "let vref = v(vdd) - v(ibias)" "print [dict keys $probes] vref"
    if {[regsub {(?n)^print iq_ua$} $deck "print iq_ua\n[join $lines \n]" deck] != 1} {
        error "[::gyre::relative [bench_path $design op]] has no line 'print iq_ua'"
    }
    set deck [join [linsert [split $deck \n] 1 {*}[::gyre::kit::extracted $kit tt_27]] \n]
    set job [dict create name op folder [file join $folder design] kit $kit figures [list {*}[dict keys $probes] vref] \
        deck [::gyre::runner::compose $kit tt_27 $deck {} [list $netlist]]]
    set result [dict get [::gyre::runner::run [list $job] 1] op]
    if {![dict get $result ok]} {
        error "the design's op run failed: [dict get $result reason] (log in [::gyre::relative [dict get $result folder]]/run.log)"
    }
    set figures [dict get $result figures]
    dict with figures {}
    return [dict create iref $iref vref $vref cin [expr {max($cgg_inp, $cgg_inn)}] tail $tail_a m7 $m7_a cc $cc_f load $load]
}

# A net of the schematic, or one of its pieces after extraction (tail__a_2372_2414t10)
proc ::model::net {name net} {
    return [expr {$name eq $net || [string match ${net}__* $name]}]
}

# The slew bench's load, F
proc ::model::load_capacitance {design} {
    set path [bench_path $design slew]
    if {![regexp -line -nocase {^Cload\s+out\s+\S+\s+(\S+)\s*$} [::gyre::slurp $path] -> value]} {
        error "[::gyre::relative $path] has no line 'Cload out GND VALUE'"
    }
    return [::gyre::number $value]
}

# The slew bench's hand check: falling, the tail current charges Cc; rising, M7's current charges CL and Cc
proc ::model::hand_slew {tail m7 cc load} {
    foreach {name value} [list "tail current" $tail "M7's current" $m7 Cc $cc CL $load] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name is '$value': the hand check needs a positive figure"
        }
    }
    return [dict create fall [expr {$tail / $cc / 1e6}] rise [expr {$m7 / ($load + $cc) / 1e6}]]
}

proc ::model::bench_path {design bench} {
    variable home
    set path [file join $home build benches $design $bench.spice]
    if {![file isfile $path]} {
        error "no bench deck [::gyre::relative $path]: run make netlists first"
    }
    return $path
}

# The commit of the tree, said as the docs say it
proc ::model::tree {} {
    variable home
    if {[catch {exec git -C $home rev-parse --short HEAD} commit]} {
        return "a tree outside git"
    }
    if {[catch {exec git -C $home status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "working tree after $commit"
    }
    return "commit $commit"
}

proc ::model::number {value} {
    return [format %.7g $value]
}

# The model's text. Its first line names the block and the run that fed it, and every other line follows
# from the figures.
proc ::model::text {design run figures fit own} {
    variable knee
    set head "// Behavioural model of the block miller_opamp, design $design, written by tclsh scripts/model.tcl write\
on [tree] from the tt_27 rows of signoff run signoff/miller_sky130.toml -D design=$design\
(report [dict get $run name], [dict get $run layout])"
    set values [dict create \
        gain_db [number [dict get $figures dc_gain]] \
        ugb [number [expr {[dict get $figures unity_gain_bandwidth] * 1e3}]] \
        fp2 [number [dict get $fit fp2]] \
        fz [number [dict get $fit fz]] \
        slew_rise [number [expr {[dict get $figures slew_rise] * 1e6}]] \
        slew_fall [number [expr {[dict get $figures slew_fall] * 1e6}]] \
        swing_low [number [dict get $figures swing_low]] \
        swing_high [number [dict get $figures swing_high]] \
        knee [number $knee] \
        iq [number [expr {[dict get $figures quiescent_current] * 1e-6}]] \
        iref [number [dict get $own iref]] \
        vref [format %.4g [dict get $own vref]] \
        cin [format %.4g [dict get $own cin]]]
    dict with values {}
    return [string map [list @HEAD@ $head] [subst -nocommands -nobackslashes {@HEAD@
// The block's figures at tt_27 and 3.3 V. Its equations and the source of each parameter are in the document
// Views, section Behavioural model.

`include "disciplines.vams"
`include "constants.vams"

module miller_opamp(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical integrator, delayed;

    // Small signal
    parameter real gain_db = $gain_db;
    parameter real ugb = $ugb from (0:inf);
    parameter real fp2 = $fp2 from (0:inf);
    parameter real fz = $fz from (0:inf);

    // Large signal
    parameter real slew_rise = $slew_rise from (0:inf);
    parameter real slew_fall = $slew_fall from (0:inf);
    parameter real swing_low = $swing_low;
    parameter real swing_high = $swing_high;
    parameter real knee = $knee from (0:inf);
    parameter real rout = 1 from (0:inf);

    // Supply, bias and inputs
    parameter real iq = $iq from [0:inf);
    parameter real iref = $iref from (0:inf);
    parameter real vref = $vref from (0:inf);
    parameter real cin = $cin from [0:inf);
    parameter real offset = 0;

    real a0, wu, wp1, wp2, wz, cint, rint, gin, rise_current, fall_current, drive, current;
    real centre, top, bottom, level, from_top, upper, from_bottom, clamped;

    analog begin
        // Poles and zero
        a0 = pow(10, gain_db / 20);
        wu = 2 * `M_PI * ugb;
        wp2 = 2 * `M_PI * fp2;
        wz = 2 * `M_PI * fz;
        wp1 = wu / sqrt(a0 * a0 * (1 + pow(wu / wz, 2)) / (1 + pow(wu / wp2, 2)) - 1);

        // First pole, an integrator whose current is limited to each edge's slew rate. Its 1 nF only
        // scales the currents; tanh keeps the small-signal transconductance exactly gin.
        cint = 1e-9;
        rint = 1 / (wp1 * cint);
        gin = a0 / rint;
        rise_current = slew_rise * cint;
        fall_current = slew_fall * cint;
        drive = gin * (V(inp, inn) + offset);
        if (drive > 0)
            current = rise_current * tanh(drive / rise_current);
        else
            current = fall_current * tanh(drive / fall_current);
        I(integrator, vss) <+ V(integrator, vss) / rint - current + ddt(cint * V(integrator, vss));

        // Second pole and right-half-plane zero
        I(delayed, vss) <+ 1e-3 * (V(delayed, vss) - V(integrator, vss))
            + ddt(1e-3 * (V(delayed, vss) / wp2 + V(integrator, vss) / wz));

        // Output clamp. Each end is a hyperbola whose slope is one half exactly at the swing figure, so the
        // gain there is 6 dB down, and never falls to zero past it.
        centre = (swing_low + swing_high) / 2;
        top = swing_high + knee / 2;
        bottom = swing_low - knee / 2;
        level = centre + V(delayed, vss);
        from_top = level - top;
        if (from_top > 0)
            upper = top - knee * knee / (2 * (from_top + sqrt(from_top * from_top + knee * knee)));
        else
            upper = top + (from_top - sqrt(from_top * from_top + knee * knee)) / 2;
        from_bottom = upper - bottom;
        if (from_bottom < 0)
            clamped = bottom + knee * knee / (2 * (sqrt(from_bottom * from_bottom + knee * knee) - from_bottom));
        else
            clamped = bottom + (from_bottom + sqrt(from_bottom * from_bottom + knee * knee)) / 2;
        I(out, vss) <+ (V(out, vss) - clamped) / rout;

        // Supply current, the reference current's pin, and the inputs
        I(vdd, vss) <+ iq - iref;
        I(vdd, ibias) <+ iref * V(vdd, ibias) / vref;
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
    end
endmodule
}]]
}

# Write the model of a design from its report
proc ::model::write {design folder out} {
    set figures [read_report $folder]
    set run [report_run $folder]
    set fit [fit $figures]
    set netlist [file join $folder netlists miller_opamp.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist: run signoff run signoff/miller_sky130.toml -D design=$design first"
    }
    set own [design_figures $design [file join $::model::home runs model $design] $netlist]
    file mkdir [file dirname $out]
    ::gyre::runner::write $out.partial [text $design $run $figures $fit $own]
    file rename -force $out.partial $out
    return [dict create figures $figures fit $fit own $own]
}

# Compile a model with openvaf
proc ::model::compile {va osdi} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not installed, so the model can't be compiled"
    }
    file mkdir [file dirname $osdi]
    file delete -force $osdi
    if {[catch {exec openvaf [file normalize $va] -o [file normalize $osdi] 2>@1} message] || ![file isfile $osdi]} {
        error "openvaf could not compile $va: $message"
    }
    return [file normalize $osdi]
}

# The four benches at tt_27 on one side: block (the extracted netlist) or model (a compiled OSDI file)
proc ::model::jobs {side design folder netlist osdi} {
    variable benches
    set kit [::gyre::kit::load sky130]
    set jobs {}
    if {$side eq "model"} {
        set cells [file join $folder cells.spice]
        file mkdir $folder
        ::gyre::runner::write $cells [join [list \
            "* miller_opamp as its behavioural model" \
            ".subckt miller_opamp vdd vss inp inn out ibias" \
            "Nmodel vdd vss inp inn out ibias miller_opamp_model" \
            ".ends miller_opamp" \
            ".model miller_opamp_model miller_opamp"] \n]\n
    }
    dict for {bench figures} $benches {
        set deck [::gyre::slurp [bench_path $design $bench]]
        if {$side eq "block"} {
            set deck [join [linsert [split $deck \n] 1 {*}[::gyre::kit::extracted $kit tt_27]] \n]
            set include $netlist
        } else {
            if {[regsub -all {(?n)^\.control$} $deck ".control\npre_osdi $osdi" deck] != 1} {
                error "[::gyre::relative [bench_path $design $bench]] must have one .control line"
            }
            set include $cells
        }
        lappend jobs [dict create name $side/$bench folder [file join $folder $bench] kit $kit figures $figures \
            deck [::gyre::runner::compose $kit tt_27 $deck {} [list $include]]]
    }
    return $jobs
}

# Figures of each side, side -> figure -> value; a failed run is an error
proc ::model::run {jobs parallel} {
    set results [::gyre::runner::run $jobs $parallel]
    set figures {}
    dict for {name result} $results {
        if {![dict get $result ok]} {
            error "$name: [dict get $result reason] (log in [::gyre::relative [dict get $result folder]]/run.log)"
        }
        lassign [split $name /] side
        dict for {figure value} [dict get $result figures] {
            dict set figures $side $figure $value
        }
    }
    return $figures
}

# Each figure of the model against the block's, by its bar. Returns rows of figure, label, unit, block,
# model, difference (in the unit, or a fraction of the block's figure), bar, kind, and a verdict:
# met, or the miss.
proc ::model::judge {block model} {
    variable bars
    set rows {}
    foreach {figure label unit kind bar} $bars {
        set values {}
        set verdict met
        foreach {side figures} [list block $block model $model] {
            if {![dict exists $figures $figure]} {
                set verdict "no $side figure"
                lappend values {}
                continue
            }
            set value [dict get $figures $figure]
            if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf +inf infinity}} {
                set verdict "the $side figure '$value' is not a number"
                lappend values {}
                continue
            }
            lappend values $value
        }
        lassign $values old new
        set difference {}
        if {$verdict eq "met"} {
            if {$kind eq "ratio"} {
                if {$old == 0} {
                    set verdict "the block's figure is zero"
                } else {
                    set difference [expr {($new - $old) / abs($old)}]
                }
            } else {
                set difference [expr {$new - $old}]
            }
        }
        if {$difference ne {} && abs($difference) > $bar} {
            set verdict miss
        }
        lappend rows [dict create figure $figure label $label unit $unit block $old model $new \
            difference $difference bar $bar kind $kind verdict $verdict]
    }
    return $rows
}

proc ::model::passes {rows} {
    foreach row $rows {
        if {[dict get $row verdict] ne "met"} {
            return 0
        }
    }
    return 1
}

proc ::model::table {rows} {
    set lines [list [format "%-20s %10s %10s %12s %8s  %s" figure block model difference bar verdict]]
    foreach row $rows {
        dict with row {}
        set shown {}
        foreach value [list $block $model] {
            lappend shown [expr {$value eq {} ? "-" : [format %.5g $value]}]
        }
        if {$kind eq "ratio"} {
            set change [expr {$difference eq {} ? "-" : [format %+.2f%% [expr {$difference * 100}]]}]
            set limit [format %g%% [expr {$bar * 100}]]
        } else {
            set change [expr {$difference eq {} ? "-" : [format "%+.3g %s" $difference $unit]}]
            set limit "$bar $unit"
        }
        lappend lines [format "%-20s %10s %10s %12s %8s  %s" "$label ($unit)" {*}$shown $change $limit $verdict]
    }
    return [join $lines \n]
}

# The whole comparison of a model file with the block's extracted netlist
proc ::model::compare {design va parallel} {
    variable home
    set folder [file join $home runs model $design]
    set netlist [file join [report_folder $design] netlists miller_opamp.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist: run signoff run signoff/miller_sky130.toml -D design=$design first"
    }
    set osdi [compile $va [file join $folder model miller_opamp.osdi]]
    set jobs [concat [jobs block $design [file join $folder block] $netlist {}] \
        [jobs model $design [file join $folder model] {} $osdi]]
    set figures [run $jobs $parallel]
    return [judge [dict get $figures block] [dict get $figures model]]
}

proc ::model::main {arguments} {
    variable home
    set verb [lindex $arguments 0]
    set design {}
    set report {}
    set out [file join $home views miller_opamp.va]
    set va [file join $home views miller_opamp.va]
    set parallel {}
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $verb/$option {
            write/-design - compare/-design { set design $value }
            write/-report { set report $value }
            write/-out { set out $value }
            compare/-model { set va $value }
            compare/-j { set parallel $value }
            default {
                error "usage: model.tcl write \[-design NAME\] \[-report FOLDER\] \[-out FILE\],\
or model.tcl compare \[-design NAME\] \[-model FILE\] \[-j N\]"
            }
        }
    }
    if {$design eq {}} {
        set design [block]
    }
    switch -- $verb {
        write {
            if {$report eq {}} {
                set report [report_folder $design]
            }
            set written [write $design $report $out]
            dict with written {}
            puts "wrote [::gyre::relative [file normalize $out]] from $report"
            puts [format "first pole %.4g Hz, second pole and right-half-plane zero %.4g Hz, input capacitance %.4g pF" \
                [dict get $fit fp1] [dict get $fit fp2] [expr {[dict get $own cin] * 1e12}]]
            set hand [hand_slew [dict get $own tail] [dict get $own m7] [dict get $own cc] [dict get $own load]]
            foreach {edge row formula current} {
                fall slew_fall "tail current over Cc" tail
                rise slew_rise "M7's current over CL plus Cc" m7
            } {
                set bench [dict get $figures $row]
                puts [format "hand check, %s: %s, %.4g uA over %.4g pF, %.4g V/us against the bench's %.4g V/us (%+.1f %%)" \
                    [expr {$edge eq "fall" ? "falling" : "rising"}] $formula [expr {[dict get $own $current] * 1e6}] \
                    [expr {([dict get $own cc] + ($edge eq "rise" ? [dict get $own load] : 0)) * 1e12}] \
                    [dict get $hand $edge] $bench [expr {([dict get $hand $edge] / $bench - 1) * 100}]]
            }
            return 0
        }
        compare {
            set rows [compare $design $va [::gyre::jobs $parallel]]
            puts "$design at tt_27: the extracted netlist of [::gyre::relative [report_folder $design]] against\
[::gyre::relative [file normalize $va]]"
            puts [table $rows]
            if {![passes $rows]} {
                puts "the model misses the block"
                return 1
            }
            puts "the model meets the block"
            return 0
        }
        default {
            error "usage: model.tcl write|compare \[options\]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $::model::home
    if {[catch {::model::main $argv} code]} {
        puts stderr "model: $code"
        exit 1
    }
    exit $code
}
