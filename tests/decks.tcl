set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lansize::reading 0.1
namespace import lansize::reading::*

set cases [file join $root tests cases]
file mkdir [file join $root build tests]
tcltest::configure -tmpdir [file join $root build tests] {*}$argv

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc readCase {name} {
    readFile [file join $::cases $name]
}

# a case takes the bench's own control block, so the formula under test is the bench's
proc benchControl {bench} {
    set text [readFile [file join $::root benches $bench.sp]]
    if {![regexp {\n(\.control\n.*?\n\.endc\n)} $text -> block]} {
        error "benches/$bench.sp has no .control block"
    }
    return $block
}

# each deck runs in a folder of its own, so that no .spiceinit or earlier output is picked up
proc runDeck {name bench {cards ""}} {
    set folder [tcltest::makeDirectory [file rootname $name]-[pid]]
    set deck [string map [list "\n.end\n" "\n$cards[benchControl $bench]\n.end\n"] [readCase $name]]
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $deck
    close $channel
    try {
        ngspiceIn $folder $name
    } finally {
        tcltest::removeDirectory [file tail $folder]
    }
}

# ngspice on one deck in its folder, with its output checked
proc ngspiceIn {folder name} {
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $name 2>@1]
    } finally {
        cd $here
    }
    checkRun $output
    return $output
}

# a case on the lna cell at schematic level, with one section of the kit's models
proc runCell {name bench section} {
    set cards ".lib \"[modelLibrary]\" $section\n\n[readFile [file join $::root cells lna.spice]]\n"
    runDeck $name $bench $cards
}

# the kit's model library, found from PDK_ROOT alone
proc modelLibrary {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "no model library at $library"
    }
    return $library
}

# ngspice carries on past a bad control line and still exits with 0
proc checkRun {output} {
    set trouble {(?i)^\s*(error|fatal)\y|^\s*warning from checkvalid|failed!$|no such command|simulation\(s\) aborted|unable to open}
    foreach line [split $output \n] {
        if {[regexp $trouble [string trim $line]]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# exit status and output, both streams, of a command that must start
proc commandStatus {name command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "$name did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# of one bin/lansize command line
proc lansize {args} {
    commandStatus bin/lansize [list [info nameofexecutable] [file join $::root bin lansize] {*}$args]
}

# the default spec with changes, each a pair of texts, written where tcltest keeps its files
proc variant {name args} {
    set text [readFile [file join $::root specs lna.tcl]]
    foreach {from to} $args {
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} {
            error "specs/lna.tcl holds no '$from'"
        }
        set text $changed
    }
    makeFile $text $name
}

# bounds on a figure
proc below {value limit} {
    expr {$value < $limit}
}

proc above {value limit} {
    expr {$value > $limit}
}

tcltest::customMatch within {apply {{expected actual} {within $actual {*}$expected}}}
tcltest::customMatch below {apply {{limit actual} {below $actual $limit}}}
tcltest::customMatch above {apply {{limit actual} {above $actual $limit}}}

# a whole bench with cards added and text patches applied, each a pair that must match; the run's folder is kept for the caller
proc runBench {bench folderName cards args} {
    set deck [readFile [file join $::root benches $bench.sp]]
    foreach {from to} $args {
        set changed [string map [list $from $to] $deck]
        if {$changed eq $deck} {
            error "benches/$bench.sp holds no '$from'"
        }
        set deck $changed
    }
    set deck [string map [list "\n.end\n" "\n$cards\n.end\n"] $deck]
    set folder [tcltest::makeDirectory $folderName-[pid]]
    set channel [open [file join $folder $bench.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set output [ngspiceIn $folder $bench.sp]

    # as signoff keeps it, for the bench's post step
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    list $output $folder
}

# a case deck run as it stands, in a folder of its own that the caller removes
proc runBenchCase {name} {
    set folder [tcltest::makeDirectory [file rootname $name]-[pid]]
    file copy [file join $::cases $name] $folder
    list [ngspiceIn $folder $name] $folder
}

# the kit's models at one section, with the cell's netlist, for a whole bench
proc cellCards {section temperature} {
    return ".lib \"[modelLibrary]\" $section\n.param vdd=1.8\n.temp $temperature\n\n[readFile [file join $::root cells lna.spice]]\n"
}
