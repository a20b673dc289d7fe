package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set missed 0

# listed misses
set pending [file join $root signoff pending]
if {[catch {
    set channel [open $pending]
    try {read $channel} finally {close $channel}
} text]} {
    puts "signoff/pending cannot be read: $text"
    exit 2
}
set listed [dict create]
foreach line [split $text \n] {
    # the wildcard row is the locked permit for such rows and names no file
    if {[regexp {^lansize:miss:(\S+)} $line -> path] && ![regexp {[*?\[]} $path]} {
        dict set listed $path clean
    }
}

# each file runs in a tclsh of its own and reports through tcltest's totals line
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set path [file join [file tail $here] [file tail $file]]
    catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output
    puts $output

    set totals {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {[regexp -line $totals $output -> filePassed fileSkipped fileFailed]} {
        incr passed $filePassed
    } else {
        puts "$path: stopped before its totals, counted as one failure"
        set fileSkipped 0
        set fileFailed 1
    }

    # tests that -match or -skip left out are counted as skipped too, but only a constraint means a test cannot run
    set unrun $fileSkipped
    if {[llength $argv] > 0} {
        set unrun 0
        set table {Number of tests skipped for each constraint:\n((?:\t\d+\t[^\n]*\n?)+)}
        if {[regexp $table $output -> rows]} {
            foreach {-> count constraint} [regexp -all -inline -line {^\t(\d+)\t(.*)$} $rows] {
                if {![string match userSpecified* $constraint]} {
                    incr unrun $count
                }
            }
        }
    }

    if {[dict exists $listed $path]} {
        set fileMissed [expr {$fileFailed + $unrun}]
        incr missed $fileMissed
        if {$fileMissed > 0} {
            puts "$path: $fileFailed failed and $unrun skipped, listed misses on signoff/pending"
            dict set listed $path missed
        } elseif {$fileSkipped > $unrun} {
            dict set listed $path unjudged
        }
        continue
    }

    incr failed $fileFailed
    if {$unrun > 0} {
        puts "$path: $unrun skipped, counted as failed because a test that cannot run fails unless its file is listed on signoff/pending"
        incr failed $unrun
    }
}

# a row with nothing under it must be removed
dict for {path state} $listed {
    if {$state eq "clean"} {
        puts "$path: listed on signoff/pending, but nothing under it failed or skipped, so its row must be removed"
        incr failed
    }
}

if {$missed > 0} {
    puts "$missed listed on signoff/pending"
}
puts "$passed passed, $failed failed"

# a run with no test at all is a failure too
exit [expr {$failed > 0 || $passed == 0}]
