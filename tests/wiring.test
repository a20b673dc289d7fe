package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] decks.tcl]
package require lansize::wiring 0.1

proc unwireCase {name nets {resistance 1} {capacitance 1}} {
    lansize::wiring::unwire [readCase $name] $nets $resistance $capacitance $name
}

# a case with text changes, each a pair that must match
proc changedText {name args} {
    set text [readCase $name]
    foreach {from to} $args {
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} {
            error "$name holds no '$from'"
        }
        set text $changed
    }
    return $text
}

# element lines with their nodes and value or subcircuit, parameters left out
proc elements {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^[XxRrCc]} $line]} continue
        lappend found [join [lmap word [regexp -all -inline {\S+} $line] {
            if {[string match *=* $word]} break
            set word
        }]]
    }
    return $found
}

# name, pieces, resistors and capacitors of each net
proc counts {result} {
    set found {}
    dict for {key counts} [dict get $result removed] {
        lappend found {*}[lmap field {name pieces resistors capacitors} {dict get $counts $field}]
    }
    return $found
}

# results written over several lines compare with every run of white space as one space
proc words {text} {
    string trim [regsub -all {\s+} $text " "]
}
customMatch words {apply {{expected actual} {expr {[words $expected] eq [words $actual]}}}}

proc row {corner net nf gain s11} {
    dict create corner $corner net $net resistors 1 capacitors 1 nf_db $nf gain_min_db $gain s11_max_db $s11
}

# joined pieces and removed wiring

test wiring-1.1 {an inner net's pieces are joined under its own name and its wiring is removed} -body {
    set result [unwireCase wiring_cell.spice S]
    list [counts $result] [elements [dict get $result text]]
} -match words -result {{s 3 2 3} {{X0 s IN__label0xt1 sky130_fd_pr__cap_mim_m3_1}
    {X1 OUT__label2xt0 s VSS__label1xt1 VSS__label1xt2 sky130_fd_pr__nfet_01v8}
    {X2 OUT s VSS sky130_fd_pr__res_high_po_2p85} {Rw0 IN IN__label0xt1 1.5} {Rw3 VSS VSS__label1xt0 0.5}
    {Rw4 VSS__label1xt0 VSS__label1xt1 0.5} {Rw5 VSS__label1xt1 VSS__label1xt2 0.5} {Rw6 OUT OUT__label2xt0 4.0}
    {Cw2 OUT__label2xt0 VSS__label1xt2 5.6e-16}}}

test wiring-1.2 {a port net named in lower case keeps the port's name} -body {
    set result [unwireCase wiring_cell.spice vss]
    list [counts $result] [elements [dict get $result text]]
} -match words -result {{VSS 4 3 2} {{X0 s__a_1_1t0 IN__label0xt1 sky130_fd_pr__cap_mim_m3_1}
    {X1 OUT__label2xt0 s VSS VSS sky130_fd_pr__nfet_01v8} {X2 OUT s__a_1_1t1 VSS sky130_fd_pr__res_high_po_2p85}
    {Rw0 IN IN__label0xt1 1.5} {Rw1 s s__a_1_1t0 2.0} {Rw2 s__a_1_1t0 s__a_1_1t1 3.0} {Rw6 OUT OUT__label2xt0 4.0}
    {Cw1 s IN__label0xt1 3.4f} {Cw3 s__a_1_1t1 OUT 7.8e-16}}}

test wiring-1.3 {a capacitor between two named nets is counted once, under its first terminal's net, in either order} -body {
    list [counts [unwireCase wiring_cell.spice {S VSS}]] [counts [unwireCase wiring_cell.spice {VSS S}]]
} -result {{s 3 2 3 VSS 4 3 1} {VSS 4 3 1 s 3 2 3}}

test wiring-1.4 {resistance alone joins the pieces and keeps every wiring capacitor} -body {
    set result [unwireCase wiring_cell.spice S 1 0]
    list [counts $result] [lsearch -all -inline [elements [dict get $result text]] Cw*]
} -match words -result {{s 3 2 0} {{Cw0 s VSS__label1xt0 1.2e-15} {Cw1 s IN__label0xt1 3.4f}
    {Cw2 OUT__label2xt0 VSS__label1xt2 5.6e-16} {Cw3 s OUT 7.8e-16}}}

