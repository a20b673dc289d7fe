package require Tcl 8.6
package provide lansize::reading 0.1

namespace eval lansize::reading {
    namespace export figures within number
}

# figures printed as "name = number" in a bench output
proc lansize::reading::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=(.*)$} $line -> name rest]} continue
        if {$name ni $names} continue

        # meas adds its own fields after the value (at=, from=, to=), so those are allowed
        set rest [string trim $rest]
        set value ""
        if {[regexp {^(\S+)(\s+\w+=.*)?$} $rest -> printed]} {
            set value [number $printed]
        }
        if {$value eq ""} {
            error "figure $name is garbled: [string trim $line]"
        }

        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "figure $name is printed twice with different values\
                ([dict get $found $name] and $value)"
        }
        dict set found $name $value
    }

    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing"
        }
    }
    return $found
}

# a finite decimal number, or the empty string
proc lansize::reading::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return ""
    }
    scan $text %g value
    if {abs($value) == Inf} {
        return ""
    }
    return $value
}

proc lansize::reading::within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}
