#!/usr/bin/env tclsh
# The block's op and ac benches on its extracted netlist at the crossings that the seven corners leave
# out, each at an input common mode of 1.65 V and of half the supply, with the tail's VDS minus VDSAT.
# Usage: tclsh scripts/crossings.tcl [-design NAME] [-j N]; make crossings runs it after signoff, whose
# extracted netlist it reads.

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $home
package require gyre
cd $home

set design sky130.searched
set parallel {}
foreach {option value} $argv {
    switch -- $option {
        -design { set design $value }
        -j { set parallel $value }
        default {
            puts stderr "crossings: unknown option '$option'"
            exit 2
        }
    }
}

# name process temp res cap vdd
set crossings {
    tt_27_3v3   tt  27  nom  nom  3.3
    ss_m40_3v0  ss -40 high high 3.0
    ss_m40_3v6  ss -40 high high 3.6
    ff_125_3v0  ff 125 low  low  3.0
    ff_125_3v6  ff 125 low  low  3.6
    ss_125_lowrc ss 125 low low  3.3
    ff_m40_highrc ff -40 high high 3.3
    ff_125_highrc ff 125 high high 3.3
    sf_m40_3v0  sf -40 nom  nom  3.0
    sf_125_3v0  sf 125 nom  nom  3.0
    fs_m40_3v0  fs -40 nom  nom  3.0
    fs_125_3v0  fs 125 nom  nom  3.0
}

if {[catch {

    set netlist [file join build signoff miller_sky130-$design netlists miller_opamp.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist: run signoff run signoff/miller_sky130.toml -D design=$design first"
    }
    set kit [::gyre::kit::load sky130]
    set text [::gyre::slurp $netlist]

    # The tail: every pfet whose gate is on ibias and whose drain or source is on the tail net
    set tail {}
    foreach line [split $text \n] {
        if {[regexp {^(X\d+) (\S+) (ibias\S*) (\S+) \S+ sky130_fd_pr__pfet_g5v0d10v5 } $line -> name drain gate source]
                && ([string match tail* $drain] || [string match tail* $source])} {
            lappend tail $name
        }
    }
    if {![llength $tail]} {
        error "$netlist: no pfet with its gate on ibias and a terminal on the tail"
    }
    set probes {}
    foreach name $tail {
        set device "@m.xdut.[string tolower $name].msky130_fd_pr__pfet_g5v0d10v5"
        lappend probes "abs($device\[vds\]) - abs($device\[vdsat\])"
    }
    # ngspice's min() takes two vectors, so the least is folded pairwise
    set least [lindex $probes 0]
    foreach probe [lrange $probes 1 end] {
        set least "min($least, $probe)"
    }
    set spare "let tail_spare_v = $least\nlet tail_vds_v = v(vdd) - v(xdut.tail)\nprint tail_vds_v"

    set jobs {}
    foreach {name process temp res cap vdd} $crossings {
        dict set kit corners $name [dict create process $process temp $temp res $res cap $cap]
        dict set kit vdd $vdd
        foreach cm [lsort -unique -real [list 1.65 [format %.2f [expr {$vdd / 2.0}]]]] {
            foreach bench {op ac} {
                set deck [::gyre::slurp [::gyre::design::deck [file join designs miller_opamp $design.sizes] $bench]]
                set deck [string map [list "Vin inp GND 1.65" "Vin inp GND $cm" "Vin inp GND dc 1.65" "Vin inp GND dc $cm" \
                    ".nodeset v(out)=1.65" ".nodeset v(out)=$cm"] $deck]
                set figures [expr {$bench eq "op" ? {iq_ua tail_vds_v tail_spare_v} : {gain_db ugb_khz pm_deg}}]
                if {$bench eq "op"} {
                    set deck [string map [list "print iq_ua" "print iq_ua\n$spare\nprint tail_spare_v"] $deck]
                }
                # The fixed-width resistors that Magic extracts need the kit's own cells, as signoff includes them
                set deck [join [linsert [split $deck \n] 1 {*}[::gyre::kit::extracted $kit $name]] \n]
                lappend jobs [dict create name $name/$cm/$bench folder [file join runs crossings $design $name $cm $bench] \
                    kit $kit figures $figures deck [::gyre::runner::compose $kit $name $deck {} [list $netlist]]]
            }
        }
    }
    set results [::gyre::runner::run $jobs [::gyre::jobs $parallel]]

    set failed {}
    set lines [list [format "%-14s %5s %6s  %9s %9s %9s %9s %8s %12s" crossing vdd cm "gain dB" "PM deg" "UGB kHz" "Iq uA" \
        "tail VDS" "VDS - VDSAT"]]
    foreach {name process temp res cap vdd} $crossings {
        foreach cm [lsort -unique -real [list 1.65 [format %.2f [expr {$vdd / 2.0}]]]] {
            set row {}
            foreach bench {op ac} {
                set result [dict get $results $name/$cm/$bench]
                if {![dict get $result ok]} {
                    error "$name at $cm V, $bench: [dict get $result reason]"
                }
                set row [dict merge $row [dict get $result figures]]
            }
            dict with row {}
            set misses {}
            if {$gain_db < 60} { lappend misses gain }
            if {$pm_deg < 55} { lappend misses "phase margin" }
            if {$ugb_khz < 500} { lappend misses UGB }
            if {$iq_ua > 8} { lappend misses Iq }
            if {$tail_spare_v < 0} { lappend misses "tail out of saturation" }
            lappend lines [format "%-14s %5.2f %6.2f  %9.2f %9.2f %9.1f %9.3f %8.3f %+12.3f  %s" $name $vdd $cm $gain_db $pm_deg \
                $ugb_khz $iq_ua $tail_vds_v $tail_spare_v [expr {[llength $misses] ? "miss: [join $misses {, }]" : "met"}]]
            if {[llength $misses]} {
                lappend failed "$name at $cm V ([join $misses {, }])"
            }
        }
    }
    set report [file join build crossings $design.txt]
    file mkdir [file dirname $report]
    ::gyre::runner::write $report [join $lines \n]\n
    puts [join $lines \n]
    puts "report $report"
    if {[llength $failed]} {
        puts "crossings missed: [join $failed {; }]"
        exit 1
    }

} message]} {
    puts stderr "crossings: $message"
    exit 1
}
