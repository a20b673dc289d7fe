package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# bound of a row of signoff/lna.toml, its max or min
proc supplyBound {row} {
    set text [readFile [file join $::root signoff lna.toml]]
    set pattern [format {\[\[spec\]\]\s+name = "%s"\s+figure = "[^"]+"\s+(?:max|min) = (\S+)} $row]
    if {![regexp $pattern $text -> bound]} {
        error "signoff/lna.toml has no row $row with a bound"
    }
    return $bound
}

# supply bench on a resistive load
test supply-1.1 {current spread of a resistor} -body {
    dict get [figures [runDeck supply_resistor.sp supply] idd_spread_pct] idd_spread_pct
} -match within -result {20 0.01}

test supply-1.2 {spread of S at a quarter of VDD} -body {
    dict get [figures [runDeck supply_resistor.sp supply] vs_spread_mv] vs_spread_mv
} -match within -result {90 0.1}

test supply-1.3 {headroom of VB1 at four fifths of VDD} -body {
    dict get [figures [runDeck supply_resistor.sp supply] vb1_headroom_v] vb1_headroom_v
} -match within -result {0.324 0.001}

test supply-1.4 {currents at the three supplies} -body {
    set found [figures [runDeck supply_resistor.sp supply] {idd_low_ma idd_nominal_ma idd_high_ma}]
    list [within [dict get $found idd_low_ma] 2.349 0.001] \
        [within [dict get $found idd_nominal_ma] 2.61 0.001] \
        [within [dict get $found idd_high_ma] 2.871 0.001]
} -result {1 1 1}

# direction of the current
test supply-2.1 {current falling with VDD} -body {
    dict get [figures [runDeck supply_falling.sp supply] idd_spread_pct] idd_spread_pct
} -match within -result {30 0.01}

test supply-2.2 {current rising with VDD between the same ends} -body {
    dict get [figures [runDeck supply_rising.sp supply] idd_spread_pct] idd_spread_pct
} -match within -result {30 0.01}

test supply-2.3 {greatest current at the low supply} -body {
    set found [figures [runDeck supply_falling.sp supply] {idd_low_ma idd_high_ma}]
    list [within [dict get $found idd_low_ma] 2.76 0.001] [within [dict get $found idd_high_ma] 2.04 0.001]
} -result {1 1}

# edges of the current spread bound
test supply-3.1 {spread of 5.1 percent} -body {
    dict get [figures [runDeck supply_just_past.sp supply] idd_spread_pct] idd_spread_pct
} -match within -result {5.1 0.01}

test supply-3.2 {5.1 percent is past the bound} -body {
    set found [figures [runDeck supply_just_past.sp supply] idd_spread_pct]
    below [dict get $found idd_spread_pct] [supplyBound idd_supply]
} -result 0

test supply-3.3 {spread of 4.9 percent} -body {
    dict get [figures [runDeck supply_just_inside.sp supply] idd_spread_pct] idd_spread_pct
} -match within -result {4.9 0.01}

test supply-3.4 {4.9 percent is inside the bound} -body {
    set found [figures [runDeck supply_just_inside.sp supply] idd_spread_pct]
    below [dict get $found idd_spread_pct] [supplyBound idd_supply]
} -result 1

# edges of the headroom bound
test supply-4.1 {headroom of 0.19 V} -body {
    dict get [figures [runDeck supply_just_past.sp supply] vb1_headroom_v] vb1_headroom_v
} -match within -result {0.19 0.001}

test supply-4.2 {0.19 V is past the bound} -body {
    set found [figures [runDeck supply_just_past.sp supply] vb1_headroom_v]
    above [dict get $found vb1_headroom_v] [supplyBound vb1_headroom]
} -result 0

test supply-4.3 {headroom of 0.21 V} -body {
    dict get [figures [runDeck supply_just_inside.sp supply] vb1_headroom_v] vb1_headroom_v
} -match within -result {0.21 0.001}

test supply-4.4 {0.21 V is inside the bound} -body {
    set found [figures [runDeck supply_just_inside.sp supply] vb1_headroom_v]
    above [dict get $found vb1_headroom_v] [supplyBound vb1_headroom]
} -result 1

test supply-4.5 {the bounds are the rows of the configuration} -body {
    list [supplyBound idd_supply] [supplyBound vb1_headroom]
} -result {5 0.2}

test supply-4.6 {a row that the configuration lacks} -body {
    supplyBound idd_spread
} -returnCodes error -result {signoff/lna.toml has no row idd_spread with a bound}

# cells the bench cannot judge
test supply-5.1 {no node S} -body {
    runDeck supply_missing.sp supply
} -returnCodes error -match glob -result {ngspice reported: *xdut.s is not available*}

# ngspice refuses the division by zero, so no spread is printed at all
test supply-5.2 {no supply current at 1.8 V} -body {
    runDeck supply_no_current.sp supply
} -returnCodes error -match glob -result {ngspice reported: *argument out of range for divide}

cleanupTests
