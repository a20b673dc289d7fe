package require tcltest 2.5
namespace import tcltest::*

test skips-1.1 {needs a tool that is not installed} -constraints toolInstalled -body {
    expr {1 + 1}
} -result 2

cleanupTests
