package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# the cell at tt, 27 C
test lna-1.1 {under 1 uA with EN low} -body {
    dict get [figures [runCell op_lna_tt.sp op tt] idd_off_ua] idd_off_ua
} -match below -result 1

test lna-1.2 {GS high gives the higher gain} -body {
    dict get [figures [runCell ac_lna_tt.sp ac tt] gain_step_db] gain_step_db
} -match above -result 0

# edges of the bounds
test lna-2.1 {1.001 uA is past the 1 uA bound} -body {below 1.001 1} -result 0
test lna-2.2 {1 uA itself is past it} -body {below 1 1} -result 0
test lna-2.3 {0.999 uA is inside} -body {below 0.999 1} -result 1
test lna-2.4 {a step of -0.001 dB is past the 0 dB bound} -body {above -0.001 0} -result 0
test lna-2.5 {a step of 0 dB is past it} -body {above 0 0} -result 0
test lna-2.6 {a step of 0.001 dB is inside} -body {above 0.001 0} -result 1

# models that cannot be found
test lna-3.1 {PDK_ROOT unset} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    modelLibrary
} -cleanup {
    array set env $saved
} -returnCodes error -result {PDK_ROOT is not set}

test lna-3.2 {PDK_ROOT without the kit's models} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [makeDirectory empty-pdk-[pid]]
} -body {
    modelLibrary
} -cleanup {
    array set env $saved
    removeDirectory empty-pdk-[pid]
} -returnCodes error -match glob -result {no model library at */sky130A/libs.tech/combined/sky130.lib.spice}

cleanupTests
