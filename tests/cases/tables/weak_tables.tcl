#!/usr/bin/env tclsh
# Types out weak_source.csv and weak_target.csv: unit tables whose current is exactly I0 exp(v/(n VT))
# at 27 C, with I0 = 100 nA, n = 1.4 (source) and I0 = 90 nA, n = 2.2 (target)
set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
foreach {name i0 slope vth} {weak_source 100e-9 1.4 0.6 weak_target 90e-9 2.2 0.7} {
    set lines [list "# written by tclsh tests/cases/tables/weak_tables.tcl" "# vth = $vth" vgs,id,gm,gds,gm_id,vgs_vth]
    for {set k -6} {$k <= 2} {incr k} {
        set v [expr {$k * 0.05}]
        set id [expr {$i0 * exp($v / ($slope * $vt))}]
        set ratio [expr {1.0 / ($slope * $vt)}]
        lappend lines [format "%.3f,%.9e,%.9e,1.000000e-12,%.9e,%.6f" [expr {$vth + $v}] $id [expr {$id * $ratio}] $ratio $v]
    }
    set channel [open [file join [file dirname [info script]] $name.csv] w]
    puts $channel [join $lines \n]
    close $channel
}
