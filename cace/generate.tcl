#!/usr/bin/env tclsh
# Types out the CACE templates from the benches and the datasheets from the locked limits. Usage:
# tclsh cace/generate.tcl [-out FOLDER] [DATASHEET ...] [-sizes PATH ...], where DATASHEET is one of the
# names below and -sizes adds a datasheet for any other sizes file, named after its design and held to
# its kit's limits; with neither, every template and committed datasheet is written beside this script.

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $home
package require gyre
cd $home

# Datasheets: name -> {sizes limits description}
set datasheets {
    miller_sky130 {designs/miller_opamp/sky130.searched.sizes signoff/miller_sky130.limits.toml
        "Two-stage Miller amplifier on SKY130 5 V devices at 3.3 V, the block: the searched design"}
    miller_sky130_hand {designs/miller_opamp/sky130.sizes signoff/miller_sky130.limits.toml
        "Two-stage Miller amplifier on SKY130 5 V devices at 3.3 V, sized by hand, beside the block"}
    miller_ihp {designs/miller_opamp/ihp.sizes signoff/miller_ihp.limits.toml
        "Two-stage Miller amplifier on IHP SG13G2 3.3 V devices, the source of the migration"}
    miller_sky130_migrated {designs/miller_opamp/sky130.migrated.sizes signoff/miller_sky130.limits.toml
        "The IHP source amplifier carried to SKY130 5 V devices by the unit-transistor method"}
}

# A bench figure's unit suffix: the unit CACE shows, and the factor to SI that the template applies
set units {
    _v_us {V/\u00b5s 1e6}
    _khz  {kHz 1e3}
    _db   {dB 1}
    _deg  {\u00b0 1}
    _ua   {\u00b5A 1e-6}
    _mv   {mV 1e-3}
    _nv   {nV/\u221aHz 1e-9}
    _v    {V 1}
}

# What the datasheet calls each figure
set names {
    op.iq_ua           {Iq "Total supply current with the bias reference, output at mid-supply"}
    ac.gain_db         {"DC gain" "Open-loop gain at 10 mHz"}
    ac.ugb_khz         {UGB "Open-loop unity-gain frequency"}
    ac.pm_deg          {"Phase margin" "Open-loop phase margin at unity gain"}
    ac.gain_margin_db  {"Gain margin" "Minus the open-loop gain where the phase first falls through -180 degrees"}
    ac.f180_khz        {"Phase crossing" "Frequency where the open-loop phase first falls through -180 degrees"}
    offset.vos_mv      {"Offset sample" "Input-referred offset of one mismatch sample in unity-gain feedback"}
    psrr.psrr_db       {"PSRR at 1 kHz" "Supply rejection at 1 kHz"}
    noise.vn_nv        {"Noise at 1 kHz" "Input-referred noise density at 1 kHz"}
    noise.vn_10khz_nv  {"Noise at 10 kHz" "Input-referred noise density at 10 kHz"}
    slew.sr_rise_v_us  {"Slew rate rising" "1 V step in unity gain, 20 to 80 %"}
    slew.sr_fall_v_us  {"Slew rate falling" "1 V step in unity gain, 80 to 20 %"}
    cmrr.cmrr_db       {"CMRR at 1 kHz" "Differential over common-mode gain at 1 kHz"}
    cmrr.cmrr_dc_db    {"CMRR at 10 mHz" "Differential over common-mode gain at 10 mHz"}
    swing.swing_low_v  {"Output swing, low end" "Lowest output with the open-loop gain within 6 dB of its value at mid-supply"}
    swing.swing_high_v {"Output swing, high end" "Highest output with the open-loop gain within 6 dB of its value at mid-supply"}
}

set samples 40
set output [file join $home cace]
set wanted {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "-out"} {
        set output [file normalize [lindex $argv [incr index]]]
    } elseif {$argument eq "-sizes"} {
        set path [lindex $argv [incr index]]
        if {[catch {::gyre::sizes::read $path} sizes]} {
            puts stderr "generate: $sizes"
            exit 2
        }
        set limits [::gyre::relative [::gyre::limits_file [dict get $sizes kit]]]
        set name [string map {. _} [::gyre::design::name $path]]
        dict set datasheets $name [list [::gyre::relative [file normalize $path]] $limits "The Miller amplifier sized by $path"]
        lappend wanted $name
    } elseif {[dict exists $datasheets $argument]} {
        lappend wanted $argument
    } else {
        puts stderr "generate: '$argument' is neither -out FOLDER, -sizes PATH nor one of [join [dict keys $datasheets] {, }]"
        exit 2
    }
}
if {![llength $wanted]} {
    set wanted [dict keys $datasheets]
}

