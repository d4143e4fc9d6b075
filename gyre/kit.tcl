# Kit descriptions under kits/

namespace eval ::gyre::kit {}

proc ::gyre::kit::known {} {
    set names {}
    foreach path [glob -nocomplain -directory [file join $::gyre::home kits] *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

proc ::gyre::kit::load {name} {
    if {$name ni [known]} {
        error "unknown kit '$name': the known kits are [join [known] {, }]"
    }
    set kit [source [file join $::gyre::home kits $name.tcl]]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so kit '$name' can't be found"
    }
    dict set kit root [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory [dict get $kit root]]} {
        error "kit '$name' is not installed: no folder [dict get $kit root]"
    }
    return $kit
}

proc ::gyre::kit::device {kit model} {
    if {![dict exists $kit devices $model]} {
        error "kit '[dict get $kit name]' has no device '$model': it has [join [dict keys [dict get $kit devices]] {, }]"
    }
    return [dict get $kit devices $model]
}

# Model lines of one corner, composed as signoff composes it: the FET corner with its passive corner
proc ::gyre::kit::models {kit corner {mismatch 0}} {
    if {![dict exists $kit corners $corner]} {
        error "kit '[dict get $kit name]' has no corner '$corner': it has [join [dict keys [dict get $kit corners]] {, }]"
    }
    set spec [dict get $kit corners $corner]
    set folder [file join [dict get $kit root] [dict get $kit models]]
    switch -- [dict get $kit style] {
        combined {
            set lines [list \
                ".param MC_MM_SWITCH=$mismatch" \
                ".param MC_PR_SWITCH=0" \
                ".param corner_factor=1" \
                ".param process_mc_factor=1" \
                ".param mismatch_factor=1"]
            lappend lines ".include $folder/continuous/parameters_fet_[dict get $spec process].spice"
            lappend lines ".include $folder/continuous/parameters_res_[dict get $spec res].spice"
            lappend lines ".include $folder/continuous/parameters_cap_[dict get $spec cap].spice"
            foreach file [dict get $kit model_files] {
                lappend lines ".include $folder/$file"
            }
        }
        sections {
            # One library section a file, its _mismatch twin for samples
            set lines {}
            foreach {file pattern} [dict get $kit sections] {
                set section [string map [list %process [dict get $spec process] %res [dict get $spec res] \
                    %cap [dict get $spec cap]] $pattern]
                if {$mismatch} {
                    append section _mismatch
                }
                lappend lines ".lib $folder/$file $section"
            }
        }
        default {
            error "kit '[dict get $kit name]' has no known model style '[dict get $kit style]'"
        }
    }
    return $lines
}

# A transistor instance line in the kit's units, one instance of nf fingers
proc ::gyre::kit::transistor {kit model name nets w l nf} {
    set device [device $kit $model]
    set unit [dict get $kit unit]
    return "$name [join $nets] [dict get $device name] w=[::gyre::show $w]$unit l=[::gyre::show $l]$unit [dict get $device fingers]=$nf"
}

# The ngspice name of an instance's own device, for @...[gm] and the like
proc ::gyre::kit::probe {kit model instance} {
    return [format [dict get [device $kit $model] probe] $instance]
}

# Device keys of one kind, or of one type as well (nmos, pmos)
proc ::gyre::kit::devices {kit kind {type {}}} {
    set keys {}
    dict for {key device} [dict get $kit devices] {
        if {[dict get $device kind] eq $kind && ($type eq {} || [dict get $device type] eq $type)} {
            lappend keys $key
        }
    }
    return $keys
}

proc ::gyre::kit::temperature {kit corner} {
    return [dict get $kit corners $corner temp]
}

# A width on a kit's fingers: the given finger count where each finger is legal, more or fewer where
# not, each finger on the grid
proc ::gyre::kit::legalise {kit model w nf} {
    set device [device $kit $model]
    set grid [dict get $kit grid]
    set low [dict get $device finger_min]
    set high [dict get $device finger_max]
    set fingers [expr {max(1, $nf)}]
    while {$w / $fingers > $high + 1e-9} {
        incr fingers
    }
    while {$fingers > 1 && $w / $fingers < $low - 1e-9} {
        incr fingers -1
    }
    set finger [expr {round($w / $fingers / $grid) * $grid}]
    if {$finger < $low - 1e-9} {
        error "W = [format %.3f $w] um can't be drawn on [dict get $device name]: its finger would be under the kit's $low um"
    }
    set drawn [expr {$finger * $fingers}]
    return [dict create w $drawn nf $fingers rounding [expr {$drawn / $w - 1}]]
}

# The kit's files that an extracted netlist also needs, where the kit names them (the fixed-width
# resistors that Magic extracts on SKY130), composed as signoff composes them
proc ::gyre::kit::extracted {kit corner} {
    if {![dict exists $kit extracted_files]} {
        return {}
    }
    set spec [dict get $kit corners $corner]
    set names [dict get $kit extracted_names]
    set map [list %process [dict get $spec process] %res [dict get $names [dict get $spec res]] \
        %cap [dict get $names [dict get $spec cap]]]
    set folder [file join [dict get $kit root] [dict get $kit models]]
    return [lmap file [dict get $kit extracted_files] {string cat ".include " [file join $folder [string map $map $file]]}]
}
