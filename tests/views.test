# The block's symbol and LEF: one pin order with the netlist (scripts/view-pins.tcl), and the LEF writer

set view_cases tests/cases/views

proc view_pins {symbol netlist lef} {
    set code [catch {exec tclsh scripts/view-pins.tcl $symbol $netlist $lef 2>@1} output]
    return [list $code $output]
}

proc pins_pass {symbol netlist lef} {
    lassign [view_pins $symbol $netlist $lef] code output
    if {$code || ![string match "miller_opamp: pass, vdd vss inp inn out ibias *" $output]} {
        error "the pin check failed $symbol, $netlist and $lef:\n$output"
    }
    return $output
}

proc pins_fail {symbol netlist lef pattern} {
    lassign [view_pins $symbol $netlist $lef] code output
    if {!$code} {
        error "the pin check passed $symbol, $netlist and $lef:\n$output"
    }
    if {![regexp -- $pattern $output]} {
        error "the pin check failed, but not with '$pattern':\n$output"
    }
    return $output
}

proc made_netlist {design} {
    set netlist build/netlist/$design/miller_opamp.spice
    if {[catch {exec make -s $netlist 2>@1} output]} {
        error "make $netlist failed:\n$output"
    }
    return $netlist
}

# A committed view with a patch applied, in a copy of its own under runs/
proc patched_view {name view patch} {
    set folder runs/tests/views/$name
    file delete -force $folder
    file mkdir $folder/[file dirname $view]
    file copy $view $folder/$view
    if {[catch {exec patch -p1 -d $folder -i [file normalize $patch] 2>@1} output]} {
        error "$patch does not apply:\n$output"
    }
    return $folder/$view
}

proc symbol_case {name} {
    return [patched_view $name views/miller_opamp.sym $::view_cases/$name.patch]
}

set block_lef views/miller_opamp.lef
set hand_lef designs/miller_opamp/sky130/miller_opamp.lef

# Committed views

case view_pins_block {
    pins_pass views/miller_opamp.sym [made_netlist sky130.searched] $::block_lef
}

case view_pins_hand {
    pins_pass views/miller_opamp.sym [made_netlist sky130] $::hand_lef
}

# Symbols with a planted fault

case view_pins_symbol_pin_dropped {
    pins_fail [symbol_case symbol_pin_dropped] [made_netlist sky130.searched] $::block_lef \
        {pin 4: the symbol has out, the .subckt line has inn}
}

case view_pins_symbol_pins_exchanged {
    pins_fail [symbol_case symbol_pins_exchanged] [made_netlist sky130.searched] $::block_lef \
        {pin 3: the symbol has inn, the .subckt line has inp}
}

case view_pins_symbol_no_pins {
    pins_fail [symbol_case symbol_no_pins] [made_netlist sky130.searched] $::block_lef {miller_opamp.sym: no pins}
}

case view_pins_symbol_unclosed {
    pins_fail [symbol_case symbol_unclosed] [made_netlist sky130.searched] $::block_lef {an attribute block is not closed}
}

# sim_pinnumber decides only when every pin has one, as in xschem

case view_pins_symbol_numbers_exchanged {
    pins_fail [symbol_case symbol_numbers_exchanged] [made_netlist sky130.searched] $::block_lef \
        {pin 3: the symbol has inn, the .subckt line has inp}
}

case view_pins_symbol_numbers_sorted {
    pins_pass [symbol_case symbol_numbers_sorted] [made_netlist sky130.searched] $::block_lef
}

case view_pins_symbol_numbers_partial {
    pins_pass [symbol_case symbol_numbers_partial] [made_netlist sky130.searched] $::block_lef
}

# LEF and netlist faults

case view_pins_lef_pins_exchanged {
    set lef [patched_view lef_pins_exchanged views/miller_opamp.lef $::view_cases/lef_pins_exchanged.patch]
    pins_fail views/miller_opamp.sym [made_netlist sky130.searched] $lef {pin 3: the symbol has inp, the LEF has inn}
}

case view_pins_lef_direction_changed {
    set lef [patched_view lef_direction_changed views/miller_opamp.lef $::view_cases/lef_direction_changed.patch]
    pins_fail views/miller_opamp.sym [made_netlist sky130.searched] $lef \
        {pin out: the symbol has dir=out, the LEF has DIRECTION INPUT}
}

case view_pins_lef_no_pins {
    pins_fail views/miller_opamp.sym [made_netlist sky130.searched] $::view_cases/no_pins.lef {MACRO miller_opamp has no PIN}
}

case view_pins_no_subckt {
    pins_fail views/miller_opamp.sym $::view_cases/no_subckt.spice $::block_lef {no .subckt miller_opamp line}
}

case view_pins_missing_files {
    set netlist [made_netlist sky130.searched]
    pins_fail runs/tests/views/none/miller_opamp.sym $netlist $::block_lef {no symbol runs/tests/views/none/miller_opamp.sym}
    pins_fail views/miller_opamp.sym runs/tests/views/none.spice $::block_lef {no netlist runs/tests/views/none.spice}
    pins_fail views/miller_opamp.sym $netlist runs/tests/views/none.lef {no LEF runs/tests/views/none.lef}
}

# The LEF writer, run as the Makefile runs it

proc write_lef {layout lef} {
    set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set ::env(GYRE_LAYOUT) $layout
    set ::env(GYRE_LEF) $lef
    set code [catch {exec magic -dnull -noconsole -rcfile $rc layout/lef.tcl 2>@1} output]
    unset ::env(GYRE_LAYOUT) ::env(GYRE_LEF)
    return [list $code $output]
}

# Two runs on one layout give the same bytes, or [[rebuilt]] could not hold the committed file
case view_lef_same_twice {
    if {[catch {exec make -s build/layout/sky130.searched/miller_opamp.gds 2>@1} output]} {
        error "make of the block's layout failed:\n$output"
    }
    set texts {}
    foreach run {first second} {
        set lef runs/tests/views/lef_$run/miller_opamp.lef
        file delete -force [file dirname $lef]
        lassign [write_lef build/layout/sky130.searched $lef] code output
        if {$code || ![file isfile $lef]} {
            error "the LEF writer failed:\n$output"
        }
        lappend texts [::gyre::slurp $lef]
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} {
        error "two runs on the block's layout wrote different LEFs"
    }
    if {![string match "# LEF abstract of miller_opamp in design sky130.searched, *" [lindex $texts 0]]} {
        error "the LEF does not name its design and generator in its first line"
    }
}

# A folder with no layout leaves no LEF, not even one written before
case view_lef_no_layout {
    set folder runs/tests/views/no_layout
    file delete -force $folder
    file mkdir $folder/layout
    set lef $folder/miller_opamp.lef
    set handle [open $lef w]
    puts $handle stale
    close $handle
    lassign [write_lef $folder/layout $lef] code output
    if {!$code} {
        error "the LEF writer passed a folder with no layout:\n$output"
    }
    if {![string match "*no layout*miller_opamp.mag*" $output]} {
        error "the LEF writer failed, but not for the missing layout:\n$output"
    }
    if {[file exists $lef]} {
        error "a failed run left $lef behind"
    }
}