proc unit_of {figure} {
    global units
    dict for {suffix unit} $units {
        if {[string match *$suffix $figure]} {
            return [list [string range $figure 0 end-[string length $suffix]] {*}$unit]
        }
    }
    error "figure '$figure' has no unit suffix that the datasheet knows ([join [dict keys $units] {, }])"
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Template of one bench: the bench with CACE's placeholders, a setup block that loads the corner and
# the DUT, and the figures written to CACE's data file in SI units
proc template {bench figures} {
    set text [::gyre::slurp [file join $::home benches $bench.sch]]
    foreach {pattern replacement} [list {value=\\\{ibias\\\}} {value=CACE\\{Ibias\\}} \
            {(name=Cload value=)5p} {\1CACE\\{Cload\\}}] {
        if {![regsub -- $pattern $text $replacement text]} {
            error "benches/$bench.sch has no match for $pattern"
        }
    }
    set lets {}
    set echoes {}
    foreach figure $figures {
        lassign [unit_of $figure] result unit scale
        lappend lets "let cace_$result = $figure * $scale"
        lappend echoes "\$&cace_$result"
    }
    set data [string map {\{ \\\{ \} \\\}} "echo [join $echoes] > CACE{simpath}/CACE{filename}_CACE{N}.data"]
    set tail "[join $lets \n]\n$data\n.endc"
    if {[regsub -all {\n\.endc"\}} $text "\n[string map {\\ \\\\ & \\&} $tail]\"\}" text] != 1} {
        error "benches/$bench.sch has not exactly one .endc closing its measures"
    }
    if {$bench eq "offset"} {
        set section {CACE{corner}_mm}
        set seed {CACE[floor(CACE{iterations})]}
    } else {
        set section {CACE{corner}}
        set seed 1
    }
    set setup [join [list \
        "* CACE{filename}_CACE{N}, corner $section at CACE{temperature} C" \
        ".lib CACE{root}/build/cace/CACE{PDK}/corners.lib $section" \
        ".temp CACE{temperature}" \
        ".param vdd=CACE{Vvdd}" \
        ".option seed=$seed" \
        ".include CACE{DUT_path}"] \n]
    set setup [string map {\{ \\\{ \} \\\}} $setup]
    set header "* typed out from benches/$bench.sch by tclsh cace/generate.tcl"
    return "[string trimright $text \n]\nC {devices/code_shown.sym} -400 -500 0 0 {name=setup only_toplevel=false value=\"$header\n$setup\"}\n"
}

# The locked limits of a kit: figure -> row
proc limits {path} {
    set rows {}
    foreach row [::gyre::limits $path] {
        dict set rows [dict get $row figure] $row
    }
    return $rows
}

# The project's root as seen from the folder the datasheets go to
proc root {} {
    set from [file split $::output]
    set home [file split $::home]
    if {[lrange $from 0 [llength $home]-1] ne $home} {
        return $::home
    }
    set depth [expr {[llength $from] - [llength $home]}]
    return [expr {$depth ? [join [lrepeat $depth ..] /] : "."}]
}

proc quote {text} {
    return "\"[string map {\" \\\"} $text]\""
}

# One result of a parameter's spec, with the locked limits of its figure
proc spec {figure limits} {
    global names
    lassign [unit_of [lindex [split $figure .] 1]] result unit
    if {![dict exists $names $figure]} {
        error "the datasheet has no name for $figure"
    }
    lassign [dict get $names $figure] display description
    set lines [list "      $result:" "        display: [quote $display]" "        description: [quote $description]" \
        "        unit: [quote $unit]"]
    set row [expr {[dict exists $limits $figure] ? [dict get $limits $figure] : {}}]
    if {[dict exists $row statistic]} {
        # Samples are shown without a limit; their abs(mean) plus 3 sigma is held to it
        set row {}
    }
    foreach {key side} {min minimum max maximum} {
        if {[dict exists $row $key]} {
            lappend lines "        $side:" "          value: [dict get $row $key]"
        } else {
            lappend lines "        $side:" "          value: any"
        }
    }
    lappend lines "        typical:" "          value: any"
    return $lines
}

proc datasheet {name sizes_path limits_path description} {
    global samples
    set sizes [::gyre::sizes::read $sizes_path]
    set kit [::gyre::kit::load [dict get $sizes kit]]
    set pdk [file tail [dict get $kit root]]
    set design [::gyre::design::name $sizes_path]
    set limits [limits $limits_path]
    set build build/cace/$name
    set lines [list "# gyre: sizes $sizes_path" \
        "# Written by tclsh cace/generate.tcl from $sizes_path and $limits_path; run by bin/gyre datasheet" \
        "name: miller_opamp" "description: [quote $description]" "PDK: $pdk" "cace_format: 5.2" "" \
        "authorship:" "  designer: gyre-shift" "  license: Apache 2.0" "" \
        "paths:" "  root: [root]" "  schematic: $build/xschem" "  netlist: $build/netlist" "  runs: $build/runs" \
        "  documentation: $build/docs" "  templates: cace/templates" "  scripts: cace/scripts"]
    if {[dict exists $limits miller_opamp.area_um2] && [file isfile [file join $::gyre::home layout kits [dict get $kit name].tcl]]} {
        lappend lines "  layout: build/layout/$design"
    }
    lappend lines "" "pins:"
    foreach {pin type direction about} {
        vdd power inout "Supply, 3.3 V" vss ground inout "Ground" inp signal input "Non-inverting input"
        inn signal input "Inverting input" out signal output "Output, 5 pF load" ibias signal input "Reference current, sunk by the bench"
    } {
        lappend lines "  $pin:" "    description: [quote $about]" "    type: $type" "    direction: $direction"
    }
    lappend lines "" "default_conditions:" \
        "  Vvdd:" "    description: Supply voltage" "    display: VDD" "    unit: V" "    typical: 3.3" \
        "  Ibias:" "    description: Reference current of the design" "    display: Ibias" "    unit: A" \
        "    typical: [format %.6g [dict get $sizes ibias]]" \
        "  Cload:" "    description: Load capacitance" "    display: CL" "    unit: F" "    typical: 5e-12" \
        "  temperature:" "    description: Ambient temperature" "    display: Temp" "    unit: \u00b0C" \
        "    enumerate: \[-40, 27, 125\]" \
        "  corner:" "    description: MOS corner, with high R and C at ss and low R and C at ff" "    display: Corner" \
        "    enumerate: \[tt, ss, ff\]"
    lappend lines "" "parameters:"
    dict for {bench figures} $::gyre::benches {
        lappend lines "  $bench:" "    display: [quote "[string totitle $bench] bench"]" "    spec:"
        set variables {}
        foreach figure $figures {
            lappend lines {*}[spec $bench.$figure $limits]
            lappend variables [lindex [unit_of $figure] 0]
        }
        if {$bench eq "offset"} {
            set row [dict get $limits offset.vos_mv]
            lappend lines "      offset:" "        display: \"Offset, abs(mean) plus 3 sigma\"" \
                "        description: \"Over $samples mismatch samples with seeds 1 to $samples\"" "        unit: mV" \
                "        maximum:" "          value: [dict get $row max]" "        typical:" "          value: any"
        }
        lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" "        suffix: .data" \
            "        variables: \[[join $variables {, }]\]" "        spiceinit_path: build/cace/$pdk/spiceinit"
        if {$bench eq "offset"} {
            lappend lines "        collate: iterations" "        script: offset.py" "        script_variables: \[offset, vos_mv\]"
        }
        switch -- $bench {
            ac {
                lappend lines "    plot:" "      pm_vs_corner:" "        type: xyplot" "        xaxis: corner" "        yaxis: pm" \
                    "      ugb_vs_corner:" "        type: xyplot" "        xaxis: corner" "        yaxis: ugb"
            }
            offset {
                lappend lines "    variables:" "      vos_mv:" "        display: Offset" "        unit: mV" \
                    "    plot:" "      offset_histogram:" "        type: histogram" "        xaxis: vos_mv"
            }
        }
        if {$bench eq "offset"} {
            lappend lines "    conditions:" "      iterations:" "        description: Mismatch sample, the seed of its run" \
                "        display: Sample" "        minimum: 1" "        maximum: $samples" "        step: linear" "        stepsize: 1"
        }
    }
    if {[dict exists $limits miller_opamp.area_um2] && [file isfile [file join $::gyre::home layout kits [dict get $kit name].tcl]]} {
        lappend lines "  area:" "    display: Area" "    spec:" "      area:" "        display: Area" \
            "        description: \"Bounding box of the layout\"" "        unit: \u00b5m\u00b2" "        maximum:" "          value: any" \
            "    tool: magic_area"
    }
    return [join $lines \n]\n
}

foreach {bench figures} $::gyre::benches {
    write [file join $output templates $bench.sch] [template $bench $figures]
}
foreach name $wanted {
    lassign [dict get $datasheets $name] sizes limits description
    write [file join $output $name.yaml] [datasheet $name $sizes $limits $description]
}
puts "wrote [llength [dict keys $::gyre::benches]] templates and [llength $wanted] datasheet[expr {[llength $wanted] == 1 ? "" : "s"}] under [::gyre::relative $output]"
