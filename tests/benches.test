# The benches' own measures, on stand-ins whose figures are worked by hand

set kit [::gyre::kit::load sky130]
# The checks below run on the hand-sized design, whose hand figures they hold
set block designs/miller_opamp/sky130.sizes

proc bench_job {bench standin} {
    global kit
    return [dict create name $bench folder runs/tests/benches/$standin/$bench kit $kit \
        figures [dict get $::gyre::benches $bench] \
        deck [::gyre::runner::compose $kit tt_27 [::gyre::slurp build/benches/sky130/$bench.spice] {} \
            [list tests/cases/decks/$standin.sp]]]
}

# Poles at 1 kHz, 1 MHz and 1 GHz with A0 = 1000: y(1 + y) = 1 for y = (f/1 MHz)^2 gives f = 786.2 kHz,
# and PM = 180 - atan(786.2) - atan(0.7862) - atan(0.0008) = 51.86 degrees. The phase passes -180 degrees where
# f^2 = p1 p2 + p1 p3 + p2 p3, at 31.64 MHz, where the gain is -60.02 dB.
case bench_ac_poles {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_opamp]] 1] ac]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near gain_db [dict get $result figures gain_db] 60.0 0.05
    near ugb_khz [dict get $result figures ugb_khz] 786.2 4
    near pm_deg [dict get $result figures pm_deg] 51.86 0.5
    near gain_margin_db [dict get $result figures gain_margin_db] 60.02 0.1
    near f180_khz [dict get $result figures f180_khz] 31640 300
}

case bench_ac_no_crossing {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_low_gain]] 1] ac]
    if {[dict get $result ok]} { error "a loop gain that never reaches 0 dB gave [dict get $result figures]" }
}

# Two poles alone never take the phase to -180 degrees, so there is no gain margin to read
case bench_ac_no_phase_crossing {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_two_poles]] 1] ac]
    if {[dict get $result ok]} { error "a phase that never reaches -180 degrees gave [dict get $result figures]" }
    if {![string match "*measure f180_hz failed*" [dict get $result reason]]} { error [dict get $result reason] }
    if {[dict exists $result figures gain_margin_db]} { error "a gain margin was printed: [dict get $result figures]" }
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

# 1 MOhm at 27 C: sqrt(4 k T R) = 128.7 nV/rtHz, at 1 kHz and 10 kHz alike
case bench_noise_hand {
    set result [dict get [::gyre::runner::run [list [bench_job noise standin_opamp]] 1] noise]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near vn_nv [dict get $result figures vn_nv] 128.7 1.5
    near vn_10khz_nv [dict get $result figures vn_10khz_nv] 128.7 1.5
}

