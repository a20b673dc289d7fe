package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]
package require lansize::engine 0.1

# the cell of commit d80dee9, which drawn/ keeps as the base of its variants, so that
# the figures below stay when the cell is sized again
set design [lansize::engine::read_netlist [file join $root drawn base.spice]]

proc noteTexts {op} {
    lmap note [dict get $op notes] {lansize::engine::noteText $note}
}

# A command of a package is swapped for a stand-in during one test. The original is
# kept in its own namespace, where its body finds the package's other commands.
proc kept {command} {
    return [namespace qualifiers $command]::kept[namespace tail $command]
}

proc replace {command arguments body} {
    rename $command [kept $command]
    proc $command $arguments $body
}

proc restore {command} {
    rename $command {}
    rename [kept $command] $command
}

# the current of one finger at a bias, from its table at tt
proc fingerCurrent {model finger vgs vds} {
    dict get [lansize::tables::at [lansize::engine::Table $model $finger 0.15 tt] $vgs $vds 0] id
}

# MP1's lookups of the reference, offset on every other pass by a step
proc wobble {step} {
    set ::wobbleStep $step
    set ::wobbleCalls 0
    replace lansize::tables::vgs {table current drain bias} {
        set vgs [lansize::tables::keptvgs $table $current $drain $bias]
        if {[dict get $table polarity] eq "pmos" && [string match *Referred [lindex [info level -1] 0]]} {
            if {[incr ::wobbleCalls] % 2} {
                set vgs [expr {$vgs + $::wobbleStep}]
            }
        }
        return $vgs
    }
}

# Residual replaced by one whose solution is the given levels of S, X, D2 and OUT
proc levelsAt {levels} {
    set ::levelsWanted $levels
    replace lansize::engine::Residual {design corner vdd vb1 vb3 r1 rl rb rfBody levels} {
        lmap value $levels wanted $::levelsWanted {expr {$value - $wanted}}
    }
}

