package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# each file runs in a tclsh of its own and reports through tcltest's totals line
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output
    puts $output

    set totals {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {[regexp -line $totals $output -> filePassed fileSkipped fileFailed]} {
        incr passed $filePassed
        incr skipped $fileSkipped
        incr failed $fileFailed
    } else {
        puts "$name: stopped before its totals, counted as one failure"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"

# a run with no test at all is a failure too
exit [expr {$failed > 0 || $passed == 0}]
