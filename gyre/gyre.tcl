# gyre: sizes, kits and simulation runs for the Miller amplifier
package require Tcl 8.6
package provide gyre 0.1

# Files are read as UTF-8 whatever the locale: CACE's summaries hold micro and degree signs and zero-width spaces, and CI
# runs with no locale at all
encoding system utf-8
fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8

namespace eval ::gyre {
    variable home [file dirname [file dirname [file normalize [info script]]]]
}

proc ::gyre::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach part {number kit sizes design groups limits runner schematic figures table proof migrate main regions datasheet search} {
    source [file join [file dirname [info script]] $part.tcl]
}
