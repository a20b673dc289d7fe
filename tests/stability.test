package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] decks.tcl]
package require lansize::stability 0.1

proc row {rows gigahertz} {
    foreach row $rows {
        if {abs([dict get $row frequency] - $gigahertz * 1e9) < 1.0} {
            return $row
        }
    }
    error "no row at $gigahertz GHz"
}

proc near {value target {tolerance 1e-9}} {
    within $value $target $tolerance
}

proc handRows {} {
    lansize::stability::analyse [lansize::stability::readTouchstone [file join $::cases stability_hand.s2p]]
}

# a copy of a case file with text changes, each a pair that must match
proc changedCase {name copy args} {
    set text [readCase $name]
    foreach {from to} $args {
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} {
            error "$name holds no '$from'"
        }
        set text $changed
    }
    makeFile $text $copy
}

# hand two-ports

test stability-1.1 {a matched 6 dB attenuator is unconditionally stable} -body {
    set row [row [handRows] 0.5]
    list [near [dict get $row k] 2.125] [near [dict get $row delta] 0.25] \
        [near [dict get $row mu] 4.0] [near [dict get $row mu_prime] 4.0] \
        [near [dict get $row ga_db] -6.020599913 1e-8]
} -result {1 1 1 1 1}

test stability-1.2 {the attenuator at 290 K has the noise figure of its loss, and no noise measure} -body {
    set row [row [handRows] 0.5]
    list [near [dict get $row nf_db] 6.020599913 1e-8] [dict get $row nm_db]
} -result {1 {}}

test stability-1.3 {K above 1 with |Delta| above 1 is not stable, and mu says so} -body {
    set row [row [handRows] 2.0]
    list [near [dict get $row k] 1.0833333333] [near [dict get $row delta] 1.5] \
        [near [dict get $row mu] 0.6666666667] [near [dict get $row mu_prime] 0.6666666667]
} -result {1 1 1 1}

test stability-1.4 {a complex bilateral stage takes the conjugate of S11 and S22} -body {
    set row [row [handRows] 0.9]
    list [near [dict get $row k] 1.65625] [near [dict get $row delta] 0.05] \
        [near [dict get $row mu] 1.4285714286] [near [dict get $row mu_prime] 1.2727272727]
} -result {1 1 1 1}

test stability-1.5 {a conditionally stable stage} -body {
    set row [row [handRows] 3.0]
    list [near [dict get $row k] 0.008] [near [dict get $row delta] 0.08] \
        [near [dict get $row mu] 0.3846153846] [near [dict get $row mu_prime] 0.5555555556]
} -result {1 1 1 1}

test stability-1.6 {noise measure from Fmin 2 at 50 ohm and an available gain of 9} -body {
    set row [row [handRows] 2.0]
    list [near [dict get $row nf_db] 3.010299957 1e-8] [near [dict get $row ga_db] 9.5424250944 1e-8] \
        [near [dict get $row nm_db] 3.2735893439 1e-8]
} -result {1 1 1}

test stability-1.7 {an optimum source away from 50 ohm raises the 50 ohm noise figure by Rn/Gs |Ys - Yopt|^2} -body {
    set row [row [handRows] 3.0]
    list [near [dict get $row nf_db] 3.8021124171 1e-8] [near [dict get $row nm_db] 3.9064076993 1e-8]
} -result {1 1}

test stability-1.8 {magnitude and angle in MHz read as real and imaginary parts in GHz} -body {
    set ma [lansize::stability::analyse [lansize::stability::readTouchstone [file join $::cases stability_hand_ma.s2p]]]
    set ri [handRows]
    set same 1
    foreach a $ma b $ri {
        foreach key {frequency k delta mu mu_prime ga_db nf_db} {
            if {![near [dict get $a $key] [dict get $b $key] [expr {1e-9 * max(1.0, abs([dict get $b $key]))}]]} {
                set same "$key differs at [dict get $b frequency] Hz"
            }
        }
    }
    set same
} -result 1

# noise parameters from the port noise currents

test stability-2.1 {the attenuator's noise currents at 290 K give Fmin 4, Rn 46.875 ohm and the optimum at 50 ohm} -body {
    set four [expr {4.0 * 1.380649e-23 * 290.0}]
    set y11 [expr {$four / 30.0}]
    set y21 [expr {-$four / 37.5}]
    set noise [lansize::stability::noiseParameters {{0 0} {0.5 0} {0.5 0} {0 0}} \
        [list [list $y11 0] [list $y21 0] [list $y21 0] [list $y11 0]] 50.0]
    lassign [dict get $noise yopt] gopt bopt
    list [near [dict get $noise fmin] 4.0] [near [dict get $noise rn] 46.875 1e-6] \
        [near $gopt 0.02 1e-12] [near $bopt 0.0 1e-12]
} -result {1 1 1 1}