test wiring-1.5 {capacitance alone removes the net's wiring capacitors and leaves every name} -body {
    set result [unwireCase wiring_cell.spice S 0 1]
    set kept [lsearch -all -inline -not [elements [readCase wiring_cell.spice]] {Cw[013] *}]
    list [counts $result] [expr {[elements [dict get $result text]] eq $kept}] \
        [lansize::wiring::summary $result]
} -result {{s 3 0 3} 1 {s: resistors 0, capacitors 3; removed in all: resistors 0, capacitors 3}}

test wiring-1.6 {all joins every net and removes every wiring element} -body {
    set result [unwireCase wiring_cell.spice all]
    list [elements [dict get $result text]] [lansize::wiring::summary $result]
} -match words -result {{{X0 s IN sky130_fd_pr__cap_mim_m3_1} {X1 OUT s VSS VSS sky130_fd_pr__nfet_01v8}
    {X2 OUT s VSS sky130_fd_pr__res_high_po_2p85}}
    {IN: resistors 1, capacitors 0, pieces joined 2; OUT: resistors 1, capacitors 1, pieces joined 2;\
    VSS: resistors 3, capacitors 0, pieces joined 4; s: resistors 2, capacitors 3, pieces joined 3;\
    removed in all: resistors 7, capacitors 4}}

test wiring-1.7 {continuation lines are joined, a comment between them is kept, and a port on one is read} -body {
    set result [unwireCase wiring_continued.spice {s VSS}]
    set kept [unwireCase wiring_continued.spice s 0 0]
    list [counts $result] [elements [dict get $result text]] [lrange [split [dict get $kept text] \n] 0 4]
} -match words -result {{s 2 1 2 VSS 2 1 0} {{X0 s IN VSS sky130_fd_pr__res_high_po_2p85}}
    {{* hand-written extracted cell written with continuation lines} {.subckt cell IN VSS}
    {X0 s__a_1_1t0 IN VSS__label1xt0 sky130_fd_pr__res_high_po_2p85 l=5.1} {Rw0 s s__a_1_1t0 2.0}
    {Cw0 s__a_1_1t0 VSS__label1xt0 1.2e-15}}}

test wiring-1.8 {an inner net with no piece of its bare name is joined under the name before the underscores} -body {
    set text [regsub -all {(\s)s(\s)} [readCase wiring_cell.spice] {\1s__a_1_1t9\2}]
    set result [lansize::wiring::unwire $text S]
    list [counts $result] [lindex [elements [dict get $result text]] 1]
} -result {{s 3 2 3} {X1 OUT__label2xt0 s VSS__label1xt1 VSS__label1xt2 sky130_fd_pr__nfet_01v8}}

# inputs that must fail

test wiring-2.1 {a net that does not occur is named} -body {
    unwireCase wiring_cell.spice {S D2}
} -returnCodes error -result {net D2 does not occur in wiring_cell.spice}

test wiring-2.2 {a wiring resistor without its value is named by its line} -body {
    unwireCase wiring_garbled.spice S
} -returnCodes error -result {wiring_garbled.spice line 5: garbled element line: Rw1 VSS__label1xt0 VSS}

test wiring-2.3 {a subcircuit instance with no node is garbled} -body {
    lansize::wiring::unwire [changedText wiring_cell.spice "X2 OUT s__a_1_1t1 VSS " "X2 "] S 1 1 cell
} -returnCodes error -result {cell line 5: garbled element line: X2 sky130_fd_pr__res_high_po_2p85 l=5.1}

test wiring-2.4 {an element other than X, R and C is refused} -body {
    lansize::wiring::unwire [changedText wiring_cell.spice "X2 OUT s__a_1_1t1 VSS sky130_fd_pr__res_high_po_2p85 l=5.1" \
        "M2 OUT s__a_1_1t1 VSS VSS nmos"] S 1 1 cell
} -returnCodes error -result {cell line 5: garbled element line, which is not an X, R or C element: M2 OUT s__a_1_1t1 VSS VSS nmos}

