package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lansize::reading 0.1
namespace import lansize::reading::*

set cases [file join $root tests cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc readCase {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# the case takes the noise bench's own control block, so the formula under test is the bench's
proc benchControl {} {
    set channel [open [file join $::root benches noise.sp]]
    set text [read $channel]
    close $channel
    if {![regexp {\n(\.control\n.*?\n\.endc\n)} $text -> block]} {
        error "benches/noise.sp has no .control block"
    }
    return $block
}

# each deck runs in a folder of its own, so that no .spiceinit or earlier output is picked up
proc runDeck {name} {
    set folder [makeDirectory [file rootname $name]-[pid]]
    set deck [string map [list "\n.end\n" "\n[benchControl]\n.end\n"] [readCase $name]]
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $name 2>@1
    } finally {
        cd $here
        removeDirectory [file tail $folder]
    }
}

customMatch within {apply {{expected actual} {within $actual {*}$expected}}}

# reference deck
test nf-1.1 {matched 50 ohm shunt at 100 C from a 290 K source} -body {
    dict get [figures [runDeck nf_shunt_100c.sp] nf_db] nf_db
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