# Poles at 1 kHz and twice at 200 kHz: u(1 + u^2) = 5 for u = f/200 kHz gives f = 303 kHz, where the phase is
# -atan(303) - 2 atan(1.516) = -203.0 degrees. The margin must read -23 degrees, never a wrapped +337. The phase
# passes -180 degrees at sqrt(200^2 + 2 x 200) = 201.0 kHz, where the gain is +7.87 dB, so the gain margin is negative.
case bench_ac_unwrapped_phase {
    set result [dict get [::gyre::runner::run [list [bench_job ac standin_unstable]] 1] ac]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near ugb_khz [dict get $result figures ugb_khz] 303 4
    near pm_deg [dict get $result figures pm_deg] -23.0 1.0
    near f180_khz [dict get $result figures f180_khz] 201.0 2
    near gain_margin_db [dict get $result figures gain_margin_db] -7.87 0.1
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

# 1000 (vp - vn) + 0.1 (vp + vn)/2 through the same poles: 1000.05 over 0.1 is 80.00 dB at 1 kHz and at 10 mHz
case bench_cmrr_hand {
    set result [dict get [::gyre::runner::run [list [bench_job cmrr standin_cmrr]] 1] cmrr]
    if {![dict get $result ok]} { error [dict get $result reason] }
    near cmrr_db [dict get $result figures cmrr_db] 80.0 0.05
    near cmrr_dc_db [dict get $result figures cmrr_dc_db] 80.0 0.05
}

# The gain falls by 6 dB, to 0.5012 of its mid-supply value, at 1.65 -+ 1.5 sqrt(1 - 0.5012) = 0.5906 and 2.7094 V.
# Each end is read at most one 5 mV step inside that.
case bench_swing_hand {
    set result [dict get [::gyre::runner::run [list [bench_job swing standin_swing]] 1] swing]
    if {![dict get $result ok]} { error [dict get $result reason] }
    set low [dict get $result figures swing_low_v]
    set high [dict get $result figures swing_high_v]
    if {$low < 0.5906 || $low > 0.5956} { error "swing_low_v is $low, expected 0.5906 to 0.5956" }
    if {$high > 2.7094 || $high < 2.7044} { error "swing_high_v is $high, expected 2.7044 to 2.7094" }
}

# A linear stand-in never loses gain, so neither end is crossed within the bench's steps
case bench_swing_never_crossed {
    set result [dict get [::gyre::runner::run [list [bench_job swing standin_opamp]] 1] swing]
    if {[dict get $result ok]} { error "a gain that never falls gave [dict get $result figures]" }
    foreach name {swing_low_v swing_high_v} {
        if {![string match "*measure $name failed*" [dict get $result reason]]} { error [dict get $result reason] }
    }
    if {[dict size [dict get $result figures]]} { error "figures were printed: [dict get $result figures]" }
}

# Copies of benches under tests/cases/benches whose measures can't be made on the block
proc case_bench_job {name} {
    global kit block
    set netlisted runs/tests/benches/cases/$name.spice
    file mkdir [file dirname $netlisted]
    exec scripts/xschem-netlist sky130 tests/cases/benches/$name.sch $netlisted 2>@1
    set text [::gyre::feed_ibias [::gyre::slurp $netlisted] [dict get [::gyre::sizes::read $block] ibias] $name]
    return [dict create name $name folder runs/tests/benches/cases/$name kit $kit figures {} \
        deck [::gyre::runner::compose $kit tt_27 $text {} [list [::gyre::design::netlist $block]]]]
}

case bench_noise_short_sweep {
    set job [case_bench_job noise_short_sweep]
    dict set job figures [dict get $::gyre::benches noise]
    set result [dict get [::gyre::runner::run [list $job] 1] noise_short_sweep]
    if {[dict get $result ok]} { error "a sweep short of 10 kHz gave [dict get $result figures]" }
    if {![string match "*figure vn_10khz_nv was not printed*" [dict get $result reason]]} { error [dict get $result reason] }
}

case bench_cmrr_beyond_sweep {
    set job [case_bench_job cmrr_beyond_sweep]
    dict set job figures [dict get $::gyre::benches cmrr]
    set result [dict get [::gyre::runner::run [list $job] 1] cmrr_beyond_sweep]
    if {[dict get $result ok]} { error "measures beyond the sweep gave [dict get $result figures]" }
    if {![string match "*measure common_1khz_db failed*" [dict get $result reason]]} { error [dict get $result reason] }
    if {[dict exists $result figures cmrr_db]} { error "a CMRR was printed: [dict get $result figures]" }
}

# Checks of the block at tt_27 against a hand figure or a second simulation

# One of the block's bench decks, edited by a string map, as a job of its own name. An edit that finds nothing
# to replace stops the check.
proc block_job {name bench figures {edits {}}} {
    global kit block
    set text [::gyre::slurp [::gyre::design::deck $block $bench]]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} { error "the $bench deck has no '$from' to edit" }
    }
    set text [string map $edits $text]
    return [dict create name $name folder runs/tests/benches/block/$name kit $kit figures $figures \
        deck [::gyre::runner::compose $kit tt_27 $text {} [list [::gyre::design::netlist $block]]]]
}

proc run_job {job} {
    set result [dict get [::gyre::runner::run [list $job] 1] [dict get $job name]]
    if {![dict get $result ok]} { error "[dict get $job name]: [dict get $result reason]" }
    return [dict get $result figures]
}

