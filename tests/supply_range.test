package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]
package require lansize::spec 0.1
package require lansize::engine 0.1

# The spec's supply may lie anywhere from 1.62 to 1.98 V. The enable switch's table
# holds gate voltages up to 1.8 V only, so the engine stops on MSB at 1.98 V.
test supply_range-1.1 {a spec at the top of the supply range is sized} -body {
    set sized [lansize::engine::size [lansize::spec::read [file join $cases spec_high_supply.tcl]]]
    dict exists $sized design
} -result 1

cleanupTests
