package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] decks.tcl]

# OUT sits at 0.9 V behind 1 kohm, so a DC path of R to port 2's 50 ohm moves it by 0.9 V * 1 kohm / (R + 1.05 kohm)
set standIn {
.param vdd=1.8
.param MC_MM_SWITCH=0
.subckt lna IN OUT EN GS VDD VSS
RIN IN VSS 50
RTOP VDD OUT 2k
RBOTTOM OUT VSS 2k
GAIN OUT VSS IN VSS 10m
CFEEDBACK IN OUT 20f
.ends
}

# the stand-in has none of the cell's inner nets
set noNodeset [list [lindex [regexp -inline {\n\.nodeset[^\n]*\n\+[^\n]*\n} [readFile [file join $root benches sp.sp]]] 0] "\n"]

proc standInRun {name args} {
    runBench sp $name $::standIn {*}$::noNodeset {*}$args
}

proc written {folder} {
    lmap name {sweep.s2p sweep_cy.txt band.s2p band_cy.txt top.s2p top_cy.txt} {file exists [file join $folder $name]}
}

# one run of the lna at tt, whose folder each test copies
lassign [runBench sp lna_tt [cellCards tt 27]] lnaOutput lnaFolder

proc lnaCopy {name} {
    set folder [makeDirectory $name-[pid]]
    foreach path [glob -directory $::lnaFolder *] {
        file copy $path $folder
    }
    return $folder
}

# the port check

test sp-1.1 {the bench as written leaves the stand-in's output where it is} -body {
    lassign [standInRun standin] output folder
    list [within [dict get [figures $output vout_shift_mv] vout_shift_mv] 0.0 1e-6] [written $folder]
} -cleanup {
    removeDirectory [file tail $folder]
} -result {1 {1 1 1 1 1 1}}

test sp-1.2 {a DC path that moves the output by 9.5 mV still runs the analysis} -body {
    lassign [standInRun standin_9mv "CBLOCK OUT P2 1m" "RBLOCK OUT P2 93687"] output folder
    list [within [dict get [figures $output vout_shift_mv] vout_shift_mv] 9.5 0.01] [written $folder] \
        [string match "*analysis is not run*" $output]
} -cleanup {
    removeDirectory [file tail $folder]
} -result {1 {1 1 1 1 1 1} 0}

test sp-1.3 {a DC path that moves the output by 10.5 mV leaves the analysis out, and no stability figure is printed} -body {
    lassign [standInRun standin_11mv "CBLOCK OUT P2 1m" "RBLOCK OUT P2 84664"] output folder
    lassign [lansize stability $folder] status message
    list [within [dict get [figures $output vout_shift_mv] vout_shift_mv] 10.5 0.01] [written $folder] \
        [string match "*analysis is not run*" $output] $status [string match "*left out*10.5 mV*" $message] \
        [string match "*mu_min*" $message]
} -cleanup {
    removeDirectory [file tail $folder]
} -result {1 {0 0 0 0 0 0} 1 0 1 0}

test sp-1.6 {a mismatch sample is solved without noise, and prints mu with K and |Delta| but no noise figure} -body {
    lassign [standInRun standin_sample ".csparam mismatch_sample = {MC_MM_SWITCH}" ".csparam mismatch_sample = 1"] output folder
    lassign [lansize stability $folder] status message
    set printed [figures $message {mu_min k_at_mu_min delta_at_mu_min}]
    list [dict get [figures $output noise_parameters] noise_parameters] [written $folder] $status \
        [string match "*noise_measure_db*" $message] [expr {[dict get $printed mu_min] > 1.0}] \
        [string match "*noise*" [readFile [file join $folder lna.s2p]]]
} -cleanup {
    removeDirectory [file tail $folder]
} -result {0.0 {1 0 1 0 1 0} 0 0 1 0}

test sp-1.7 {a log without the noise switch stops the stability step} -body {
    set folder [lnaCopy lna_noswitch]
    set channel [open [file join $folder run.log] w]
    puts $channel "vout_shift_mv = 0.0"
    close $channel
    lansize stability $folder
} -cleanup {
    removeDirectory [file tail $folder]
} -match glob -result {1 {*figure noise_parameters is missing}}

