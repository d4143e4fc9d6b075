# The behavioural model: its generator, its fit, and its comparison with the block's extracted netlist

source scripts/model.tcl

set model_cases tests/cases/model
set model_runs runs/tests/model
set model_block_design [::model::block]

# Figures of the block, and the model's moved by a multiple of one figure's bar, up or down
set model_figures {gain_db 92.4 ugb_khz 936.3 pm_deg 74.3 iq_ua 3.73 sr_rise_v_us 0.281 sr_fall_v_us 0.330
    swing_low_v 0.489 swing_high_v 2.994}

proc model_moved {figure times} {
    set moved $::model_figures
    foreach {name label unit kind bar} $::model::bars {
        if {$name ne $figure} {
            continue
        }
        set value [dict get $moved $name]
        if {$kind eq "ratio"} {
            dict set moved $name [expr {$value * (1 + $times * $bar)}]
        } else {
            dict set moved $name [expr {$value + $times * $bar}]
        }
    }
    return $moved
}

proc model_verdicts {rows} {
    set verdicts {}
    foreach row $rows {
        dict set verdicts [dict get $row figure] [dict get $row verdict]
    }
    return $verdicts
}

# Every figure just inside its bar passes, and just past it misses alone, the model above the block and below
case model_judge_bars {
    foreach {figure label unit kind bar} $::model::bars {
        foreach times {0.99 -0.99} {
            if {![::model::passes [::model::judge $model_figures [model_moved $figure $times]]]} {
                error "$figure moved by $times of its bar missed"
            }
        }
        foreach times {1.01 -1.01} {
            set rows [::model::judge $model_figures [model_moved $figure $times]]
            if {[::model::passes $rows]} {
                error "$figure moved by $times of its bar passed"
            }
            dict for {name verdict} [model_verdicts $rows] {
                if {($name eq $figure) != ($verdict eq "miss")} {
                    error "$figure moved by $times of its bar: $name is '$verdict'"
                }
            }
        }
    }
}

# A ratio is taken of the block's figure, so the same pair in the other order misses by another amount
case model_judge_ratio_of_block {
    set rows [::model::judge {ugb_khz 100} {ugb_khz 105.2}]
    near "UGB difference" [dict get [lindex $rows 1] difference] 0.052 1e-12
    set rows [::model::judge {ugb_khz 105.2} {ugb_khz 100}]
    near "UGB difference" [dict get [lindex $rows 1] difference] [expr {-5.2 / 105.2}] 1e-12
    if {[dict get [lindex $rows 1] verdict] ne "met"} { error "a model 4.94 % under the block missed" }
}

case model_judge_missing_figure {
    foreach side {block model} {
        set block $model_figures
        set model $model_figures
        dict unset $side sr_fall_v_us
        set rows [::model::judge $block $model]
        if {[::model::passes $rows]} { error "a comparison without the $side's falling slew passed" }
        if {[dict get [model_verdicts $rows] sr_fall_v_us] ne "no $side figure"} { error [model_verdicts $rows] }
    }
}

case model_judge_garbled_figure {
    foreach value {abc nan inf 1.2.3 {}} {
        set rows [::model::judge $model_figures [dict replace $model_figures swing_high_v $value]]
        if {[::model::passes $rows]} { error "a swing figure '$value' passed" }
        if {![string match "*not a number" [dict get [model_verdicts $rows] swing_high_v]]} { error [model_verdicts $rows] }
    }
}

# The generator reads the tt_27 rows and nothing else
case model_report_made_up {
    set figures [::model::read_report $model_cases/made_up.csv]
    foreach {row value} {dc_gain 80.5 phase_margin 60.25 unity_gain_bandwidth 2000 quiescent_current 10.5
            slew_rise 1.2 slew_fall 1.5 swing_low 0.3 swing_high 3.0} {
        near $row [dict get $figures $row] $value 0
    }
}

