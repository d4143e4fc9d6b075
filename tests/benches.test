# The benches' own measures, on stand-ins whose figures are worked by hand

set kit [::gyre::kit::load sky130]

proc bench_job {bench standin} {
    global kit
    return [dict create name $bench folder runs/tests/benches/$standin/$bench kit $kit \
        figures [dict get $::gyre::benches $bench] \
        deck [::gyre::runner::compose $kit tt_27 [::gyre::slurp build/benches/sky130/$bench.spice] {} \
            [list tests/cases/decks/$standin.sp]]]
}

# Two poles at 1 kHz and 1 MHz with A0 = 1000: y(1 + y) = 1 for y = (f/1 MHz)^2 gives f = 786.2 kHz,
# and PM = 180 - atan(786.2) - atan(0.7862) = 51.90 degrees
case bench_ac_two_poles {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_opamp]] 1] ac]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near gain_db [dict get $result figures gain_db] 60.0 0.05
    near ugb_khz [dict get $result figures ugb_khz] 786.2 4
    near pm_deg [dict get $result figures pm_deg] 51.9 0.5
}

case bench_ac_no_crossing {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_low_gain]] 1] ac]
    if {[dict get $result ok]} { error "a loop gain that never reaches 0 dB gave [dict get $result figures]" }
}

# +3 mV at the input of a gain of 1000 in unity feedback at 1.65 V: out - inp = (1000 x 3 mV - 1.65 V)/1001
case bench_offset_sign {
    set result [dict get [::gyre::runner::run [list [bench_job offset standin_opamp]] 1] offset]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near vos_mv [dict get $result figures vos_mv] 1.3487 0.005
}

# 3.3 V across 660 kOhm, plus the 0.5 uA that the bench sinks from ibias
case bench_op_current {
    set result [dict get [::gyre::runner::run [list [bench_job op standin_opamp]] 1] op]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near iq_ua [dict get $result figures iq_ua] 5.5 0.01
}

# 1 % of the supply at the input: 40 dB, less the 1000/(1000 + 1 + j) loop error of 0.01 dB
case bench_psrr_hand {
    set result [dict get [::gyre::runner::run [list [bench_job psrr standin_opamp]] 1] psrr]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near psrr_db [dict get $result figures psrr_db] 40.0 0.1
}

# 1 MOhm at 27 C: sqrt(4 k T R) = 128.7 nV/rtHz
case bench_noise_hand {
    set result [dict get [::gyre::runner::run [list [bench_job noise standin_opamp]] 1] noise]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near vn_nv [dict get $result figures vn_nv] 128.7 1.5
}

# Poles at 1 kHz and twice at 200 kHz: u(1 + u^2) = 5 for u = f/200 kHz gives f = 303 kHz, where the phase is
# -atan(303) - 2 atan(1.516) = -203.0 degrees. The margin must read -23 degrees, never a wrapped +337.
case bench_ac_unwrapped_phase {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_unstable]] 1] ac]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near ugb_khz [dict get $result figures ugb_khz] 303 4
    near pm_deg [dict get $result figures pm_deg] -23.0 1.0
}

# An output stage that sources and sinks at most 5 uA into 5 pF slews at 1 V/us both ways
case bench_slew_limit {
    set result [dict get [::gyre::runner::run [list [bench_job slew standin_slew]] 1] slew]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near sr_rise_v_us [dict get $result figures sr_rise_v_us] 1.0 0.01
    near sr_fall_v_us [dict get $result figures sr_fall_v_us] 1.0 0.01
}

# Probe P6: mismatch samples of the probe's migrated design that once overflowed in the Rz body source
# during gmin stepping. With the output started at its follower level they must converge with no ngspice
# error line.
case bench_offset_samples_converge {
    set kit [::gyre::kit::load sky130]
    set jobs {}
    foreach {sizes corner seed} {tests/cases/sizes/probe_migrated_0u5.sizes tt_27 19  tests/cases/sizes/probe_migrated.sizes ss_125 141} {
        make_design $sizes
        set name [::gyre::design::name $sizes]_$corner
        lappend jobs [dict create name $name folder runs/tests/benches/converge/$name kit $kit figures vos_mv \
            deck [::gyre::bench_deck sky130 offset $sizes $corner $seed]]
    }
    dict for {name result} [::gyre::runner::run $jobs 2] {
        if {![dict get $result ok]} { error "$name: [dict get $result reason]" }
        set log [::gyre::slurp [file join [dict get $result folder] run.log]]
        if {[regexp -nocase -line {^.*(gmin stepping|out of range).*$} $log line]} { error "$name: $line" }
    }
}
