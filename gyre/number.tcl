# SPICE numbers with scale suffixes

namespace eval ::gyre {
    variable suffixes {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
}

# The value of a SPICE number such as 0.5u or 2meg, or an error
proc ::gyre::number {text} {
    variable suffixes
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $suffixes {
        if {[string match $name* $suffix] && ($name ne "m" || ![string match meg* $suffix])} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "not a number: '$text'"
}

# A length or value as written, without the rounding of %g
proc ::gyre::show {value} {
    set text [format %.6f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Mean, sample sigma and abs(mean) plus 3 sigma of a list of numbers, as the offset rows reduce samples
proc ::gyre::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count sample, where a spread needs two or more"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sample '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]] / ($count - 1))}]
    return [dict create mean $mean sigma $sigma worst [expr {abs($mean) + 3 * $sigma}]]
}

# A finite decimal number as a report prints it; Tcl's own test also passes NaN, Inf and hexadecimal
proc ::gyre::finite {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) < 1e300}]
}