case model_report_refused {
    refused {no slew_fall row at tt_27} { ::model::read_report $model_cases/missing_row.csv }
    refused {dc_gain at tt_27 is '80.5.1', not a number} { ::model::read_report $model_cases/garbled.csv }
    refused {unity_gain_bandwidth at tt_27 is in 'MHz', not kHz} { ::model::read_report $model_cases/wrong_unit.csv }
    refused {swing_high has two tt_27 lines} { ::model::read_report $model_cases/twice.csv }
    refused {can't read the line 'phase_margin,tt_27,60.25'} { ::model::read_report $model_cases/unparsed.csv }
    refused {no .*values.csv} { ::model::read_report $model_cases/none.csv }
}

# As a user would run it, the generator refuses before it writes anything
case model_write_refused {
    file delete -force $model_runs/refused.va
    set code [catch {exec tclsh scripts/model.tcl write -report $model_cases/missing_row.csv -out $model_runs/refused.va 2>@1} output]
    if {!$code || ![string match "*no slew_fall row at tt_27*" $output]} { error "the generator said: $output" }
    if {[file exists $model_runs/refused.va]} { error "the generator wrote a model from a report without slew_fall" }
}

# The fitted model gives back the gain, the UGB and the phase margin by its own equations
case model_fit_own_margin {
    foreach figures [list [::model::read_report $model_cases/made_up.csv] [::model::read_report [::model::report_folder $model_block_design]]] {
        set fit [::model::fit $figures]
        if {[dict get $fit fz] != [dict get $fit fp2]} { error "the zero is not at the second pole: $fit" }
        set gain [dict get $figures dc_gain]
        set ugb [expr {[dict get $figures unity_gain_bandwidth] * 1e3}]
        lassign [::model::response $gain [dict get $fit fp1] [dict get $fit fp2] [dict get $fit fz] $ugb] level phase
        near "gain at the UGB" $level 0 1e-9
        near "phase margin" [expr {180 + $phase}] [dict get $figures phase_margin] 1e-9
        near "DC gain" [lindex [::model::response $gain [dict get $fit fp1] [dict get $fit fp2] [dict get $fit fz] 1e-6] 0] $gain 1e-6
    }
}

case model_fit_refused {
    set figures [::model::read_report $model_cases/made_up.csv]
    refused {phase margin of 91 degrees can't be fitted} { ::model::fit [dict replace $figures phase_margin 91] }
    refused {phase margin of -95 degrees can't be fitted} { ::model::fit [dict replace $figures phase_margin -95] }
    refused {gain above 0 dB} { ::model::fit [dict replace $figures dc_gain 0] }
    refused {positive UGB} { ::model::fit [dict replace $figures unity_gain_bandwidth 0] }
}

# The model of the made-up report compiles, with design figures of our own
case model_made_up_compiles {
    set figures [::model::read_report $model_cases/made_up.csv]
    set own {iref 1e-6 vref 1.1 cin 2e-13}
    set text [::model::text made_up {name made_up layout {no layout}} $figures [::model::fit $figures] $own]
    file mkdir $model_runs
    ::gyre::runner::write $model_runs/made_up.va $text
    ::model::compile $model_runs/made_up.va $model_runs/made_up.osdi
    foreach line {{parameter real gain_db = 80.5;} {parameter real ugb = 2000000 from (0:inf);}
            {parameter real slew_fall = 1500000 from (0:inf);} {parameter real offset = 0;}} {
        if {[string first $line $text] < 0} { error "the model lacks '$line'" }
    }
}

case model_hand_slew {
    set hand [::model::hand_slew 1e-6 2e-6 2e-12 5e-12]
    near "falling hand figure" [dict get $hand fall] 0.5 1e-12
    near "rising hand figure" [dict get $hand rise] [expr {2.0 / 7}] 1e-12
    refused {Cc is '0'} { ::model::hand_slew 1e-6 2e-6 0 5e-12 }
    refused {tail current is 'x'} { ::model::hand_slew x 2e-6 2e-12 5e-12 }
}

# A changed block can't keep a stale model: the committed model is what the generator writes from the fresh
# report, all but its first line, which names the run
case model_committed_is_generated {
    set written $model_runs/generated/miller_opamp.va
    ::model::write $model_block_design [::model::report_folder $model_block_design] $written
    set fresh [lrange [split [::gyre::slurp $written] \n] 1 end]
    set committed [lrange [split [::gyre::slurp views/miller_opamp.va] \n] 1 end]
    if {$fresh ne $committed} {
        error "views/miller_opamp.va is not what the report gives; run make model"
    }
    if {![string match "// Behavioural model of the block miller_opamp, design $model_block_design, *" \
            [lindex [split [::gyre::slurp views/miller_opamp.va] \n] 0]]} {
        error "the model's first line does not name the block"
    }
}

# The whole comparison, as make model-check runs it
case model_comparison_passes {
    set code [catch {exec tclsh scripts/model.tcl compare 2>@1} output]
    if {$code || ![string match "*the model meets the block" $output]} { error "the comparison said:\n$output" }
}

# Planted bugs, each in a copy of the committed model, against the block's figures of one run
proc model_block_figures {} {
    global model_block_cache model_block_design model_runs
    if {![info exists model_block_cache]} {
        set netlist [file join [::model::report_folder $model_block_design] netlists miller_opamp.spice]
        set model_block_cache [dict get [::model::run [::model::jobs block $model_block_design $model_runs/block $netlist {}] 0] block]
    }
    return $model_block_cache
}

proc model_planted {name} {
    global model_block_design model_runs
    set folder $model_runs/$name
    file delete -force $folder
    file mkdir $folder/views
    file copy views/miller_opamp.va $folder/views
    if {[catch {exec patch -p1 -d $folder -i [file normalize tests/cases/views/$name.patch] 2>@1} output]} {
        error "$name.patch does not apply:\n$output"
    }
    set osdi [::model::compile $folder/views/miller_opamp.va $folder/miller_opamp.osdi]
    set model [dict get [::model::run [::model::jobs model $model_block_design $folder/runs {} $osdi] 0] model]
    return [::model::judge [model_block_figures] $model]
}

foreach {name missed} {
    model_slew_exchanged {sr_rise_v_us sr_fall_v_us}
    model_ugb_doubled    {ugb_khz}
    model_gain_low       {gain_db}
} {
    case planted_$name [list apply {{name missed} {
        set rows [model_planted $name]
        if {[::model::passes $rows]} { error "the comparison passed:\n[::model::table $rows]" }
        set verdicts [model_verdicts $rows]
        foreach figure $missed {
            if {[dict get $verdicts $figure] ne "miss"} { error "$figure is '[dict get $verdicts $figure]':\n[::model::table $rows]" }
        }
    }} $name $missed]
}
