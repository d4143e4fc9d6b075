# What the kits' files share: their tables, and each device cell drawn once by the kit's own Magic generator

proc kit::rule {key} {
    variable rules
    return [dict get $rules $key]
}

proc kit::layer {key} {
    variable layers
    if {[dict exists $layers $key]} {
        return [dict get $layers $key]
    }
    return $key
}

proc kit::via {level} {
    variable vias
    return [dict get $vias $level]
}

proc kit::plate {key} {
    variable plates
    return [dict get $plates $key]
}

proc kit::shape {cell key} {
    variable shapes
    return [dict get $shapes($cell) $key]
}

proc kit::device_name {model} {
    variable device_names
    variable kit_name
    if {![dict exists $device_names $model]} {
        error "the $kit_name layout has no device '$model'"
    }
    return [dict get $device_names $model]
}

# One cell a parameter set, drawn by the kit's generator; a size the generator would change is refused
proc kit::generate {type parameters fields} {
    variable cells
    variable shapes
    variable library

    set parameters [magic::gencell_defaults $type $library $parameters]
    set key [list $type $parameters]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set checked [${library}::${type}_check $parameters]
    foreach field $fields {
        if {abs([magic::spice2float [dict get $checked $field]] - [magic::spice2float [dict get $parameters $field]]) > 1e-6} {
            error "$type is drawn with $field = [dict get $checked $field], not [dict get $parameters $field]"
        }
    }

    set name ${type}_[magic::get_gencell_hash $checked]
    set parent [cellname list self]
    cellname create $name
    load $name
    ${library}::${type}_draw $checked
    property library $library
    property gencell $type
    property parameters $checked
    set shapes($name) [measure $type $checked]
    load $parent

    dict set cells $key $name
    return $name
}

# Every cell the kit drew, for saving beside the layout
proc kit::drawn {} {
    variable cells
    return [dict values $cells]
}
