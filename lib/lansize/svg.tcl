package require Tcl 8.6
package provide lansize::svg 0.1

namespace eval lansize::svg {
    namespace export ticks coordinate escape element
}

# Rounded ticks of 1, 2, 2.5 or 5 in a decade that cover low to high in about the
# given count of steps. A limit, where one is given, is kept off the ends of the axis.
proc lansize::svg::ticks {low high divisions {limit ""}} {
    set span [expr {$high - $low}]
    if {$span <= 0} {
        set span [expr {abs($high) > 0 ? abs($high) : 1.0}]
        set low [expr {$low - $span / 2}]
        set high [expr {$high + $span / 2}]
    }
    set raw [expr {$span / double($divisions)}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach mantissa {1 2 2.5 5 10} {
        set step [expr {$mantissa * $decade}]
        if {$step >= $raw * (1 - 1e-9)} break
    }
    set first [expr {int(floor($low / $step + 1e-9))}]
    set last [expr {int(ceil($high / $step - 1e-9))}]
    if {$limit ne ""} {
        if {abs($first * $step - $limit) < 1e-9 * $step} {
            incr first -1
        }
        if {abs($last * $step - $limit) < 1e-9 * $step} {
            incr last
        }
    }
    set places [expr {max(0, -int(floor(log10($step) + 1e-9)) + ($mantissa == 2.5))}]
    set values {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend values [format %.*f $places [expr {$index * $step}]]
    }
    return $values
}

# coordinates at 0.1, which is finer than a chart can show
proc lansize::svg::coordinate {value} {
    set text [format %.1f $value]
    regsub {\.0$} $text "" text
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc lansize::svg::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# an element with its attributes, empty or around content that is already markup
proc lansize::svg::element {name attributes {content ""}} {
    set text "<$name"
    dict for {attribute value} $attributes {
        append text " $attribute=\"[escape $value]\""
    }
    if {$content eq ""} {
        return "$text/>"
    }
    return "$text>$content</$name>"
}