test sp-1.4 {a run without the bench's log stops the stability step} -body {
    set folder [lnaCopy lna_nolog]
    file delete [file join $folder run.log]
    lansize stability $folder
} -cleanup {
    removeDirectory [file tail $folder]
} -match glob -result {1 {*run.log is missing}}

test sp-1.5 {a log without the shift stops the stability step} -body {
    set folder [lnaCopy lna_noshift]
    set channel [open [file join $folder run.log] w]
    puts $channel "vout_v = 1.17"
    close $channel
    lansize stability $folder
} -cleanup {
    removeDirectory [file tail $folder]
} -match glob -result {1 {*figure vout_shift_mv is missing}}

# the lna at tt against the op and noise benches

test sp-2.1 {the sp bench's reference is the op bench's output voltage} -body {
    set sp [figures $lnaOutput {vout_op_v vout_v vout_shift_mv}]
    set op [figures [runCell op_lna_tt.sp op tt] vout_v]
    list [within [dict get $sp vout_op_v] [dict get $op vout_v] 1e-4] [expr {[dict get $sp vout_shift_mv] < 0.1}]
} -result {1 1}

# ngspice's sp analysis carries thermal and shot noise only, so its 50 ohm figure reads the flicker part low
test sp-2.2 {the 50 ohm noise figure from the noise parameters lies within 0.15 dB under the noise bench's} -body {
    set folder [lnaCopy lna_noise]
    lassign [lansize stability $folder] status printed
    set sp [figures $printed {nf_50ohm_db mu_min noise_measure_db}]
    set noise [dict get [figures [runCell noise_lna_tt.sp noise tt] nf_db] nf_db]
    set below [expr {$noise - [dict get $sp nf_50ohm_db]}]
    list $status [expr {$below >= 0.0 && $below <= 0.15}] [expr {[dict get $sp noise_measure_db] > [dict get $sp nf_50ohm_db]}]
} -cleanup {
    removeDirectory [file tail $folder]
} -result {0 1 1}

# the stability step on the lna's own runs

test sp-3.1 {the joined file holds 46 frequencies and their noise, and reads back} -body {
    set folder [lnaCopy lna_join]
    lassign [lansize stability $folder] status printed
    set records [lansize::stability::readTouchstone [file join $folder lna.s2p]]
    list $status [llength $records] [dict get [lindex $records 0] frequency] [dict get [lindex $records end] frequency]
} -setup {
    package require lansize::stability 0.1
} -cleanup {
    removeDirectory [file tail $folder]
} -result {0 46 1000000.0 20000000000.0}

test sp-3.2 {a sweep short of its last row fails} -body {
    set folder [lnaCopy lna_short]
    foreach name {sweep.s2p sweep_cy.txt} {
        set path [file join $folder $name]
        set lines [split [string trimright [readFile $path] \n] \n]
        set channel [open $path w]
        puts $channel [join [lrange $lines 0 end-1] \n]
        close $channel
    }
    lansize stability $folder
} -cleanup {
    removeDirectory [file tail $folder]
} -match glob -result {1 {*hold 45 frequencies from 1e+06 to 2e+10 Hz,*not 46 from 1 MHz to 20 GHz}}

test sp-3.3 {a missing noise file fails} -body {
    set folder [lnaCopy lna_missing]
    file delete [file join $folder top_cy.txt]
    lansize stability $folder
} -cleanup {
    removeDirectory [file tail $folder]
} -match glob -result {1 {*top_cy.txt is missing}}

test sp-3.4 {an empty S-parameter file fails} -body {
    set folder [lnaCopy lna_empty]
    close [open [file join $folder band.s2p] w]
    lansize stability $folder
} -cleanup {
    removeDirectory [file tail $folder]
} -match glob -result {1 {*band.s2p is empty}}

removeDirectory [file tail $lnaFolder]
cleanupTests
