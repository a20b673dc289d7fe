package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# exit status and output, both streams, of tests/skrf_stability.py on one file
proc skrfStability {path} {
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 is not on PATH"
    }
    commandStatus tests/skrf_stability.py [list {*}$python [file join $::root tests skrf_stability.py] $path]
}

# rows of a table under its header, each a dict of numbers, with an empty noise measure where the gain is below 1
proc table {text what} {
    set lines [lmap line [split [string trim $text] \n] {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
    set names {frequency_hz k delta mu mu_prime ga_db nf_db nm_db}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $names} {
        error "$what has no header of $names: [lindex $lines 0]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 7 || [lindex $fields 7] eq "-"} {
            set fields [lrange $fields 0 6]
            lappend fields ""
        }
        if {[llength $fields] != 8} {
            error "$what has a row of [llength $fields] fields: $line"
        }
        set row [dict create]
        foreach name $names field $fields {
            set value [number $field]
            if {$value eq "" && !($name eq "nm_db" && $field eq "")} {
                error "$what holds '$field' under $name: $line"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$what holds no row"
    }
    return $rows
}

# one schematic tt run of benches/sp.sp, as written by
# signoff sim signoff/lna.toml sp --corner tt --schematic --samples 0
proc joined {} {
    if {![info exists ::joined]} {
        set folder [makeDirectory sp_lna_tt-[pid]]
        foreach name {run.log sweep.s2p sweep_cy.txt band.s2p band_cy.txt top.s2p top_cy.txt} {
            file copy -force [file join $::cases sp_lna_tt $name] $folder
        }
        lassign [lansize stability $folder] status output
        if {$status != 0} {
            error "bin/lansize stability failed: $output"
        }
        lassign [skrfStability [file join $folder lna.s2p]] status output
        if {$status != 0} {
            error "tests/skrf_stability.py failed: $output"
        }
        set ::joined [list [table [readFile [file join $folder stability.txt]] stability.txt] \
            [table $output "the scikit-rf table"]]
        removeDirectory [file tail $folder]
    }
    return $::joined
}

# frequencies at which the two tables differ in a figure by more than a tolerance, absolute or as a fraction
proc differences {name tolerance {kind absolute}} {
    lassign [joined] tcl python
    if {[llength $tcl] != [llength $python]} {
        error "stability.txt holds [llength $tcl] rows and the scikit-rf table [llength $python]"
    }
    set found {}
    foreach mine $tcl theirs $python {
        set frequency [dict get $mine frequency_hz]
        set a [dict get $mine $name]
        set b [dict get $theirs $name]
        if {$a eq "" || $b eq ""} {
            if {$a ne $b} {
                lappend found [list $frequency $a $b]
            }
            continue
        }
        set limit $tolerance
        if {$kind eq "fraction"} {
            set limit [expr {$tolerance * abs($b)}]
        }
        if {abs($a - $b) > $limit} {
            lappend found [list $frequency $a $b]
        }
    }
    return $found
}

# scikit-rf itself
test skrf-1.1 {python3 imports scikit-rf} -body {
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 is not on PATH"
    }
    exec {*}$python -c {import skrf; print(skrf.__name__)} 2>@1
} -result skrf

test skrf-1.2 {a two-port with hand values} -body {
    lassign [skrfStability [file join $cases skrf_hand.s2p]] status output
    if {$status != 0} {
        error $output
    }

    # Delta = -0.3, mu = 0.75 / (0.25 + 0.1), mu prime = 0.84 / (0.38 + 0.1), Ga = 100 / 0.84
    # 150 ohm optimum source and Rn 25 ohm: F = 2 + 25 / 112.5 from 50 ohm
    set expected {k 3.4 delta 0.3 mu 2.1428571 mu_prime 1.75 ga_db 20.7572071 nf_db 3.4678749 nm_db 3.4880622}
    set found {}
    foreach row [table $output skrf_hand.s2p] {
        dict for {name value} $expected {
            if {abs([dict get $row $name] - $value) > 1e-6} {
                lappend found [list [dict get $row frequency_hz] $name [dict get $row $name]]
            }
        }
    }
    list [llength [table $output skrf_hand.s2p]] $found
} -result {2 {}}

# the Tcl figures against scikit-rf's on the same lna.s2p
test skrf-2.1 {the same frequencies} -body {
    lassign [joined] tcl python
    set pairs [lmap mine $tcl theirs $python {
        expr {abs([dict get $mine frequency_hz] - [dict get $theirs frequency_hz]) <= 1e-9 * [dict get $mine frequency_hz]}
    }]
    list [llength $tcl] [llength $python] [lsort -unique $pairs]
} -result {46 46 1}

test skrf-2.2 {K within 1e-6 of its value} -body {
    differences k 1e-6 fraction
} -result {}

test skrf-2.3 {|Delta| within 1e-6} -body {
    differences delta 1e-6
} -result {}

test skrf-2.4 {mu within 1e-3} -body {
    differences mu 1e-3
} -result {}

test skrf-2.5 {mu prime within 1e-3} -body {
    differences mu_prime 1e-3
} -result {}

test skrf-2.6 {noise figure from 50 ohm within 1e-3 dB} -body {
    differences nf_db 1e-3
} -result {}

test skrf-2.7 {noise measure within 1e-3 dB, defined at the same frequencies} -body {
    differences nm_db 1e-3
} -result {}

test skrf-2.8 {the noise measure is defined at 0.9 GHz on both sides} -body {
    lmap rows [joined] {
        llength [lmap row $rows {
            if {abs([dict get $row frequency_hz] - 0.9e9) > 1.0 || [dict get $row nm_db] eq ""} continue
            set row
        }]
    }
} -result {1 1}

# files that must not be read
test skrf-3.1 {a missing file} -body {
    skrfStability [file join $cases skrf_missing.s2p]
} -match glob -result {1 {skrf_stability: *skrf_missing.s2p is missing}}

test skrf-3.2 {a file with no noise block} -body {
    skrfStability [file join $cases skrf_no_noise.s2p]
} -match glob -result {1 {skrf_stability: *skrf_no_noise.s2p has no noise block}}

test skrf-3.3 {a garbled number} -body {
    skrfStability [file join $cases skrf_garbled.s2p]
} -match glob -result {1 {skrf_stability: scikit-rf cannot read *skrf_garbled.s2p: ValueError: *'1O'}}

test skrf-3.4 {noise at only one of two frequencies} -body {
    skrfStability [file join $cases skrf_noise_short.s2p]
} -match glob -result {1 {skrf_stability: the noise block of *skrf_noise_short.s2p does not hold exactly the frequencies of its S block}}

cleanupTests
