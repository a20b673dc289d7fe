package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lansize::reading 0.1
namespace import lansize::reading::*

# numbers that are read
test reading-1.1 {plain, signed and exponent numbers} -body {
    figures "a = 1.23e-05\nb = -9.7\nc = 4\n" {a b c}
} -result {a 1.23e-5 b -9.7 c 4.0}

test reading-1.2 {meas line with its at= field} -body {
    figures "gain_min_db         =  1.441234e+01 at=  3.000000e+08\n" gain_min_db
} -result {gain_min_db 14.41234}

test reading-1.3 {other names and lines are left alone} -body {
    figures "Circuit: lna gain\nnout = nan\nidd_ma = 4.5\nvout_v = garbage 2\n" idd_ma
} -result {idd_ma 4.5}

test reading-1.4 {one value printed twice is read once} -body {
    figures "nf_db = 3.5\nnf_db = 3.50\n" nf_db
} -result {nf_db 3.5}

test reading-1.5 {no spaces around the equals sign} -body {
    figures "nf_db=3.5\n" nf_db
} -result {nf_db 3.5}

# values that are garbled
set number 0
foreach value {nan -nan inf -inf 1e999 3.5.1 {3.5 dB} 3,5 0x10 {} e5 .} {
    test reading-2.[incr number] "garbled value '$value'" -body {
        figures "nf_db = $value\n" nf_db
    } -returnCodes error -match glob -result {figure nf_db is garbled*}
}

# missing and doubled figures
test reading-3.1 {the missing one of several figures is named} -body {
    figures "gain_min_db = 15.2\nnf_db = 3.8\n" {gain_min_db s11_max_db nf_db}
} -returnCodes error -result {figure s11_max_db is missing}

test reading-3.2 {two different values under one name} -body {
    figures "s11_max_db = -12.5\ns11_max_db = -11.0\n" s11_max_db
} -returnCodes error -result {figure s11_max_db is printed twice with different values (-12.5 and -11.0)}

test reading-3.3 {empty output} -body {
    figures "" nf_db
} -returnCodes error -result {figure nf_db is missing}

# tolerance
test reading-4.1 {inside} -body {within 1.05 1.0 0.1} -result 1
test reading-4.2 {outside above} -body {within 1.11 1.0 0.1} -result 0
test reading-4.3 {outside below} -body {within 0.89 1.0 0.1} -result 0
test reading-4.4 {exactly on the edge} -body {within 1.5 1.0 0.5} -result 1

cleanupTests