test wiring-2.5 {a capacitor whose value cannot be read is named} -body {
    unwireCase wiring_value.spice VSS
} -returnCodes error -result {wiring_value.spice line 5: capacitor Cw0 has the unreadable value '1.2.3f'}

test wiring-2.6 {a resistor whose exponent lacks its digits is named} -body {
    lansize::wiring::unwire [changedText wiring_cell.spice "Rw6 OUT OUT__label2xt0 4.0" "Rw6 OUT OUT__label2xt0 4.0e"] \
        IN 1 1 cell
} -returnCodes error -result {cell line 12: resistor Rw6 has the unreadable value '4.0e'}

test wiring-2.7 {elements before any .subckt line are refused} -body {
    unwireCase wiring_nosubckt.spice all
} -returnCodes error -result {wiring_nosubckt.spice line 2: element X0 lies outside the .subckt}

test wiring-2.8 {a netlist with no .subckt at all is refused} -body {
    lansize::wiring::unwire "* a comment only\n" all 1 1 empty
} -returnCodes error -result {empty holds no .subckt}

test wiring-2.9 {a .subckt without its .ends is refused} -body {
    lansize::wiring::unwire [changedText wiring_cell.spice ".ends cell\n" ""] S 1 1 cell
} -returnCodes error -result {cell: the .subckt has no .ends}

test wiring-2.10 {a continuation on the first line is refused} -body {
    lansize::wiring::unwire "+ IN VSS\n[readCase wiring_cell.spice]" S 1 1 cell
} -returnCodes error -result {cell line 1: a continuation with no line to continue: + IN VSS}

test wiring-2.11 {a second .subckt is refused} -body {
    lansize::wiring::unwire "[readCase wiring_cell.spice].subckt other A\n.ends other\n" S 1 1 cell
} -returnCodes error -result {cell line 18: a second .subckt, where one cell is expected}

test wiring-2.12 {an element after the .ends is refused} -body {
    lansize::wiring::unwire "[readCase wiring_cell.spice]Rw9 s s__a_1_1t0 1.0\n" S 1 1 cell
} -returnCodes error -result {cell line 18: element Rw9 lies outside the .subckt}

test wiring-2.13 {a missing file fails with its path} -body {
    lansize unwire [file join $cases wiring_nothere.spice] [makeFile "" unwired.spice] S
} -result [list 1 "lansize: [file join $cases wiring_nothere.spice] is missing"]

test wiring-2.14 {a switch value other than 0 and 1 and a missing net are usage errors} -body {
    set output [makeFile "" unwired.spice]
    list [lindex [lansize unwire [file join $cases wiring_cell.spice] $output -resistance 2 S] 0] \
        [lindex [lansize unwire [file join $cases wiring_cell.spice] $output -capacitance 0] 0]
} -result {2 2}

test wiring-2.15 {the command writes the stripped netlist and prints one line} -body {
    set output [makeFile "" unwired.spice]
    lassign [lansize unwire [file join $cases wiring_cell.spice] $output -capacitance 0 OUT] status printed
    list $status $printed [lindex [elements [readFile $output]] 1]
} -result [list 0 "OUT: resistors 1, capacitors 0, pieces joined 2; removed in all: resistors 1, capacitors 0;\
    written to [file join [temporaryDirectory] unwired.spice]" \
    {X1 OUT s VSS__label1xt1 VSS__label1xt2 sky130_fd_pr__nfet_01v8}]

# a hand-calculated divider under ngspice