# Op-point of the block in one of its bench decks, edited first, with the control block replaced by an op.
# Returns the output level as out_v and, for every transistor, instance -> parameter -> value and its base.
proc block_op {name bench parameters {edits {}}} {
    global kit block
    set devices [::gyre::region_devices $kit [::gyre::sizes::read $block] [::gyre::slurp [::gyre::design::netlist $block]]]
    set lines {op "let out_v = v(out)" "print out_v"}
    set wanted out_v
    dict for {instance device} $devices {
        set probe [::gyre::kit::probe $kit [dict get $device model] xdut.$instance]
        foreach parameter $parameters {
            lappend lines "let ${instance}_$parameter = @$probe\[$parameter\]" "print ${instance}_$parameter"
            lappend wanted ${instance}_$parameter
        }
    }
    set job [block_job $name $bench $wanted $edits]
    set deck [dict get $job deck]
    if {![regexp -indices {\.control.*\.endc} $deck span]} { error "$bench has no control block" }
    dict set job deck [string replace $deck {*}$span ".control\n[join $lines \n]\n.endc"]
    set figures [run_job $job]
    set values [dict create out_v [dict get $figures out_v]]
    dict for {instance device} $devices {
        dict set values $instance base [dict get $device base]
        foreach parameter $parameters {
            dict set values $instance $parameter [dict get $figures ${instance}_$parameter]
        }
    }
    return $values
}

# A parameter summed over the copies of a device (M7 for xm7_1 to xm7_8)
proc total {values base parameter} {
    set sum 0.0
    dict for {instance entry} $values {
        if {$instance ne "out_v" && [dict get $entry base] eq $base} {
            set sum [expr {$sum + [dict get $entry $parameter]}]
        }
    }
    return $sum
}

# Falling, the tail current charges Cc while M6 sinks what the load needs. Rising, M6 turns off and M7's fixed
# current charges CL and Cc together, since the first stage's output hardly moves. Each edge must stay under its
# own limit and within 20 % (rise) or 10 % (fall) of it.
proc slew_within {rise fall rise_limit fall_limit} {
    if {$fall > $fall_limit || $fall < 0.9 * $fall_limit} {
        error "falling slew $fall V/us, limit [format %.4f $fall_limit] V/us"
    }
    if {$rise > $rise_limit || $rise < 0.8 * $rise_limit} {
        error "rising slew $rise V/us, limit [format %.4f $rise_limit] V/us"
    }
}

case slew_block_limits {
    set slew [run_job [block_job slew slew {sr_rise_v_us sr_fall_v_us}]]
    set op [block_op slew_op op id]
    set passives [run_job [dict create name cc folder runs/tests/benches/block/cc kit $kit figures cc_pf \
        deck [::gyre::runner::compose $kit tt_27 [::gyre::slurp tests/cases/decks/passives.sp]]]]
    set cc [expr {[dict get $passives cc_pf] * 1e-12}]
    set fall_limit [expr {[total $op MT id] / $cc / 1e6}]
    set rise_limit [expr {[total $op M7 id] / (5e-12 + $cc) / 1e6}]
    set rise [dict get $slew sr_rise_v_us]
    set fall [dict get $slew sr_fall_v_us]
    slew_within $rise $fall $rise_limit $fall_limit
    refused {falling slew} { slew_within $fall $rise $rise_limit $fall_limit }
}

# The gain margin read again by an ac run at the one frequency the bench found, where the phase must be
# -180 degrees within 0.5 and the gain the margin within 0.1 dB; 3 % off that frequency misses the bar
proc margin_at {name frequency} {
    set lines [list "ac lin 1 $frequency $frequency" "let margin_db = -db(v(out))" \
        "let off_deg = 180 - abs(ph(v(out))) * 180 / pi" "print margin_db off_deg"]
    set job [block_job $name ac {margin_db off_deg}]
    set deck [dict get $job deck]
    regexp -indices {\.control.*\.endc} $deck span
    dict set job deck [string replace $deck {*}$span ".control\n[join $lines \n]\n.endc"]
    return [run_job $job]
}

proc margin_matches {reading margin} {
    near "phase off -180 degrees" [dict get $reading off_deg] 0 0.5
    near "margin at the crossing" [dict get $reading margin_db] $margin 0.1
}

case gain_margin_block_second_reading {
    set ac [run_job [block_job ac ac [dict get $::gyre::benches ac]]]
    set frequency [expr {[dict get $ac f180_khz] * 1e3}]
    margin_matches [margin_at margin_at_f180 $frequency] [dict get $ac gain_margin_db]
    refused {margin at the crossing|phase off} {
        margin_matches [margin_at margin_past [expr {1.03 * $frequency}]] [dict get $ac gain_margin_db]
    }
}

