# figures passed between the flow's Tcl scripts

namespace eval figures {}

# The values of the named "name = number" lines in text, as a dict. Any name missing,
# printed twice or with a value that is no number is an error.
proc figures::read {text names} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$name has no numeric value: '$value'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name"
        }
    }
    return $values
}

# The lowest (or with -max the highest) of one figure over several dicts
proc figures::worst {name dicts {sense -min}} {
    if {[llength $dicts] == 0} {
        error "no values of $name"
    }
    set worst {}
    foreach values $dicts {
        set value [dict get $values $name]
        if {$worst eq "" || ($sense eq "-min" ? $value < $worst : $value > $worst)} {
            set worst $value
        }
    }
    return $worst
}
