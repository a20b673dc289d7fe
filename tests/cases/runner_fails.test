package require tcltest 2.5
namespace import tcltest::*

test fails-1.1 {one and one} -body {expr {1 + 1}} -result 3

cleanupTests