# DC common-mode rejection from the follower's offset at 1.60 and 1.70 V, solved at reltol 1e-7 because the step
# moves the offset by only some 30 uV. With out = Ad (vp - vn) + Acm vcm and vn = out, the offset moves by
# (Acm - 1)/(1 + Ad) a volt, so Acm = 1 + (1 + Ad) slope, and it must come out positive. Leaving out the 1 from
# the follower's own gain error misses the 0.3 dB bar.
proc rejection_from_offset {ad slope} {
    set common [expr {1 + (1 + $ad) * $slope}]
    if {$common <= 0} { error "the common-mode gain comes out at $common" }
    return [expr {20 * log10($ad / $common)}]
}

case cmrr_block_offset_step {
    set cmrr [run_job [block_job cmrr cmrr {cmrr_dc_db diff_dc_db}]]
    set offsets {}
    foreach level {1.60 1.70} {
        set edits [list "Vin inp GND 1.65" "Vin inp GND $level" ".option reltol=1e-4" ".option reltol=1e-7 vntol=1e-10"]
        lappend offsets [dict get [run_job [block_job offset_$level offset vos_mv $edits]] vos_mv]
    }
    set slope [expr {([lindex $offsets 1] - [lindex $offsets 0]) * 1e-3 / 0.1}]
    set ad [expr {10 ** ([dict get $cmrr diff_dc_db] / 20)}]
    near "DC CMRR from the offset" [rejection_from_offset $ad $slope] [dict get $cmrr cmrr_dc_db] 0.3
    refused {DC CMRR from the offset} {
        near "DC CMRR from the offset" [expr {-20 * log10($slope)}] [dict get $cmrr cmrr_dc_db] 0.3
    }
}

# Output swing against the op-points of M6 and M7: at each end the output stage's own gain, gm6 over
# gds6 + gds7, must have fallen 6 dB within 0.5 from mid-supply, with M7's conductance the larger at the top and
# M6's at the bottom, and the top must lie under VDD less M7's saturation voltage. 50 mV past an end misses the bar.
proc stage_gain {values} {
    return [expr {20 * log10([total $values M6 gm] / ([total $values M6 gds] + [total $values M7 gds]))}]
}

proc swing_end {name level mid high} {
    set values [block_op $name swing {gm gds vdsat} [list "Vlevel fb inn 0" "Vlevel fb inn [expr {$level - [dict get $mid out_v]}]"]]
    near "$name: stage gain drop" [expr {[stage_gain $mid] - [stage_gain $values]}] 6.0 0.5
    set m6 [total $values M6 gds]
    set m7 [total $values M7 gds]
    if {$high && $m7 <= $m6} { error "$name: gds7 $m7 is not above gds6 $m6" }
    if {!$high && $m6 <= $m7} { error "$name: gds6 $m6 is not above gds7 $m7" }
    return $values
}

case swing_block_op {
    set swing [run_job [block_job swing swing {swing_low_v swing_high_v}]]
    set low [dict get $swing swing_low_v]
    set high [dict get $swing swing_high_v]
    set mid [block_op swing_mid swing {gm gds vdsat}]
    set top [swing_end swing_top $high $mid 1]
    swing_end swing_bottom $low $mid 0
    set saturation [expr {3.3 - abs([dict get $top xm7_1 vdsat])}]
    if {$high >= $saturation} { error "swing_high_v $high is not under VDD less M7's saturation voltage, $saturation V" }
    refused {stage gain drop} { swing_end swing_past_top [expr {$high + 0.05}] $mid 1 }
    refused {stage gain drop} { swing_end swing_past_bottom [expr {$low - 0.05}] $mid 0 }
}