test stability-2.2 {noise parameters agree with ngspice's own at 60 C and with a noise analysis from a 290 K source} -body {
    lassign [runBenchCase stability_correlated.sp] output folder
    set ngspice [figures $output {nfmin_db rn_ohm sopt_re sopt_im}]
    set record [lindex [lansize::stability::joinRuns [list [file join $folder point.s2p] [file join $folder point_cy.txt]]] 0]
    removeDirectory [file tail $folder]
    lassign [runBenchCase stability_correlated_noise.sp] output folder
    removeDirectory [file tail $folder]
    set nf [dict get [figures $output nf_db] nf_db]

    # ngspice refers its figures to the circuit's own temperature
    set ratio [expr {333.15 / 290.0}]
    set gamma [lansize::stability::Gamma [dict get $record yopt] 50.0]
    set rows [lansize::stability::analyse [list $record]]
    list [near [expr {10.0 * log10(1.0 + ([dict get $record fmin] - 1.0) / $ratio)}] [dict get $ngspice nfmin_db] 1e-5] \
        [near [expr {[dict get $record rn] / $ratio}] [dict get $ngspice rn_ohm] 1e-4] \
        [near [lindex $gamma 0] [dict get $ngspice sopt_re] 1e-6] [near [lindex $gamma 1] [dict get $ngspice sopt_im] 1e-6] \
        [near [dict get [lindex $rows 0] nf_db] $nf 1e-5]
} -result {1 1 1 1 1}

# the least mu

test stability-3.1 {the least mu is found with the deeper dip first} -body {
    set rows {
        {frequency 1e6 mu 1.10 k 5 delta 0.1}
        {frequency 1e9 mu 1.50 k 3 delta 0.2}
        {frequency 2e10 mu 1.20 k 2 delta 0.3}
    }
    dict get [lansize::stability::least $rows mu] frequency
} -result 1e6

test stability-3.2 {the least mu is found with the deeper dip last} -body {
    set rows {
        {frequency 1e6 mu 1.20 k 5 delta 0.1}
        {frequency 1e9 mu 1.50 k 3 delta 0.2}
        {frequency 2e10 mu 1.10 k 2 delta 0.3}
    }
    dict get [lansize::stability::least $rows mu] frequency
} -result 2e10

test stability-3.3 {the figures name K and |Delta| at the least mu} -body {
    set figures [lansize::stability::figures [handRows] 0.9e9]
    list [near [dict get $figures mu_min] 0.3846153846] [dict get $figures f_mu_min_hz] \
        [near [dict get $figures k_at_mu_min] 0.008] [near [dict get $figures delta_at_mu_min] 0.08] \
        [near [dict get $figures mu_prime_min] 0.5555555556] [near [dict get $figures noise_measure_db] 3.6068775576 1e-8]
} -result {1 3000000000.0 1 1 1 1}

test stability-3.4 {no frequency to judge fails} -body {
    lansize::stability::least {} mu
} -returnCodes error -result {no frequency to judge}

test stability-3.5 {a noise measure at a frequency outside the sweep fails} -body {
    lansize::stability::figures [handRows] 1.0e9
} -returnCodes error -result {no point at 1e+09 Hz for the noise measure}

test stability-3.6 {a noise measure where the available gain is below 1 fails} -body {
    lansize::stability::figures [handRows] 0.5e9
} -returnCodes error -result {the available gain at 5e+08 Hz is below 1, so the noise measure is not defined}

test stability-3.7 {a unilateral two-port has no K} -body {
    lansize::stability::analyse {{frequency 1e9 s {{0 0} {2 0} {0 0} {0 0}} fmin 2 rn 25 yopt {0.02 0}}}
} -returnCodes error -result {the two-port is unilateral at 1e+09 Hz, so K is not defined}

# runs without noise, as a mismatch sample's

test stability-5.1 {a file without noise reads when none is expected, and gives stability figures only} -body {
    set text [readCase stability_hand.s2p]
    set path [makeFile [string range $text 0 [string first "! noise" $text]-1] quiet.s2p]
    set rows [lansize::stability::analyse [lansize::stability::readTouchstone $path 0]]
    set row [row $rows 0.9]
    set figures [lansize::stability::figures $rows ""]
    list [near [dict get $row mu] 1.4285714286] [dict get $row nf_db] [dict get $row nm_db] \
        [lsort [dict keys $figures]]
} -result {1 {} {} {delta_at_mu_min f_mu_min_hz k_at_mu_min mu_min mu_prime_min}}

test stability-5.2 {a noise block where none is expected fails} -body {
    lansize::stability::readTouchstone [file join $::cases stability_hand.s2p] 0
} -returnCodes error -match glob -result {*stability_hand.s2p has a noise block where none is expected}

test stability-5.3 {a noise measure asked of a run without noise fails} -body {
    set text [readCase stability_hand.s2p]
    set path [makeFile [string range $text 0 [string first "! noise" $text]-1] quiet.s2p]
    lansize::stability::figures [lansize::stability::analyse [lansize::stability::readTouchstone $path 0]] 0.9e9
} -returnCodes error -result {no noise parameters at 9e+08 Hz for the noise measure}