# R0 and R1 are 1 kohm, with 100 ohm of wiring in IN, 200 ohm in OUT and 500 ohm in VSS, and Cw0
# of 1 pF across R1 gives |Z| of 1 kohm at the test frequency (Z = 500 - j500 ohm).
test wiring-3.1 {each stripped divider gives the hand-calculated gain at DC and at the pole} -body {
    set found {}
    foreach {label nets resistance capacitance} {
        extracted VSS 0 0
        vss VSS 1 1
        vss_resistance VSS 1 0
        vss_capacitance VSS 0 1
        out OUT 1 1
        all all 1 1
    } {
        set result [lansize::wiring::unwire [readCase wiring_divider.spice] $nets $resistance $capacitance]
        set folder [makeDirectory wiring_divider_$label-[pid]]
        set channel [open [file join $folder cell.spice] w]
        puts $channel [dict get $result text]
        close $channel
        file copy [file join $cases wiring_divider.sp] $folder
        try {
            set output [ngspiceIn $folder wiring_divider.sp]
        } finally {
            removeDirectory [file tail $folder]
        }
        set gains [figures $output {dc_gain ac_gain}]
        lappend found $label [format %.5f [dict get $gains dc_gain]] [format %.5f [dict get $gains ac_gain]]
    }
    return $found
} -match words -result {extracted 0.53571 0.47501 vss 0.43478 0.43478 vss_resistance 0.43478 0.37851
    vss_capacitance 0.53571 0.53571 out 0.57692 0.57692 all 0.50000 0.50000}

# corners, figures and costs of the study

test wiring-4.1 {the corners are the include's, then the configuration's own} -body {
    lansize::wiring::corners $root signoff/lna.toml
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot ss_hot_passives_low ff_cold_passives_high ss_cold_passives_low ff_hot_low_supply}

test wiring-4.2 {a missing include fails} -body {
    lansize::wiring::corners $root tests/cases/wiring_noinclude.toml
} -returnCodes error -result "[file join $root tests cases wiring_nothere.toml] is missing"

test wiring-4.3 {a corner with no name fails with its line} -body {
    lansize::wiring::corners $root tests/cases/wiring_noname.toml
} -returnCodes error -result "[file join $root tests cases wiring_noname.toml] line 7: a corner with no name"

test wiring-4.4 {the figures that signoff sim printed are read for one bench at one corner} -body {
    set text [readCase wiring_sim.txt]
    list [lansize::wiring::printed $text noise ff_hot] \
        [dict get [lansize::wiring::printed $text ac ff_hot] s11_max_db]
} -result {{nf_db 4.8453} -11.028}

test wiring-4.5 {a corner that signoff sim did not print fails} -body {
    lansize::wiring::printed [readCase wiring_sim.txt] noise ss_hot
} -returnCodes error -result {signoff sim printed no figure of noise at ss_hot}

test wiring-4.6 {a printed figure that is not a number fails} -body {
    lansize::wiring::printed [changedText wiring_sim.txt nf_db=4.8453 nf_db=4.84.53] noise ff_hot
} -returnCodes error -result {signoff sim printed nf_db of noise at ff_hot as '4.84.53', which is not a number}

test wiring-4.7 {a rerun's figures are read from its log} -body {
    list [lansize::wiring::runFigures noise [readCase wiring_noise.out]] \
        [lansize::wiring::runFigures ac [readCase wiring_ac.out]]
} -result {{nf_db 4.8461} {gain_min_db 18.88182 s11_max_db -11.02839}}

test wiring-4.8 {a log with an ngspice error fails although it holds the figure} -body {
    lansize::wiring::runFigures noise [readCase wiring_error.out]
} -returnCodes error -result {ngspice reported: Error: unknown subckt: xdut in out en gs vdd 0 lna}

test wiring-4.9 {a log whose bench names a node that a joined net no longer has fails} -body {
    lansize::wiring::runFigures noise [changedText wiring_noise.out "No. of Data Rows : 1\nnf_db" \
        "No. of Data Rows : 1\nWarning : Nodeset on non-existent node - xdut.s, ignored\nnf_db"]
} -returnCodes error -result {ngspice reported: Warning : Nodeset on non-existent node - xdut.s, ignored}

test wiring-4.10 {a log without a figure fails} -body {
    lansize::wiring::runFigures ac [changedText wiring_ac.out "s11_max_db          =  -1.102839e+01 at=  3.000000e+08\n" ""]
} -returnCodes error -result {figure s11_max_db is missing}

