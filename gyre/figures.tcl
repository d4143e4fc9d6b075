# Bench decks and the figures of a design

namespace eval ::gyre {
    variable benches {
        op     {iq_ua}
        ac     {gain_db ugb_khz pm_deg gain_margin_db f180_khz}
        offset {vos_mv}
        psrr   {psrr_db}
        noise  {vn_nv vn_10khz_nv}
        slew   {sr_rise_v_us sr_fall_v_us}
        cmrr   {cmrr_db cmrr_dc_db}
        swing  {swing_low_v swing_high_v}
    }
}

# A design's deck of one bench: the bench netlisted by xschem for the design's kit, its reference
# current the design's own
proc ::gyre::write_deck {sizes_path bench out} {
    variable home
    variable benches
    if {![dict exists $benches $bench]} {
        error "no bench '$bench': the benches are [join [dict keys $benches] {, }]"
    }
    set sizes [sizes::read $sizes_path]
    set schematic [file join $home benches $bench.sch]
    set netlisted $out.netlisted
    file mkdir [file dirname $out]
    if {[catch {exec [file join $home scripts xschem-netlist] [dict get $sizes kit] $schematic $netlisted 2>@1} message]} {
        error "netlisting $bench failed: $message"
    }
    set text [slurp $netlisted]
    file delete $netlisted
    runner::write $out.partial [feed_ibias $text [dict get $sizes ibias] [relative $schematic]]
    file rename -force $out.partial $out
    return $out
}

# A netlisted bench with its {ibias} placeholder replaced by a current in A
proc ::gyre::feed_ibias {text ibias source} {
    set value [show [expr {$ibias * 1e6}]]u
    set count [regsub -all -line -nocase {^(Ibias[ \t]+\S+[ \t]+\S+[ \t]+)\{ibias\}[ \t]*$} $text "\\1$value" text]
    if {$count != 1} {
        error "$source must feed its Ibias source exactly once from {ibias}, and its netlist has $count such lines"
    }
    return $text
}

# The reference current that a deck's Ibias line feeds, in A
proc ::gyre::deck_ibias {text source} {
    set values [regexp -all -inline -line -nocase {^Ibias[ \t]+\S+[ \t]+\S+[ \t]+(\S+)[ \t]*$} $text]
    if {[llength $values] != 2} {
        error "$source has [expr {[llength $values] / 2}] Ibias lines, not one"
    }
    if {[catch {number [lindex $values 1]} value]} {
        error "$source feeds Ibias '[lindex $values 1]', which is not a number"
    }
    return $value
}

# One bench deck of a design composed at a corner (and a mismatch seed), with the design's netlist.
# A deck whose Ibias is not the sizes file's is stale and refused.
proc ::gyre::bench_deck {kitname bench sizes_path corner {seed {}}} {
    set kit [kit::load $kitname]
    set sizes [sizes::read $sizes_path]
    if {[dict get $sizes kit] ne $kitname} {
        error "$sizes_path is sized for kit '[dict get $sizes kit]', not '$kitname'"
    }
    set netlist [design::netlist $sizes_path]
    if {![file isfile $netlist]} {
        error "no netlist [relative $netlist]: [design::hint $sizes_path]"
    }
    set path [design::deck $sizes_path $bench]
    if {![file isfile $path]} {
        error "no bench deck [relative $path]: [design::hint $sizes_path]"
    }
    set text [slurp $path]
    set fed [deck_ibias $text [relative $path]]
    set wanted [dict get $sizes ibias]
    if {abs($fed - $wanted) > 1e-9 * $wanted} {
        error "[relative $path] feeds Ibias [show [expr {$fed * 1e6}]] uA, and $sizes_path gives [show [expr {$wanted * 1e6}]] uA: [design::hint $sizes_path]"
    }
    return [runner::compose $kit $corner $text $seed [list $netlist]]
}

# Every bench at one corner, by our own runner, for the netlist of a sizes file
proc ::gyre::figures {kitname corner {sizes_path {}} {parallel 0}} {
    variable home
    variable benches
    set kit [kit::load $kitname]
    if {$sizes_path eq {}} {
        set sizes_path [design::sizes $kitname]
    }
    set design [design::name $sizes_path]
    set jobs {}
    dict for {bench wanted} $benches {
        lappend jobs [dict create name $bench folder [file join $home runs figures $design $corner $bench] \
            kit $kit deck [bench_deck $kitname $bench $sizes_path $corner] figures $wanted]
    }
    return [runner::run $jobs $parallel]
}
