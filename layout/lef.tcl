# The LEF abstract of a drawn layout, by Magic's lef write on the .mag files that the generator saved

namespace eval lef {
    variable top miller_opamp
}

proc lef::write {} {
    variable top

    # Magic would otherwise write crash backups beside the layout
    crashbackups stop

    foreach name {GYRE_LAYOUT GYRE_LEF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set layout [file normalize $::env(GYRE_LAYOUT)]
    set output [file normalize $::env(GYRE_LEF)]
    if {[file extension $output] ne ".lef"} {
        error "$::env(GYRE_LEF): the output must end in .lef"
    }

    # A run that fails leaves no LEF behind, rather than the last good one
    file delete $output

    # Magic makes an empty cell of a name it can't find, so a missing .mag is caught here
    set mag [file join $layout $top.mag]
    if {![file isfile $mag]} {
        error "no layout $mag (make its GDS first)"
    }

    # The subcells are found beside the top cell. Magic's file is read back and written with a first line
    # under a second name, which is renamed only once it is whole.
    file mkdir [file dirname $output]
    set stem [file rootname $output]
    set written $stem.magic.lef
    set partial $stem.partial
    file delete $written $partial
    cd $layout
    load $top
    lef write $written
    if {![file isfile $written]} {
        error "lef write left no $written"
    }

    set handle [open $written]
    set text [read $handle]
    close $handle
    file delete $written
    if {![regexp -line {^\s*PIN\s} $text]} {
        error "lef write gave no PIN for $top"
    }

    # Nothing in the file names a folder or a date, so the same layout always gives the same file
    set handle [open $partial w]
    puts $handle "# LEF abstract of $top in design [file tail $layout], written from its layout by layout/lef.tcl with Magic's lef write"
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $output
}

if {[catch {lef::write} message]} {
    puts stderr "layout/lef.tcl: $message"
    exit 1
}
exit 0
