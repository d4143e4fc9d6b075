# Sizes files: the one source of a design's sizes

namespace eval ::gyre::sizes {
    variable header {instance model w l nf count}

    # L is carried unchanged across kits and is never under 0.5 um, whatever a kit's models allow
    variable shortest 0.5

    # A reference current outside this range is taken for a slip of the unit (0.5 read as 0.5 A)
    variable ibias_range {10e-9 100e-6}
}

# Read a sizes file into a dict: kit, ibias (A), source (the sizes file a migrated design was carried
# from, or empty), order (instance names) and devices. Every problem stops the read with FILE:LINE and
# nothing is returned. With rules 0 the matched groups of the topology are not checked, which only the
# group legaliser's callers need.
proc ::gyre::sizes::read {path {rules 1}} {
    variable header
    variable ibias_range
    if {![file isfile $path]} {
        error "$path: no such sizes file"
    }
    set text [::gyre::slurp $path]

    set kit {}
    set sizes [dict create file $path ibias {} source {} order {} devices {}]
    set seen_header 0
    set number 0
    set lines {}
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$where: can't read the line '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            kit {
                if {[llength $words] != 2 || $kit ne {}} {
                    error "$where: give the kit once, as 'kit NAME'"
                }
                if {[catch {::gyre::kit::load [lindex $words 1]} message]} {
                    error "$where: $message"
                }
                set kit $message
                dict set sizes kit [lindex $words 1]
            }
            ibias {
                if {[llength $words] != 2 || [catch {::gyre::number [lindex $words 1]} value] || $value <= 0} {
                    error "$where: give the reference current as 'ibias CURRENT', a positive number such as 0.5u"
                }
                lassign $ibias_range low high
                if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
                    error "$where: a reference current of [format %.6g $value] A lies outside 10 nA to 100 uA; give it with its unit, as 0.5u"
                }
                dict set sizes ibias $value
            }
            source {
                if {[llength $words] != 2 || [dict get $sizes source] ne {}} {
                    error "$where: give the source sizes file once, as 'source PATH'"
                }
                dict set sizes source [resolve [lindex $words 1]]
            }
            instance {
                if {$words ne $header} {
                    error "$where: the header line must read '$header'"
                }
                set seen_header 1
            }
            default {
                if {!$seen_header || $kit eq {}} {
                    error "$where: the kit line and the header line must come before the first device"
                }
                if {[llength $words] != [llength $header]} {
                    error "$where: a device line has [llength $header] fields ($header), this one has [llength $words]"
                }
                lassign $words instance model w l nf count
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $instance]} {
                    error "$where: '$instance' is not an instance name"
                }
                if {[dict exists $sizes devices $instance]} {
                    error "$where: $instance is given twice"
                }
                if {[catch {::gyre::kit::device $kit $model} device]} {
                    error "$where: $device"
                }
                set entry [dict create model $model]
                foreach field {w l} {
                    if {[catch {::gyre::number [set $field]} value] || $value <= 0} {
                        error "$where: $field of $instance must be a positive number, not '[set $field]'"
                    }
                    dict set entry $field $value
                }
                foreach field {nf count} {
                    if {![string is integer -strict [set $field]] || [set $field] < 1} {
                        error "$where: $field of $instance must be a whole number of 1 or more, not '[set $field]'"
                    }
                    dict set entry $field [set $field]
                }
                check $kit $device $instance $entry $where
                dict set lines $instance $number
                dict set sizes devices $instance $entry
                dict lappend sizes order $instance
            }
        }
    }
    if {$kit eq {}} {
        error "$path: no kit line"
    }
    if {[dict get $sizes ibias] eq {}} {
        error "$path: no ibias line"
    }
    if {[dict get $sizes order] eq {}} {
        error "$path: no devices"
    }

    # Matched groups, reported at the first line that breaks one
    if {!$rules} {
        return $sizes
    }
    set problems [lsort -integer -index 0 [lmap problem [::gyre::groups::problems $sizes [::gyre::design::topology]] {
        list [dict get $lines [lindex $problem 0]] [lindex $problem 1]
    }]]
    if {[llength $problems]} {
        lassign [lindex $problems 0] number text
        error "$path:$number: $text"
    }
    return $sizes
}