test wiring-4.11 {the unchanged rerun must land within 0.01 dB of the printed figure, on either side} -body {
    set printed {nf_db 4.8453}
    set found {}
    foreach rerun {4.8552 4.8554 4.8354 4.8352} {
        lappend found [catch {lansize::wiring::reproduced noise ff_hot $printed [list nf_db $rerun]}]
    }
    return $found
} -result {0 1 0 1}

test wiring-4.12 {a figure that signoff sim did not print cannot be checked and fails} -body {
    lansize::wiring::reproduced ac ff_hot {gain_min_db 18.882} {gain_min_db 18.88182 s11_max_db -11.02839}
} -returnCodes error -result {signoff sim printed no s11_max_db of ac at ff_hot}

test wiring-4.13 {each net's greatest cost is taken over the corners, whichever comes first} -body {
    set rows [list [row a extracted 4.0 18.0 -11.0] [row a IN 3.8 18.1 -11.5] \
        [row b extracted 4.5 17.0 -10.0] [row b IN 4.1 17.05 -10.3]]
    set costs {}
    foreach order [list $rows [lreverse $rows]] {
        set worst [dict get [lansize::wiring::costs $order] IN]
        lappend costs [lmap figure {nf_db gain_min_db s11_max_db} {
            list [format %.3f [dict get $worst $figure cost]] [dict get $worst $figure corner]
        }]
    }
    return $costs
} -result {{{0.400 b} {0.100 a} {0.500 a}} {{0.400 b} {0.100 a} {0.500 a}}}

test wiring-4.14 {a net without an extracted row at its corner fails} -body {
    lansize::wiring::costs [list [row a extracted 4.0 18.0 -11.0] [row b IN 3.8 18.1 -11.5]]
} -returnCodes error -result {no extracted row at b for net IN}

test wiring-4.15 {a noise figure cost just over 0.3 dB is missed, and one of exactly 0.3 dB or just under is met} -body {
    set text [lansize::wiring::report signoff/lna.toml [list [row a extracted 4.0 18.0 -11.0] \
        [row a IN 3.699 18.0 -11.0] [row a OUT 3.7 18.0 -11.0] [row a VSS 3.701 18.0 -11.0]]]
    lmap net {IN OUT VSS} {
        lrange [regexp -line -inline "^$net +(\\S+) +(\\S+) +(\\S+)" $text] 1 end
    }
} -result {{0.301 a missed} {0.300 a met} {0.299 a met}}

test wiring-4.16 {a net is missed on its worst corner, whichever comes first} -body {
    set rows [list [row a extracted 4.0 18.0 -11.0] [row a IN 3.8 18.0 -11.0] [row a VSS 3.9 18.0 -11.0] \
        [row b extracted 4.5 18.0 -11.0] [row b IN 4.19 18.0 -11.0] [row b VSS 4.25 18.0 -11.0]]
    lmap order [list $rows [lreverse $rows]] {
        lmap {net cost corner} [lansize::wiring::missed $order] {list $net [format %.3f $cost] $corner}
    }
} -result {{{IN 0.310 b}} {{IN 0.310 b}}}

test wiring-4.17 {a corner, a configuration or a job count that cannot be used stops the study before it runs} -body {
    list [lansize wiring signoff/lna.toml -corners nocorner] \
        [lansize wiring signoff/nothere.toml] \
        [lansize wiring signoff/lna.toml -jobs 0] \
        [lansize wiring signoff/lna.toml -jobs 9] \
        [lansize wiring signoff/lna.toml -jobs 8 -corners nocorner] \
        [lansize wiring signoff/lna.toml -jobs 1 -corners nocorner]
} -result [list {1 {lansize: corner nocorner is not a corner of signoff/lna.toml or its include}} \
    [list 1 "lansize: [file join $root signoff nothere.toml] is missing"] \
    {1 {lansize: -jobs must be 1 to 8, not '0'}} {1 {lansize: -jobs must be 1 to 8, not '9'}} \
    {1 {lansize: corner nocorner is not a corner of signoff/lna.toml or its include}} \
    {1 {lansize: corner nocorner is not a corner of signoff/lna.toml or its include}}]

