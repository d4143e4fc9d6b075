# Matched groups of the topology: the rules on the sizes that let a group be drawn, and the legaliser
# that keeps them

namespace eval ::gyre::groups {}

# The devices of a group that a sizes dict holds, in the topology's order
proc ::gyre::groups::members {sizes group} {
    return [lmap device [dict get $group devices] {expr {[dict exists $sizes devices $device] ? $device : [continue]}}]
}

proc ::gyre::groups::label {group} {
    return "the [dict get $group label] [join [dict get $group devices] {, }]"
}

# Every broken rule of a sizes dict, as a list of {instance text}. A matched pair in common centroid
# takes one model, w, nf, l and count on both devices, and an even finger count on each, because a
# point-symmetric placement pairs every finger with one of the same device. A family is one row of equal
# units: one model, finger width and L, its ratios set by nf and count.
proc ::gyre::groups::problems {sizes topology} {
    set problems {}
    dict for {name group} [dict get $topology groups] {
        set devices [members $sizes $group]
        if {![llength $devices]} {
            continue
        }
        set label [label $group]
        set leader [lindex $devices 0]
        set first [dict get $sizes devices $leader]
        switch -- [dict get $group arrangement] {
            centroid {
                foreach device $devices {
                    set entry [dict get $sizes devices $device]
                    foreach key {model w nf l count} {
                        set mine [dict get $entry $key]
                        set theirs [dict get $first $key]
                        if {$key in {model nf count} ? $mine ne $theirs : abs($mine - $theirs) > 1e-9} {
                            lappend problems [list $device "$device has $key [::gyre::show $mine] where $leader has [::gyre::show $theirs]: $label is matched, so both take the same model, w, nf, l and count"]
                            break
                        }
                    }
                    set fingers [expr {[dict get $entry nf] * [dict get $entry count]}]
                    if {$fingers % 2} {
                        lappend problems [list $device "$device has $fingers finger[expr {$fingers == 1 ? "" : "s"}] (nf [dict get $entry nf] times count [dict get $entry count]), an odd number: $label is placed in common centroid, which needs an even number of fingers on each device"]
                    }
                }
            }
            family {
                set unit [expr {[dict get $first w] / [dict get $first nf]}]
                foreach device [lrange $devices 1 end] {
                    set entry [dict get $sizes devices $device]
                    set finger [expr {[dict get $entry w] / [dict get $entry nf]}]
                    if {[dict get $entry model] ne [dict get $first model] || abs($finger - $unit) > 1e-9
                            || abs([dict get $entry l] - [dict get $first l]) > 1e-9} {
                        lappend problems [list $device "$device has fingers of [::gyre::show $finger] um at L [::gyre::show [dict get $entry l]] um ([dict get $entry model]) where $leader has [::gyre::show $unit] um at L [::gyre::show [dict get $first l]] um ([dict get $first model]): $label is one row of equal units, so every device of it takes the same finger width and L"]
                    }
                }
            }
            default {
                error "group $name of the topology has no known arrangement '[dict get $group arrangement]'"
            }
        }
    }
    return $problems
}

# A sizes dict made legal. A matched group takes its first device's sizes, with one finger more where
# its finger count is odd (one fewer where the fingers would fall under the kit's minimum). A family
# takes its first device's finger width and L, each device keeping its nf and count.
proc ::gyre::groups::legalise {kit sizes topology} {
    set grid [dict get $kit grid]
    dict for {name group} [dict get $topology groups] {
        set devices [members $sizes $group]
        if {![llength $devices]} {
            continue
        }
        set leader [lindex $devices 0]
        set first [dict get $sizes devices $leader]
        set device [::gyre::kit::device $kit [dict get $first model]]
        set low [dict get $device finger_min]
        set high [dict get $device finger_max]
        set w [dict get $first w]
        set nf [dict get $first nf]
        switch -- [dict get $group arrangement] {
            centroid {
                if {$nf * [dict get $first count] % 2} {
                    if {$w / ($nf + 1) >= $low - 1e-9 || $nf == 1} {
                        incr nf
                    } else {
                        incr nf -1
                    }
                }
                set finger [expr {min($high, max($low, round($w / $nf / $grid) * $grid))}]
                while {$finger * $nf < $w * (1 - 1e-9) && $finger >= $high - 1e-9} {
                    incr nf 2
                    set finger [expr {min($high, max($low, round($w / $nf / $grid) * $grid))}]
                }
                dict set first w [expr {$finger * $nf}]
                dict set first nf $nf
                foreach member $devices {
                    dict set sizes devices $member $first
                }
            }
            family {
                set finger [expr {min($high, max($low, round($w / $nf / $grid) * $grid))}]
                foreach member $devices {
                    set entry [dict get $sizes devices $member]
                    dict set entry model [dict get $first model]
                    dict set entry l [dict get $first l]
                    dict set entry w [expr {$finger * [dict get $entry nf]}]
                    dict set sizes devices $member $entry
                }
            }
            default {
                error "group $name of the topology has no known arrangement '[dict get $group arrangement]'"
            }
        }
    }
    return $sizes
}
