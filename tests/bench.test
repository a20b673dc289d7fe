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

# op bench on known supply currents
test bench-3.1 {greater current in the full gain setting} -body {
    dict get [figures [runDeck op_full_gain_greater.sp op] idd_ma] idd_ma
} -match within -result {5 0.001}

test bench-3.2 {greater current in the low gain setting} -body {
    dict get [figures [runDeck op_low_gain_greater.sp op] idd_ma] idd_ma
} -match within -result {5 0.001}

test bench-3.3 {current with EN low} -body {
    dict get [figures [runDeck op_full_gain_greater.sp op] idd_off_ua] idd_off_ua
} -match within -result {2 0.001}

# gain step of the ac bench
test bench-4.1 {GS high doubling the gain is a positive step} -body {
    dict get [figures [runDeck ac_step_double.sp ac] gain_step_db] gain_step_db
} -match within -result {6.021 0.005}

test bench-4.2 {GS high halving the gain is a negative step} -body {
    dict get [figures [runDeck ac_step_half.sp ac] gain_step_db] gain_step_db
} -match within -result {-6.021 0.005}

# edges of the 5 +- 0.001 mA check
test bench-5.1 {5.0015 is past the upper edge} -body {within 5.0015 5 0.001} -result 0
test bench-5.2 {5.0005 is inside} -body {within 5.0005 5 0.001} -result 1
test bench-5.3 {4.9985 is past the lower edge} -body {within 4.9985 5 0.001} -result 0
test bench-5.4 {4.9995 is inside} -body {within 4.9995 5 0.001} -result 1

# edges of the 2 +- 0.001 uA check
test bench-6.1 {2.0015 is past the upper edge} -body {within 2.0015 2 0.001} -result 0
test bench-6.2 {2.0005 is inside} -body {within 2.0005 2 0.001} -result 1
test bench-6.3 {1.9985 is past the lower edge} -body {within 1.9985 2 0.001} -result 0
test bench-6.4 {1.9995 is inside} -body {within 1.9995 2 0.001} -result 1

# edges of the 6.021 +- 0.005 dB check
test bench-7.1 {6.027 is past the upper edge} -body {within 6.027 6.021 0.005} -result 0
test bench-7.2 {6.024 is inside} -body {within 6.024 6.021 0.005} -result 1
test bench-7.3 {6.015 is past the lower edge} -body {within 6.015 6.021 0.005} -result 0
test bench-7.4 {6.018 is inside} -body {within 6.018 6.021 0.005} -result 1

# edges of the -6.021 +- 0.005 dB check
test bench-8.1 {-6.015 is past the upper edge} -body {within -6.015 -6.021 0.005} -result 0
test bench-8.2 {-6.018 is inside} -body {within -6.018 -6.021 0.005} -result 1
test bench-8.3 {-6.027 is past the lower edge} -body {within -6.027 -6.021 0.005} -result 0
test bench-8.4 {-6.024 is inside} -body {within -6.024 -6.021 0.005} -result 1

cleanupTests
