package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# reference deck
test nf-1.1 {matched 50 ohm shunt at 100 C from a 290 K source} -body {
    dict get [figures [runDeck nf_shunt_100c.sp noise] nf_db] nf_db
} -match within -result {3.59 0.02}

# outputs that must not be read
test nf-2.1 {nf_db missing} -body {
    figures [readCase nf_missing.out] nf_db
} -returnCodes error -result {figure nf_db is missing}

test nf-2.2 {nf_db printed as nan} -body {
    figures [readCase nf_garbled_nan.out] nf_db
} -returnCodes error -result {figure nf_db is garbled: nf_db = nan}

test nf-2.3 {nf_db printed with two decimal points} -body {
    figures [readCase nf_garbled_dots.out] nf_db
} -returnCodes error -result {figure nf_db is garbled: nf_db = 3.5.1}

test nf-2.4 {nf_db printed twice with different values} -body {
    figures [readCase nf_twice.out] nf_db
} -returnCodes error -match glob -result {figure nf_db is printed twice with different values*}

# edges of the 3.59 +- 0.02 check
test nf-3.1 {3.615 is past the upper edge} -body {within 3.615 3.59 0.02} -result 0
test nf-3.2 {3.60 is inside} -body {within 3.60 3.59 0.02} -result 1
test nf-3.3 {3.565 is past the lower edge} -body {within 3.565 3.59 0.02} -result 0
test nf-3.4 {3.58 is inside} -body {within 3.58 3.59 0.02} -result 1

cleanupTests