# A recorded path is relative to the project's root, or absolute outside it (as ::gyre::relative writes it)
proc ::gyre::sizes::resolve {path} {
    return [file normalize [file join $::gyre::home $path]]
}

# One device line against the kit's ranges
proc ::gyre::sizes::check {kit device instance entry where} {
    set grid [dict get $kit grid]
    dict with entry {}
    switch -- [dict get $device kind] {
        mos {
            set finger [expr {$w / $nf}]
            set low [dict get $device finger_min]
            set high [dict get $device finger_max]
            if {$finger < $low - 1e-9 || $finger > $high + 1e-9} {
                error "$where: $instance has fingers of [::gyre::show $finger] um, outside the kit's $low to $high um"
            }
            if {$l < [dict get $device l_min] - 1e-9 || $l > [dict get $device l_max] + 1e-9} {
                error "$where: L of $instance is [::gyre::show $l] um, outside the kit's [dict get $device l_min] to [dict get $device l_max] um"
            }
            variable shortest
            if {$l < $shortest - 1e-9} {
                error "$where: L of $instance is [::gyre::show $l] um, under the $shortest um that every L of the design keeps"
            }
            foreach {name value} [list "finger width" $finger L $l] {
                if {abs($value / $grid - round($value / $grid)) > 1e-6} {
                    error "$where: $name of $instance ([::gyre::show $value] um) is off the $grid um grid"
                }
            }
        }
        cap {
            foreach field {w l} {
                set value [set $field]
                if {$value < [dict get $device ${field}_min] - 1e-9 || $value > [dict get $device ${field}_max] + 1e-9} {
                    error "$where: $field of $instance is [::gyre::show $value] um, outside the kit's [dict get $device ${field}_min] to [dict get $device ${field}_max] um"
                }
            }
            if {$nf != 1} {
                error "$where: $instance is a capacitor, so nf must be 1"
            }
        }
        res {
            if {[dict exists $device widths]} {
                if {[lsearch -real [dict get $device widths] $w] < 0} {
                    error "$where: w of $instance is [::gyre::show $w] um, and this resistor comes in [join [dict get $device widths] {, }] um only"
                }
            } elseif {$w < [dict get $device w_min] - 1e-9 || $w > [dict get $device w_max] + 1e-9} {
                error "$where: w of $instance is [::gyre::show $w] um, outside the kit's [dict get $device w_min] to [dict get $device w_max] um"
            }
            if {$l < [dict get $device l_min] - 1e-9 || $l > [dict get $device l_max] + 1e-9} {
                error "$where: l of $instance is [::gyre::show $l] um, outside the kit's [dict get $device l_min] to [dict get $device l_max] um"
            }
            if {$nf != 1} {
                error "$where: $instance is a resistor, so nf must be 1"
            }
        }
    }
}

# The text of a sizes file for a sizes dict, as sizes::read returns it. The reference current is written
# to 1 pA, the resolution at which a bench deck is fed it.
proc ::gyre::sizes::text {sizes {comment {}}} {
    variable header
    set lines {}
    if {$comment ne {}} {
        lappend lines "# $comment"
    }
    lappend lines "kit [dict get $sizes kit]"
    if {[dict exists $sizes source] && [dict get $sizes source] ne {}} {
        lappend lines "source [::gyre::relative [file normalize [dict get $sizes source]]]"
    }
    lappend lines "ibias [::gyre::show [expr {[dict get $sizes ibias] * 1e6}]]u"
    set width [tcl::mathfunc::max 6 {*}[lmap instance [dict get $sizes order] {
        string length [dict get $sizes devices $instance model]
    }]]
    lappend lines [format "%-9s %-*s %-10s %-7s %-3s %s" {*}[linsert $header 1 $width]]
    foreach instance [dict get $sizes order] {
        set entry [dict get $sizes devices $instance]
        lappend lines [format "%-9s %-*s %-10s %-7s %-3d %d" $instance $width [dict get $entry model] \
            [::gyre::show [dict get $entry w]] [::gyre::show [dict get $entry l]] [dict get $entry nf] [dict get $entry count]]
    }
    return [join $lines \n]\n
}
