package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lansize::network 0.1
package require lansize::engine 0.1
namespace import lansize::network::*
tcltest::configure {*}$argv

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# known networks
test network-1.1 {a matched 50 ohm shunt at 100 C reads 3.59 dB} -body {
    set network [create {in}]
    conductance network in 0 0.02
    noise network shunt in 0 [expr {4 * 1.380649e-23 * 373.15 * 0.02}]
    format %.2f [dict get [response $network in in 50 1e9] nf_db]
} -result 3.59

test network-1.2 {a transconductor into R parallel C, hand value 18.55 dB} -body {
    set network [create {in out}]
    conductance network in 0 0.02
    transconductance network out 0 in 0 0.1
    conductance network out 0 0.01
    capacitance network out 0 1e-12
    # 0.1 / |0.01 + j 2 pi 1e9 1e-12| = 8.467
    format %.2f [dict get [response $network in out 50 1e9] gain_db]
} -result 18.55

test network-1.3 {the sense of a transconductor} -body {
    set network [create {in out}]
    transconductance network out 0 in 0 0.1
    conductance network out 0 0.01
    conductance network in 0 0.02
    lassign [lansize::network::Matrix $network 1e6] matrix
    # a current into in raises in, and the transconductor then pulls out down
    set answer [lindex [solve $matrix {{{1.0 0.0} {0.0 0.0}}}] 0]
    list [lindex $matrix 1 0] [expr {[lindex $answer 1 0] < 0}]
} -result {{0.1 0.0} 1}

test network-1.4 {S11 of 100 ohm on a 50 ohm source is -9.54 dB} -body {
    set network [create {in}]
    conductance network in 0 0.01
    format %.2f [dict get [response $network in in 50 1e9] s11_db]
} -result -9.54

test network-1.5 {S11 of 25 ohm, the other side, is also -9.54 dB} -body {
    set network [create {in}]
    conductance network in 0 0.04
    format %.2f [dict get [response $network in in 50 1e9] s11_db]
} -result -9.54

test network-1.6 {a resistive divider's noise, hand value} -body {
    # 50 ohm source into 50 ohm at 290 K: F = 2, 3.01 dB
    set network [create {in}]
    conductance network in 0 0.02
    noise network load in 0 [expr {4 * 1.380649e-23 * 290 * 0.02}]
    format %.2f [dict get [response $network in in 50 1e9] nf_db]
} -result 3.01

# bad networks
test network-2.1 {an unknown node} -body {
    set network [create {in}]
    conductance network in out 0.02
} -returnCodes error -result {unknown node out}

test network-2.2 {a garbled value} -body {
    set network [create {in}]
    conductance network in 0 2e-2x
} -returnCodes error -result {g between in 0 is not a number: 2e-2x}

test network-2.3 {a negative noise density} -body {
    set network [create {in}]
    noise network r in 0 -1e-20
} -returnCodes error -result {noise of r is not a density: -1e-20}

test network-2.4 {a singular network} -body {
    set network [create {in out}]
    conductance network in 0 0.02
    response $network in out 50 1e9
} -returnCodes error -match glob -result {the network is singular*}

test network-2.5 {ground listed as a node} -body {
    create {in 0}
} -returnCodes error -result {node 0 is ground and is not listed}

# the worst of a figure over corners, in both orders
test network-3.1 {the greatest, given first} -body {
    lansize::engine::Worst {a {x 2.0} b {x 1.0}} x max
} -result {2.0 a}

test network-3.2 {the greatest, given last} -body {
    lansize::engine::Worst {b {x 1.0} a {x 2.0}} x max
} -result {2.0 a}

test network-3.3 {the least, given first} -body {
    lansize::engine::Worst {a {x 1.0} b {x 2.0}} x min
} -result {1.0 a}

test network-3.4 {the least, given last} -body {
    lansize::engine::Worst {b {x 2.0} a {x 1.0}} x min
} -result {1.0 a}

test network-3.5 {a missing figure} -body {
    lansize::engine::Worst {a {y 1.0}} x min
} -returnCodes error -match glob -result {key "x" not known in dictionary}

cleanupTests
