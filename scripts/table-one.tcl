#!/usr/bin/env tclsh
# The four designs side by side in the shape of Table I of the reference paper, by our own runner on the
# schematic at all seven corners, with 40 mismatch samples of the offset bench at each, and each binding
# row of the SKY130 limits held against the migrated and the searched designs. Usage: tclsh scripts/table-one.tcl

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $home
package require gyre
cd $home

set designs [list \
    "IHP source"      ihp-sg13g2 designs/miller_opamp/ihp.sizes \
    "SKY130 migrated" sky130     designs/miller_opamp/sky130.migrated.sizes \
    "SKY130 by hand"  sky130     designs/miller_opamp/sky130.sizes \
    "SKY130 searched" sky130     designs/miller_opamp/sky130.searched.sizes]
set corners {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125}
set samples 40

set figures {}
foreach {label kitname sizes} $designs {
    set kit [::gyre::kit::load $kitname]
    foreach corner $corners {
        dict for {bench result} [::gyre::figures $kitname $corner $sizes] {
            if {![dict get $result ok]} {
                error "$label $corner $bench: [dict get $result reason]"
            }
            dict for {name value} [dict get $result figures] {
                dict set figures $label $corner $bench.$name $value
            }
        }
        set jobs {}
        set design [file rootname [file tail $sizes]]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [dict create name $seed folder [file join runs table-one $design $corner offset$seed] kit $kit \
                figures vos_mv deck [::gyre::bench_deck $kitname offset $sizes $corner $seed]]
        }
        set values {}
        dict for {seed result} [::gyre::runner::run $jobs] {
            if {![dict get $result ok]} {
                error "$label $corner sample $seed: [dict get $result reason]"
            }
            lappend values [dict get $result figures vos_mv]
        }
        set spread [::gyre::spread $values]
        set mean [dict get $spread mean]
        set sigma [dict get $spread sigma]
        dict set figures $label $corner offset.low [expr {$mean - 3 * $sigma}]
        dict set figures $label $corner offset.high [expr {$mean + 3 * $sigma}]
        dict set figures $label $corner offset.worst [dict get $spread worst]
    }
}

# Worst of a figure over the corners: the least for a floor, the greatest for a ceiling
proc worst {figures label name sense} {
    set best {}
    dict for {corner values} [dict get $figures $label] {
        set value [dict get $values $name]
        if {$best eq {} || ($sense eq "least" && $value < [lindex $best 0]) || ($sense eq "greatest" && $value > [lindex $best 0])} {
            set best [list $value $corner]
        }
    }
    return $best
}

set columns {
    ac.gain_db        least    "gain (dB)"
    ac.pm_deg         least    "PM (deg)"
    op.iq_ua          greatest "Iq (uA)"
    ac.ugb_khz        least    "UGB (kHz)"
    slew.sr_rise_v_us least    "SR rise (V/us)"
    slew.sr_fall_v_us least    "SR fall (V/us)"
    offset.worst      greatest "offset (mV)"
}
puts [format "%-16s %-6s" design ""][join [lmap {name sense title} $columns {format %16s $title}] ""]
foreach {label kitname sizes} $designs {
    set typical [format "%-16s %-6s" $label tt_27]
    set extreme [format "%-16s %-6s" "" worst]
    foreach {name sense title} $columns {
        append typical [format %16.4g [dict get $figures $label tt_27 $name]]
        lassign [worst $figures $label $name $sense] value corner
        append extreme [format %16s "[format %.4g $value] $corner"]
    }
    puts $typical
    puts $extreme
}

foreach label {"SKY130 migrated" "SKY130 searched"} {
    puts "\n$label against the binding rows of signoff/miller_sky130.limits.toml, on the schematic:"
    foreach row [lmap row [::gyre::limits signoff/miller_sky130.limits.toml] {expr {[dict exists $row stretch] ? [continue] : $row}}] {
        set figure [dict get $row figure]
        if {$figure eq "offset.vos_mv"} {
            set low [lindex [worst $figures $label offset.low least] 0]
            set high [lindex [worst $figures $label offset.high greatest] 0]
            set met [expr {$low >= [dict get $row min] && $high <= [dict get $row max]}]
            puts [format "  %-22s %s (mean -/+ 3 sigma from %.3f to %.3f mV)" [dict get $row name] [expr {$met ? "met" : "missed"}] $low $high]
            continue
        }
        set met 1
        set values {}
        foreach corner $corners {
            set value [dict get $figures $label $corner $figure]
            lappend values $value
            if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
                set met 0
            }
        }
        puts [format "  %-22s %s (%.4g to %.4g)" [dict get $row name] [expr {$met ? "met" : "missed"}] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
}
