package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

# the runner in a project tree of its own, with test files from tests/cases and the given pending list
proc runTree {files pending args} {
    set tree [makeDirectory runner-[pid]]
    file mkdir [file join $tree tests] [file join $tree signoff]
    file copy [file join $::root tests all.tcl] [file join $tree tests]
    foreach name $files {
        file copy [file join $::cases runner_$name.test] [file join $tree tests $name.test]
    }
    switch -- $pending {
        missing {}
        folder {file mkdir [file join $tree signoff pending]}
        default {makeFile $pending pending [file join $tree signoff]}
    }

    set status 0
    try {
        if {[catch {exec [info nameofexecutable] [file join $tree tests all.tcl] {*}$args 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
        }
    } finally {
        removeDirectory [file tail $tree]
    }
    return "exit $status\n$output"
}

set permit "lansize:miss:*    an own test case that fails, one row each, named by its path"

# skips
test runner-1.1 {an unlisted skip fails the run and says why} -body {
    runTree {passes skips} ""
} -match glob -result "exit 1\n*tests/skips.test: 1 skipped, counted as failed because a test that cannot run*\n1 passed, 1 failed\n*"

test runner-1.2 {a listed skip is a listed miss} -body {
    runTree {passes skips} "lansize:miss:tests/skips.test    the tool is not installed"
} -match glob -result "exit 0\n*tests/skips.test: 0 failed and 1 skipped, listed misses*\n1 listed on signoff/pending\n1 passed, 0 failed"

test runner-1.3 {the wildcard row lists no file} -body {
    runTree {passes skips} $permit
} -match glob -result "exit 1\n*tests/skips.test: 1 skipped, counted as failed*\n1 passed, 1 failed\n*"

# failures
test runner-2.1 {a failing file fails the run} -body {
    runTree {passes fails} $permit
} -match glob -result "exit 1\n*==== fails-1.1 FAILED*\n1 passed, 1 failed\n*"

test runner-2.2 {a file that stops before its totals fails the run} -body {
    runTree {passes stops} $permit
} -match glob -result "exit 1\n*tests/stops.test: stopped before its totals, counted as one failure\n1 passed, 1 failed\n*"

test runner-2.3 {a listed failure is a listed miss} -body {
    runTree {passes fails} "$permit\nlansize:miss:tests/fails.test    the sum is not mended yet"
} -match glob -result "exit 0\n*tests/fails.test: 1 failed and 0 skipped, listed misses*\n1 listed on signoff/pending\n1 passed, 0 failed"

# rows
test runner-3.1 {a listed file under which nothing fails or skips fails the run} -body {
    runTree {passes} "lansize:miss:tests/passes.test    the sum is not mended yet"
} -match glob -result "exit 1\n*tests/passes.test: listed on signoff/pending, but nothing under it failed or skipped, so its row must be removed\n1 passed, 1 failed\n*"

test runner-3.2 {a row naming no test file fails the run} -body {
    runTree {passes} "lansize:miss:tests/gone.test    the sum is not mended yet"
} -match glob -result "exit 1\n*tests/gone.test: listed on signoff/pending, but nothing under it*\n1 passed, 1 failed\n*"

test runner-3.3 {a missing signoff/pending is an error} -body {
    runTree {passes} missing
} -match glob -result "exit 2\nsignoff/pending cannot be read: *no such file or directory*"

test runner-3.4 {an unreadable signoff/pending is an error} -body {
    runTree {passes} folder
} -match glob -result "exit 2\nsignoff/pending cannot be read: *"

test runner-3.5 {an empty signoff/pending lists nothing} -body {
    runTree {passes} ""
} -match glob -result "exit 0\n*\n1 passed, 0 failed"

# arguments passed on to tcltest
test runner-4.1 {tests that -match leaves out are not failures} -body {
    runTree {passes skips} "" -match passes-*
} -match glob -result "exit 0\n*\n1 passed, 0 failed"

test runner-4.2 {a skip fails a run that -match narrows} -body {
    runTree {passes skips} "" -match *-1.1
} -match glob -result "exit 1\n*tests/skips.test: 1 skipped, counted as failed*\n1 passed, 1 failed\n*"

test runner-4.3 {a listed file that -match leaves out is not judged} -body {
    runTree {passes fails} "lansize:miss:tests/fails.test    the sum is not mended yet" -match passes-*
} -match glob -result "exit 0\n*\n1 passed, 0 failed"

cleanupTests
