package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]
package require lansize::parasitics 0.1

proc line {} {
    lansize::wiring::parse [readCase parasitics_line.spice] line
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# a line fed at one end: the loads carry 1, 2/3 and 1/3 A back through the pieces,
# so they sit at 10, 16.67 and 20 V and their mean is 140/9 ohm
test parasitics-1.1 {three loads along a line} -body {
    near [lansize::parasitics::resistance [line] W W {W__a W__b W__c}] [expr {140.0 / 9}] 1e-6
} -result 1

test parasitics-1.2 {a load at the far end alone sees the whole line} -body {
    near [lansize::parasitics::resistance [line] W W W__c] 30.0 1e-6
} -result 1

test parasitics-1.3 {a load on the feed sees nothing} -body {
    lansize::parasitics::resistance [line] W W W
} -result 0.0

test parasitics-1.4 {the net is named without case} -body {
    near [lansize::parasitics::resistance [line] w W W__b] 20.0 1e-6
} -result 1

test parasitics-1.5 {a load that no wiring reaches} -body {
    lansize::parasitics::resistance [line] W W W__d
} -returnCodes error -result {net w: load piece W__d has no wiring path to the feed}

test parasitics-1.6 {a piece of another net} -body {
    lansize::parasitics::resistance [line] W W G__a
} -returnCodes error -result {piece G__a is not on net w}

test parasitics-1.7 {no load} -body {
    lansize::parasitics::resistance [line] W W {}
} -returnCodes error -result {net w: a path needs a feed and a load}

test parasitics-1.8 {a wiring resistor between two nets} -body {
    set netlist [lansize::wiring::parse [string map {{Rw3 G G__a 5} {Rw3 G W__c 5}} [readCase parasitics_line.spice]] line]
    lansize::parasitics::resistance $netlist W W W__c
} -returnCodes error -result {wiring resistor Rw3 joins nets g and w}

test parasitics-1.9 {a garbled resistance} -body {
    set netlist [lansize::wiring::parse [string map {{W__b 10} {W__b -10}} [readCase parasitics_line.spice]] line]
    lansize::parasitics::resistance $netlist W W W__c
} -returnCodes error -result {wiring element Rw1 has the value '-10', which is not a plain non-negative number}

# capacitance between nets, whichever piece comes first
test parasitics-2.1 {both orders of a pair are summed, and a net to itself is left out} -body {
    set totals [lansize::parasitics::capacitances [line]]
    list [dict keys $totals] [near [dict get $totals {g w}] 3e-15 1e-21] [near [dict get $totals {vss w}] 4e-15 1e-21]
} -result {{{g w} {vss w}} 1 1}

# the lna's own paths on a netlist that lacks them
test parasitics-3.1 {a cell without the lna's ports} -body {
    lansize::parasitics::lump [readCase parasitics_line.spice] line
} -returnCodes error -result {the extracted cell has no port IN, where its paths are fed}

test parasitics-3.3 {a cell with the ports but without the lna's devices} -body {
    set text [string map {{.subckt line W G VSS} {.subckt line IN OUT VSS W G}} [readCase parasitics_line.spice]]
    lansize::parasitics::lump $text line
} -returnCodes error -match glob -result {line: no terminal * for the path *}

test parasitics-3.2 {a netlist without its subcircuit} -body {
    lansize::parasitics::lump "Rw0 a b 1\n" nothing
} -returnCodes error -match glob -result {nothing line 1: element Rw0 lies outside the .subckt}

cleanupTests