# the study on the divider, with signoff sim stood in for by a script

# runs the study in a folder of its own, with tests/cases/wiring_signoff.tcl first on the path as signoff
proc divider {nets args} {
    set folder [makeDirectory wiring_study-[pid]]
    file copy -force [file join $::cases wiring_study.toml] $folder
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin signoff] w]
    puts $channel "#!/bin/sh\nexec [info nameofexecutable] [file join $::cases wiring_signoff.tcl] \"\$@\""
    close $channel
    file attributes [file join $bin signoff] -permissions 0755

    # only the variables set here are put back, one at a time, since array unset on env leaves
    # the environment that children see out of step with the array
    set saved {}
    foreach {name value} [list PATH $bin:$::env(PATH) {*}$args] {
        if {[info exists ::env($name)]} {
            lappend saved $name [list $::env($name)]
        } else {
            lappend saved $name {}
        }
        set ::env($name) $value
    }
    set progress [open /dev/null w]
    try {
        set result [lansize::wiring::study $folder wiring_study.toml {} $nets 3 $progress]
        list $result [readFile [file join $folder build wiring report.txt]] \
            [lsort [glob -tails -directory [file join $folder build wiring tt noise] *]]
    } finally {
        close $progress
        foreach {name value} $saved {
            if {[llength $value] == 0} {
                unset ::env($name)
            } else {
                set ::env($name) [lindex $value 0]
            }
        }
        removeDirectory wiring_study-[pid]
    }
}

# By hand: the least gains are those of wiring-3.1 (0.47501 at the pole, 0.57692 with OUT stripped,
# 0.5 with all), S11 peaks at 1 MHz on inputs of 2800, 2600 and 2000 ohm, and the noise figure is
# that of the divider's resistors at 27 C and 100 C on a noiseless 50 ohm source, against 290 K.
test wiring-5.1 {the study at two corners gives the hand-calculated figures, and runs all once when it is named} -body {
    lassign [divider {OUT all ALL}] result text folders
    set rows [lmap {-> corner net resistors capacitors nf gain s11} [regexp -all -inline -line \
        {^(tt|ss_hot) +(\S+) +(\S+) +(\S+) +(\S+) +\S+ +(\S+) +\S+ +(\S+)} $text] {
        list $corner $net $resistors $capacitors $nf $gain $s11
    }]
    set missed [lmap {net cost corner} [dict get $result missed] {list $net [format %.3f $cost] $corner}]
    list $rows [regexp -all -inline -line {^(?:OUT|all) .*$} $text] $missed $folders \
        [string equal [dict get $result text]\n $text]
} -match words -result {{{tt extracted - - 17.543 -6.466 -0.310} {tt OUT 2 1 16.235 -4.778 -0.334}
    {tt all 4 1 16.486 -6.021 -0.434} {ss_hot extracted - - 18.474 -6.466 -0.310}
    {ss_hot OUT 2 1 17.160 -4.778 -0.334} {ss_hot all 4 1 17.412 -6.021 -0.434}}
    {{OUT 1.314 ss_hot missed 1.688 tt 0.024 tt} {all 1.062 ss_hot missed 0.445 tt 0.124 tt}}
    {{OUT 1.314 ss_hot} {all 1.062 ss_hot}} {OUT all extracted} 1}

test wiring-5.2 {a rerun that misses signoff's printed noise figure by 0.02 dB stops the study} -body {
    divider OUT WIRING_SIGNOFF_SHIFT 0.02
} -returnCodes error -match regexp -result {^the study stopped: noise (tt|ss_hot) extracted: the rerun of noise at \1 gives nf_db \S+, not signoff's \S+ \(off by -0.0\d+, more than 0.01\)$}

test wiring-5.3 {a net that the netlist does not hold stops the study} -body {
    divider {OUT S}
} -returnCodes error -match glob -result {the study stopped: * S: net S does not occur in *cells.spice}

cleanupTests