# diode
test undecided-1.1 {a diode that settles 1 mV under the Vds grid is no solution} -body {
    set current [fingerCurrent nfet_01v8_lvt 2.5 0.299 0.3]
    lansize::engine::Diode nfet_01v8_lvt 2.5 0.15 tt $current 0 MB2
} -returnCodes error -match glob -result {MB2 at tt settles at Vgs 0.2990 V for * uA, off the table's Vds of 0.3 to 1.5 V*}

test undecided-1.2 {a diode 1 mV inside the Vds grid settles} -body {
    set current [fingerCurrent nfet_01v8_lvt 2.5 0.301 0.301]
    format %.4f [lansize::engine::Diode nfet_01v8_lvt 2.5 0.15 tt $current 0 MB2]
} -result 0.3010

test undecided-1.3 {a diode that never settles names the device, the corner and its last two values} -setup {
    set ::calls 0
    replace lansize::tables::vgs {table current drain bias} {
        expr {[incr ::calls] % 2 ? 0.6 : 0.65}
    }
} -body {
    lansize::engine::Diode nfet_01v8_lvt 5 0.15 ss_cold 20e-6 0.6 MB1
} -cleanup {
    restore lansize::tables::vgs
} -returnCodes error -result {MB1 at ss_cold did not settle in 30 passes for 20 uA (Vgs 0.600000 V, then 0.650000 V)}

test undecided-1.4 {a current beyond the table names the device} -body {
    lansize::engine::Diode nfet_01v8 2.5 0.15 tt 1.0 0 MB3
} -returnCodes error -match glob -result {MB3 at tt: drain current 1.0 A is outside the table's *}

test undecided-1.5 {a diode without a name is named by its kind} -body {
    lansize::engine::Diode nfet_01v8 2.5 0.15 tt 1.0 0
} -returnCodes error -match glob -result {nfet_01v8 W=2.5 L=0.15 at tt: drain current *}

# reference
test undecided-2.1 {RR of 3.30 um at 1.98 V puts the reference over 200 uA} -body {
    lansize::engine::Reference [dict replace $design rr 3.30] tt 1.98
} -returnCodes error -match glob -result {the reference (MR1 against MP2) has no solution from 2 to 200 uA at tt, 1.98 V: at 2 uA MR1 carries * uA and MP2 mirrors * uA, at 200 uA MR1 carries * uA and MP2 mirrors * uA}

test undecided-2.2 {RR of 3.31 um at 1.98 V keeps it just under 200 uA} -body {
    set iref [lindex [lansize::engine::Reference [dict replace $design rr 3.31] tt 1.98] 0]
    expr {$iref > 199e-6 && $iref < 200e-6}
} -result 1

test undecided-2.3 {an MP2 that mirrors nothing leaves the reference under 2 uA} -body {
    lansize::engine::Reference [dict replace $design mp2 0] tt 1.8
} -returnCodes error -match glob -result {the reference (MR1 against MP2) has no solution from 2 to 200 uA at tt, 1.8 V: at 2 uA MR1 carries * uA and MP2 mirrors 0 uA, at 200 uA *}

test undecided-2.4 {at ff_hot the bisection toward 2 uA leaves MR2's table and names it} -body {
    lansize::engine::Reference [dict replace $design mp2 0] ff_hot 1.8
} -returnCodes error -match glob -result {MR2 at ff_hot: drain current * is outside the table's *}

test undecided-2.5 {MP1 moving 0.11 mV in its last pass stops the reference} -setup {
    wobble 1.1e-4
} -body {
    lansize::engine::Reference $design tt 1.8
} -cleanup {
    restore lansize::tables::vgs
} -returnCodes error -match glob -result {MP1 at tt did not settle in 4 passes at * uA (Vsg moved 0.00011 V)}

test undecided-2.6 {MP1 moving 0.09 mV in its last pass is taken} -setup {
    wobble 0.9e-4
} -body {
    llength [lansize::engine::Reference $design tt 1.8]
} -cleanup {
    restore lansize::tables::vgs
} -result 4

test undecided-2.7 {MR2 with 49 mV across it stops the reference} -body {
    lansize::engine::Reference [dict replace $design rr 4.45] tt 1.8
} -returnCodes error -result {MR2 at tt: Vds 0.049 V lies under 0.05 V, too far below the table's 0.3 V for its edge to stand in}

test undecided-2.8 {MR2 with 52 mV across it is a note} -body {
    lmap note [lindex [lansize::engine::Reference [dict replace $design rr 4.5] tt 1.8] 3] {
        lansize::engine::noteText $note
    }
} -result {{MR2 Vds 0.052 V, under the table's 0.3 V at tt}}

# notes of the operating point
test undecided-3.1 {the cell at tt and 1.8 V leaves no bias off the grid} -body {
    dict get [lansize::engine::operating_point $design tt 1.8] notes
} -result {}

test undecided-3.2 {the cell at tt and 1.62 V leaves MR2 under the grid} -body {
    noteTexts [lansize::engine::operating_point $design tt 1.62]
} -result {{MR2 Vds 0.171 V, under the table's 0.3 V at tt}}

test undecided-3.3 {a note holds the device, corner, quantity, value and edge} -body {
    set note [lindex [dict get [lansize::engine::operating_point $design tt 1.62] notes] 0]
    list [dict get $note device] [dict get $note corner] [dict get $note quantity] \
        [format %.3f [dict get $note value]] [dict get $note edge]
} -result {MR2 tt vds 0.171 0.3}

test undecided-3.4 {at ss_cold and 1.8 V MR2 lies under the grid and MR1 over it} -body {
    noteTexts [lansize::engine::operating_point $design ss_cold 1.8]
} -result {{MR2 Vds 0.093 V, under the table's 0.3 V at ss_cold} {MR1 Vds 1.547 V, over the table's 1.5 V at ss_cold}}

test undecided-3.5 {at ss_cold and 1.62 V MR2's drain falls under its source} -body {
    lansize::engine::operating_point $design ss_cold 1.62
} -returnCodes error -result {MR2 at ss_cold: Vds -0.050 V lies under 0.05 V, too far below the table's 0.3 V for its edge to stand in}

test undecided-3.6 {at tt_hot and 1.62 V MR2 lies 2 mV under the grid} -body {
    noteTexts [lansize::engine::operating_point $design tt_hot 1.62]
} -result {{MR2 Vds 0.298 V, under the table's 0.3 V at tt_hot}}

test undecided-3.7 {replicas fed by 24 fingers of MP3 do not settle at ss_cold} -body {
    lansize::engine::operating_point [dict replace $design mp3 24] ss_cold 1.8
} -returnCodes error -match glob -result {the replicas MB1 over MB2 and MB3 did not settle in 60 passes at ss_cold, 1.8 V (VB1 * V, VB3 * V, last step * V)}

test undecided-3.8 {a device of the signal path off its grid is named} -body {
    lansize::engine::operating_point [dict replace $design m1 4] ss_cold 1.8
} -returnCodes error -match glob -result {M3 at ss_cold: Vds 1.51* V is outside the table's 0.3 to 1.5 V}

test undecided-3.9 {the enable switch at 1.98 V lies over its table's Vgs} -body {
    lansize::engine::operating_point $design tt 1.98
} -returnCodes error -result {MSB at tt: Vgs 1.98 V is outside the table's 0.8 to 1.8 V}

test undecided-3.10 {X settling 1 mV over the Newton steps' bound is no solution} -setup {
    levelsAt {0.66 1.791 0.56 1.11}
} -body {
    lansize::engine::operating_point $design tt 1.8
} -cleanup {
    restore lansize::engine::Residual
} -returnCodes error -result {the level of X at tt settles at 1.791 V, outside the 0.3 to 1.79 V that the Newton steps hold it to}

test undecided-3.11 {X settling 1 mV under the bound is taken} -setup {
    levelsAt {0.66 1.789 0.56 1.11}
} -body {
    format %.3f [dict get [lansize::engine::operating_point $design tt 1.8] vx]
} -cleanup {
    restore lansize::engine::Residual
} -result 1.789

test undecided-3.12 {S at 1.04 V leaves the feedback switch under its table's Vgs} -setup {
    levelsAt {1.04 1.6 0.56 1.11}
} -body {
    lansize::engine::operating_point $design tt 1.8
} -cleanup {
    restore lansize::engine::Residual
} -returnCodes error -match glob -result {MSF at tt: Vgs 0.7* V is outside the table's 0.8 to 1.8 V}

# the limits of a note
test undecided-4.1 {a drain on the grid's edge is no note} -body {
    lansize::engine::Outside MR2 tt vds 0.3 0.3 1.5
} -result {}

test undecided-4.2 {a drain 0.1 mV under the grid is a note} -body {
    lansize::engine::noteText [lindex [lansize::engine::Outside MR2 tt vds 0.2999 0.3 1.5] 0]
} -result {MR2 Vds 0.300 V, under the table's 0.3 V at tt}

test undecided-4.3 {a drain 0.1 mV over 50 mV is a note} -body {
    llength [lansize::engine::Outside MR2 tt vds 0.0501 0.3 1.5]
} -result 1

test undecided-4.4 {a drain 0.1 mV under 50 mV is an error} -body {
    lansize::engine::Outside MR2 tt vds 0.0499 0.3 1.5
} -returnCodes error -result {MR2 at tt: Vds 0.050 V lies under 0.05 V, too far below the table's 0.3 V for its edge to stand in}

test undecided-4.5 {a mirror 0.1 mV inside the pfet grid is no note} -body {
    lansize::engine::Outside MP3 ss_cold vsd 0.0501 0.05 1.5
} -result {}

test undecided-4.6 {a mirror 0.1 mV under the pfet grid is an error} -body {
    lansize::engine::Outside MP3 ss_cold vsd 0.0499 0.05 1.5
} -returnCodes error -match glob -result {MP3 at ss_cold: Vsd 0.050 V lies under 0.05 V*}

test undecided-4.7 {a drain 0.1 mV over the grid is a note} -body {
    lansize::engine::noteText [lindex [lansize::engine::Outside MR1 ss_cold vds 1.5001 0.3 1.5] 0]
} -result {MR1 Vds 1.500 V, over the table's 1.5 V at ss_cold}

test undecided-4.8 {a gate 0.1 mV over the grid is an error} -body {
    lansize::engine::Outside MR1 tt vgs 1.3001 0.2 1.3
} -returnCodes error -result {MR1 at tt: Vgs 1.300 V lies off the table's 0.2 to 1.3 V}

test undecided-4.9 {a gate 0.1 mV under the grid is an error} -body {
    lansize::engine::Outside MR1 tt vgs 0.1999 0.2 1.3
} -returnCodes error -result {MR1 at tt: Vgs 0.200 V lies off the table's 0.2 to 1.3 V}

test undecided-4.10 {a body under the grid is an error} -body {
    lansize::engine::Outside MR2 tt vsb -0.001 0 1.05
} -returnCodes error -result {MR2 at tt: Vsb -0.001 V lies off the table's 0 to 1.05 V}

test undecided-4.11 {a garbled bias is an error} -body {
    lansize::engine::Outside MR2 tt vds nan 0.3 1.5
} -returnCodes error -result {MR2 at tt: Vds 'nan' is not a number}

# the text of a note
test undecided-5.1 {a note without its value} -body {
    lansize::engine::noteText {device MR2 corner tt quantity vds edge 0.3}
} -returnCodes error -result {note has no value: device MR2 corner tt quantity vds edge 0.3}

test undecided-5.2 {a note with a garbled value} -body {
    lansize::engine::noteText {device MR2 corner tt quantity vds value 0.1x edge 0.3}
} -returnCodes error -match glob -result {note of MR2 holds no number: *}

# bias of a design at tt
test undecided-6.1 {VB1 of 1.650 V is reached under 300 uA} -body {
    set sized [lansize::engine::Fixed]
    lansize::engine::Bias sized {vdd 1.8} 1.65 0.771
    dict get $sized mp3
} -result 38

test undecided-6.2 {VB1 of 1.652 V needs more than 300 uA} -body {
    set sized [lansize::engine::Fixed]
    lansize::engine::Bias sized {vdd 1.8} 1.652 0.771
} -returnCodes error -result {no replica current from 1 to 300 uA brings MB1 over MB2 to VB1 of 1.652 V at tt (1.651 V at 300 uA)}

test undecided-6.3 {VB1 of 1.006 V needs less than 1 uA} -body {
    set sized [lansize::engine::Fixed]
    lansize::engine::Bias sized {vdd 1.8} 1.006 0.771
} -returnCodes error -result {no replica current from 1 to 300 uA brings MB1 over MB2 to VB1 of 1.006 V at tt (1.006 V at 1 uA)}

test undecided-6.4 {no RR feeds 9.4 uA through one finger of MP3} -body {
    set sized [lansize::engine::Fixed]
    lansize::engine::Bias sized {vdd 1.8} 1.2 0.771
} -returnCodes error -match glob -result {no length of RR from 0.5 to 16 um lets MP3 (m=1) feed * uA at tt (* uA at * um)}

test undecided-6.5 {VB3 1 mV under the Vds grid of MB3} -body {
    set sized [lansize::engine::Fixed]
    lansize::engine::Bias sized {vdd 1.62} 1.405 0.299
} -returnCodes error -result {MB3 at tt: VB3 of 0.299 V is its drain, off the table's Vds of 0.3 to 1.5 V}

test undecided-6.6 {MP4 1 mV over the pfet grid} -body {
    set sized [lansize::engine::Fixed]
    lansize::engine::Bias sized {vdd 1.8} 1.405 0.299
} -returnCodes error -result {MP4 at tt: Vsd 1.501 V at 1.8 V, off the table's 0.05 to 1.5 V}

# the checks that were there before
test undecided-7.1 {no length of RR reaches 1 ohm} -body {
    lansize::engine::Length res_high_po_0p35 1.0 tt 0.1
} -returnCodes error -result {no length of res_high_po_0p35 gives 1 ohm}

test undecided-7.2 {M2 cannot reach a gm/Id of 40 1/V} -body {
    lansize::engine::Efficiency nfet_01v8_lvt 2.5 tt 40 0.6 0
} -returnCodes error -result {nfet_01v8_lvt cannot reach gm/Id 40 1/V at tt}

# the default spec
test undecided-8.1 {the default spec still writes the committed netlist} -setup {
    set netlist [file join [temporaryDirectory] undecided-[pid].spice]
    file delete $netlist
} -body {
    lassign [lansize size [file join $root specs lna.tcl] -netlist $netlist] status output
    list $status [expr {[file exists $netlist] && [readFile $netlist] eq [readFile [file join $root cells lna.spice]]}]
} -cleanup {
    file delete $netlist
} -result {0 1}

cleanupTests
