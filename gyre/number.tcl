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
