package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc case {name} {
    file join $::cases $name
}


# check
test lansize-1.1 {the default spec reads clean} -body {
    lassign [lansize check [file join $root specs lna.tcl]] status output
    list $status [regexp -line {^idd_max\s+0\.006$} $output] [regexp -line {^corners\s+tt tt_cold} $output]
} -result {0 1 1}

test lansize-1.2 {the default spec agrees with the locked limits} -body {
    lassign [lansize check [file join $root specs lna.tcl] -limits [file join $root signoff lna.limits.toml]] \
        status output
    list $status [string match "*agrees with*lna.limits.toml" $output]
} -result {0 1}

test lansize-1.3 {a kit that is not on this machine} -body {
    lassign [lansize check [variant spec_nokit.tcl "kit sky130A" "kit nokit"]] status output
    list $status [string match "lansize: *spec_nokit.tcl: key kit: nokit is not a kit under PDK_ROOT" $output]
} -result {1 1}

test lansize-1.4 {a missing key} -body {
    lassign [lansize check [variant spec_no_vdd.tcl "vdd 1.8 \\\n" ""]] status output
    list $status [string match "lansize: *spec_no_vdd.tcl: key vdd: missing" $output]
} -result {1 1}

test lansize-1.5 {limits without the band} -body {
    lassign [lansize check [file join $root specs lna.tcl] -limits [case limits_noband.toml]] status output
    list $status [string match "*band: the about text of row gain has no 'X to Y GHz'*" $output]
} -result {1 1}

test lansize-1.6 {a limits file that cannot be parsed} -body {
    lassign [lansize check [file join $root specs lna.tcl] -limits [case limits_unparsed.toml]] status output
    list $status [string match "lansize: *limits_unparsed.toml*line *cannot be parsed*" $output]
} -result {1 1}

# cascade
test lansize-2.1 {tag receiver budget with its channel} -body {
    lassign [lansize cascade [file join $root specs tag_receiver.tcl] -bandwidth 250e3 -snr 10] status output
    list $status [regexp -line {^lna\s+4\.90\s+16\.2\s} $output] \
        [regexp -line {^sensitivity -?\d+\.\d dBm at 10\.0 dB SNR$} $output]
} -result {0 1 1}

test lansize-2.2 {an empty stage list} -body {
    lansize cascade [case stages_empty.tcl]
} -match glob -result {1 {lansize: *stages_empty.tcl: stage list is empty}}

test lansize-2.3 {a garbled stage figure} -body {
    lansize cascade [case stages_garbled.tcl]
} -match glob -result {1 {lansize: *stages_garbled.tcl: stage 2 (mixer): key nf_db is not a number: 8,0}}

test lansize-2.4 {a missing stage file} -body {
    lansize cascade [case stages_none.tcl]
} -match glob -result {1 {lansize: *stages_none.tcl: cannot be read: *}}

test lansize-2.5 {a stage file that never ends} -body {
    lansize cascade [case spec_endless.tcl]
} -match glob -result {1 {lansize: *spec_endless.tcl: script error: command count limit exceeded}}

# usage
test lansize-3.1 {usage errors} -body {
    lmap line {{} check {size specs/lna.tcl -netlist} {check specs/lna.tcl -limits}
            {check specs/lna.tcl -samples 3} {cascade specs/tag_receiver.tcl -snr}} {
        lindex [lansize {*}$line] 0
    }
} -result {2 2 2 2 2 2}

cleanupTests