# Channel thermal noise as the kit's BSIM4 cards model it (tnoimod 1), input-referred through the pair's gm:
# 4kT ((b (gm + gmbs) + gds)^2 - t^2 (gm + gmbs + gds)^2) Vdseff / ID, with b and t the cards' rnoia and rnoib
# (0.577 and 0.37 for the pfet, 0.794 and 0.38 for the nfet) and vdsat for Vdseff. The cards' own smoothing puts
# Vdseff 1 to 3 % under vdsat, so this floor reads about 1.5 % high.
proc thermal_floor {values} {
    set four_kt [expr {4 * 1.380649e-23 * 300.15}]
    set density 0.0
    foreach base {M1 M2 M3 M4} beta {0.577 0.577 0.794 0.794} theta {0.37 0.37 0.38 0.38} {
        dict for {instance entry} $values {
            if {$instance eq "out_v" || [dict get $entry base] ne $base} { continue }
            dict with entry {}
            set drive [expr {$beta * ($gm + $gmbs) + $gds}]
            set induced [expr {$theta * ($gm + $gmbs + $gds)}]
            set density [expr {$density + $four_kt * ($drive ** 2 - $induced ** 2) * $vdsat / $id}]
        }
    }
    return [expr {sqrt($density) / [total $values M2 gm]}]
}

# Thermal and flicker parts of the input-referred noise at the last point of a noise run written with
# pts_per_summary, summed over M1 to M4
proc noise_parts {raw} {
    set text [::gyre::slurp $raw]
    if {![regexp {Variables:\n(.*)Values:\n(.*)} $text -> variables values]} { error "$raw is no ASCII raw file" }
    set names [lmap {match name} [regexp -all -line -inline {^\s*\d+\s+(\S+)} $variables] {set name}]
    set numbers [regexp -all -inline {\S+} $values]
    set width [expr {[llength $names] + 1}]
    set row [lrange $numbers end-[expr {$width - 2}] end]
    set parts {thermal 0.0 flicker 0.0}
    foreach name $names value $row {
        set vector($name) $value
        if {[regexp {^onoise\.m\.xdut\.xm[1-4]_\d+\.\S+\.(id|1overf)$} $name -> kind]} {
            set part [expr {$kind eq "id" ? "thermal" : "flicker"}]
            dict set parts $part [expr {[dict get $parts $part] + $value ** 2}]
        }
    }
    set gain [expr {$vector(onoise_spectrum) / $vector(inoise_spectrum)}]
    dict for {kind sum} $parts {
        dict set parts $kind [expr {sqrt($sum) / $gain}]
    }
    return $parts
}

# The 10 kHz figure from the thermal floor and the 1 kHz figure, whose excess over the floor is flicker noise
# that falls as f^-0.89 (the nfet cards' ef, since the mirror's flicker noise is the larger); within 2 %
proc noise_predicted {floor at_1khz frequency} {
    set flicker [expr {($at_1khz ** 2 - $floor ** 2) * ($frequency / 1e3) ** -0.89}]
    return [expr {sqrt($floor ** 2 + $flicker)}]
}

case noise_block_10khz {
    set noise [run_job [block_job noise noise [dict get $::gyre::benches noise]]]
    set at_1khz [expr {[dict get $noise vn_nv] * 1e-9}]
    set at_10khz [expr {[dict get $noise vn_10khz_nv] * 1e-9}]
    set floor [thermal_floor [block_op noise_op noise {gm gmbs gds id vdsat}]]

    # the noise analysis's own split by generator
    set edits [list "noise v(out) vin dec 1 1k 10k\n" "noise v(out) vin dec 1 1k 10k 1\n" \
        "setplot noise1\n" "setplot noise1\nset filetype=ascii\nwrite parts.raw\n"]
    set job [block_job noise_parts noise [dict get $::gyre::benches noise] $edits]
    run_job $job
    set parts [noise_parts [file join [dict get $job folder] parts.raw]]
    near "thermal floor by hand against the noise analysis" $floor [dict get $parts thermal] [expr {0.03 * [dict get $parts thermal]}]
    if {[dict get $parts thermal] <= [dict get $parts flicker]} { error "flicker noise rules at 10 kHz: $parts" }

    near "10 kHz figure from the floor" [noise_predicted $floor $at_1khz 10e3] $at_10khz [expr {0.02 * $at_10khz}]
    refused {10 kHz figure from the floor} {
        near "10 kHz figure from the floor" [noise_predicted $floor $at_1khz 8e3] $at_10khz [expr {0.02 * $at_10khz}]
    }
}
