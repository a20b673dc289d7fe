package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [info script]] helpers.tcl]

test stops-1.1 {one and one} -body {expr {1 + 1}} -result 2

cleanupTests
