package require Tcl 8.6
package provide lansize::complex 0.1

# complex numbers are {re im} pairs
namespace eval lansize::complex {
    namespace export add sub mul div abs2 mag conj scale
}

proc lansize::complex::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc lansize::complex::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc lansize::complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc lansize::complex::div {a b {what "a complex quotient"}} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero in $what"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc lansize::complex::abs2 {a} {
    lassign $a re im
    expr {$re * $re + $im * $im}
}

proc lansize::complex::mag {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc lansize::complex::conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc lansize::complex::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}
