package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# ac bench on a known load
test bench-1.1 {S11 of a 100 ohm input} -body {
    dict get [figures [runDeck ac_known_load.sp ac] s11_max_db] s11_max_db
} -match within -result {-9.542 0.005}

test bench-1.2 {gain of twice the input} -body {
    dict get [figures [runDeck ac_known_load.sp ac] gain_min_db] gain_min_db
} -match within -result {6.021 0.005}

# off bench on a known load
test bench-2.1 {input resistance of 500 ohm with 1 pF across it} -body {
    dict get [figures [runDeck off_known_load.sp off] rin_off_kohm] rin_off_kohm
} -match within -result {0.5 0.001}

cleanupTests