test stability-5.4 {runs joined with and without noise cannot be written as one file} -body {
    set s2p [makeFile "# Hz S RI R 50\n1e6 0 0 0.5 0 0.5 0 0 0\n" one.s2p]
    set other [makeFile "# Hz S RI R 50\n2e6 0 0 0.5 0 0.5 0 0 0\n" other.s2p]
    set four [expr {4.0 * 1.380649e-23 * 290.0}]
    set cy [makeFile " 2e6 [expr {$four / 30.0}] 0 2e6 [expr {-$four / 37.5}] 0 2e6 [expr {-$four / 37.5}] 0 2e6 [expr {$four / 30.0}] 0\n" other_cy.txt]
    set records [lansize::stability::joinRuns [list $s2p "" $other $cy]]
    lansize::stability::writeTouchstone [file join [temporaryDirectory] mixed.s2p] $records {}
} -returnCodes error -match glob -result {*mixed.s2p would hold noise parameters at some frequencies only}

# bad files

test stability-4.1 {a missing Touchstone file fails} -body {
    lansize::stability::readTouchstone [file join [temporaryDirectory] absent.s2p]
} -returnCodes error -match glob -result {*absent.s2p is missing}

test stability-4.2 {an empty Touchstone file fails} -body {
    lansize::stability::readTouchstone [makeFile "" empty.s2p]
} -returnCodes error -match glob -result {*empty.s2p is empty}

test stability-4.3 {a garbled number fails, naming its line} -body {
    lansize::stability::readTouchstone [changedCase stability_hand.s2p garbled.s2p "2.0 0.0 0.0 3.0" "2.0 0.0 0.0 3.0x"]
} -returnCodes error -match glob -result {*garbled.s2p line 6 holds '3.0x', which is not a number*}

test stability-4.4 {an S row cut short fails} -body {
    lansize::stability::readTouchstone [changedCase stability_hand.s2p short.s2p "3.0 0.8 0.0 4.0 0.0 0.1 0.0 0.6 0.0" "3.0 0.8 0.0 4.0 0.0 0.1 0.0 0.6"]
} -returnCodes error -match glob -result {*short.s2p line 7 has 8 fields, not 9*}

test stability-4.5 {a file without its noise block fails} -body {
    set text [readCase stability_hand.s2p]
    lansize::stability::readTouchstone [makeFile [string range $text 0 [string first "! noise" $text]-1] nonoise.s2p]
} -returnCodes error -match glob -result {*nonoise.s2p holds 4 frequencies of S-parameters and 0 of noise}

test stability-4.6 {a noise block short of a frequency fails} -body {
    lansize::stability::readTouchstone [changedCase stability_hand.s2p noiseshort.s2p "3.0 3.010299957 0.5 90.0 0.5\n" ""]
} -returnCodes error -match glob -result {*noiseshort.s2p holds 4 frequencies of S-parameters and 3 of noise}

test stability-4.7 {noise at another frequency than the S-parameters fails} -body {
    lansize::stability::readTouchstone [changedCase stability_hand.s2p noiseoff.s2p "2.0 3.010299957" "2.5 3.010299957"]
} -returnCodes error -match glob -result {*noiseoff.s2p has noise at 2.5e+09 Hz where its S-parameters have 2e+09 Hz}

test stability-4.8 {a reference other than 50 ohm fails} -body {
    lansize::stability::readTouchstone [changedCase stability_hand.s2p ohm75.s2p "R 50" "R 75"]
} -returnCodes error -match glob -result {*ohm75.s2p line 3 is not an option line for S-parameters against 50 ohm*}

test stability-4.9 {data before the option line fails} -body {
    lansize::stability::readTouchstone [changedCase stability_hand.s2p nooption.s2p "# GHz S RI R 50\n" ""]
} -returnCodes error -match glob -result {*nooption.s2p line 3 comes before the option line}

test stability-4.10 {a Cy row short of a column fails} -body {
    lansize::stability::readCy [makeFile " 1.0e6 1e-22 0 1.0e6 1e-23 0 1.0e6 1e-23 0 1.0e6 1e-21\n" shortcy.txt]
} -returnCodes error -match glob -result {*shortcy.txt line 1 has 11 fields, not 12*}

test stability-4.11 {S-parameters and noise currents of unequal length fail} -body {
    set s2p [makeFile "# Hz S RI R 50\n1e6 0 0 0.5 0 0.5 0 0 0\n2e6 0 0 0.5 0 0.5 0 0 0\n" two.s2p]
    set cy [makeFile " 1e6 1e-22 0 1e6 -1e-22 0 1e6 -1e-22 0 1e6 1e-22 0\n" one_cy.txt]
    lansize::stability::joinRuns [list $s2p $cy]
} -returnCodes error -match glob -result {*two.s2p holds 2 frequencies and *one_cy.txt 1}

test stability-4.12 {a frequency that does not rise fails} -body {
    lansize::stability::readWrs2p [makeFile "# Hz S RI R 50\n2e6 0 0 0.5 0 0.5 0 0 0\n2e6 0 0 0.5 0 0.5 0 0 0\n" flat.s2p]
} -returnCodes error -match glob -result {*flat.s2p does not rise in frequency at 2e+06 Hz}

cleanupTests
