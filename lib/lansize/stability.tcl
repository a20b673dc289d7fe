package require Tcl 8.6
package require lansize::complex 0.1
package provide lansize::stability 0.1

namespace eval lansize::stability {
    namespace export fileText readWrs2p readCy noiseParameters joinRuns writeTouchstone readTouchstone analyse least figures
    namespace import ::lansize::complex::*
    variable boltzmann 1.380649e-23
    # noise parameters are referred to the standard source temperature, as the noise bench's figure is
    variable reference 290.0
}

# text of a file that must exist and hold something
proc lansize::stability::fileText {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# every field a finite decimal number
proc lansize::stability::Numbers {path index line fields count} {
    if {[llength $fields] != $count} {
        error "$path line $index has [llength $fields] fields, not $count: $line"
    }
    foreach field $fields {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
            error "$path line $index holds '$field', which is not a number: $line"
        }
    }
    return [lmap field $fields {scan $field %g}]
}

# a Touchstone option line, which must give S-parameters against 50 ohm
proc lansize::stability::Options {path index line} {
    set words [string tolower [lrange [regexp -all -inline {\S+} $line] 1 end]]
    set scales {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    set unit [lindex $words 0]
    if {![dict exists $scales $unit] || [lrange $words 1 end] ni {{s ri r 50} {s ma r 50}}} {
        error "$path line $index is not an option line for S-parameters against 50 ohm: $line"
    }
    list [dict get $scales $unit] [lindex $words 2]
}

proc lansize::stability::Pair {format first second} {
    if {$format eq "ri"} {
        return [list $first $second]
    }
    set angle [expr {$second * acos(-1) / 180.0}]
    list [expr {$first * cos($angle)}] [expr {$first * sin($angle)}]
}

# the lines of a Touchstone file that hold data, with their line numbers
proc lansize::stability::Lines {path} {
    set lines {}
    set index 0
    foreach line [split [fileText $path] \n] {
        incr index
        set data [string trim [lindex [split $line !] 0]]
        if {$data ne ""} {
            lappend lines $index $data
        }
    }
    return $lines
}

# data lines after the option line, each with its line number, frequency scale and format
proc lansize::stability::DataLines {path} {
    set data {}
    set options ""
    foreach {index line} [Lines $path] {
        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                error "$path line $index is a second option line"
            }
            set options [Options $path $index $line]
            continue
        }
        if {$options eq ""} {
            error "$path line $index comes before the option line"
        }
        lappend data [list $index $line {*}$options]
    }
    if {$options eq ""} {
        error "$path has no option line"
    }
    return $data
}

# one frequency of S-parameters from the nine numbers of its line
proc lansize::stability::SRecord {values scale format} {
    set s {}
    foreach {first second} [lrange $values 1 end] {
        lappend s [Pair $format $first $second]
    }
    dict create frequency [expr {[lindex $values 0] * $scale}] s $s
}

# the two-port file that ngspice's wrs2p writes, one record a frequency
proc lansize::stability::readWrs2p {path} {
    set records {}
    foreach item [DataLines $path] {
        lassign $item index line scale format
        lappend records [SRecord [Numbers $path $index $line [regexp -all -inline {\S+} $line] 9] $scale $format]
    }
    Increasing $path $records
    return $records
}

proc lansize::stability::Increasing {path records} {
    if {[llength $records] == 0} {
        error "$path holds no frequency"
    }
    set last -Inf
    foreach record $records {
        set frequency [dict get $record frequency]
        if {$frequency <= $last} {
            error "$path does not rise in frequency at [format %g $frequency] Hz"
        }
        set last $frequency
    }
}

# short-circuit noise current correlation of the two ports, as ngspice's wrdata writes Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
proc lansize::stability::readCy {path} {
    set rows {}
    set index 0
    foreach line [split [fileText $path] \n] {
        incr index
        if {[string trim $line] eq ""} continue
        set values [Numbers $path $index $line [regexp -all -inline {\S+} $line] 12]
        set frequency [lindex $values 0]
        foreach column {3 6 9} {
            if {abs([lindex $values $column] - $frequency) > 1e-9 * $frequency} {
                error "$path line $index gives two frequencies: $line"
            }
        }
        set cy {}
        foreach column {1 4 7 10} {
            lappend cy [lrange $values $column [expr {$column + 1}]]
        }
        lappend rows [dict create frequency $frequency cy $cy]
    }
    Increasing $path $rows
    return $rows
}

# Y of the two-port from S against a real reference
proc lansize::stability::Admittance {s z0} {
    lassign $s s11 s21 s12 s22
    set one {1.0 0.0}

    # Y = (1 - S)(1 + S)^-1 / z0, written out for two ports
    set a11 [add $one $s11]
    set a22 [add $one $s22]
    set determinant [sub [mul $a11 $a22] [mul $s12 $s21]]
    set inverse [list [div $a22 $determinant "the S to Y conversion"] \
        [div [scale $s21 -1] $determinant] \
        [div [scale $s12 -1] $determinant] \
        [div $a11 $determinant]]
    lassign $inverse i11 i21 i12 i22
    set b11 [sub $one $s11]
    set b22 [sub $one $s22]
    set b12 [scale $s12 -1]
    set b21 [scale $s21 -1]
    set y11 [add [mul $b11 $i11] [mul $b12 $i21]]
    set y12 [add [mul $b11 $i12] [mul $b12 $i22]]
    set y21 [add [mul $b21 $i11] [mul $b22 $i21]]
    set y22 [add [mul $b21 $i12] [mul $b22 $i22]]
    lmap y [list $y11 $y21 $y12 $y22] {scale $y [expr {1.0 / $z0}]}
}

# Fmin, Rn and Yopt at the reference temperature, from S and the port noise currents
proc lansize::stability::noiseParameters {s cy z0} {
    variable boltzmann
    variable reference
    lassign [Admittance $s $z0] y11 y21 y12 y22
    lassign $cy c11 c12 c21 c22

    # chain form: vn = B i2 and in = i1 + D i2, with B = -1/Y21 and D = -Y11/Y21
    set b [div {-1.0 0.0} $y21 "the chain conversion"]
    set d [div [scale $y11 -1] $y21 "the chain conversion"]
    set cvv [mul [mul $b $c22] [conj $b]]
    set cvi [add [mul $b $c21] [mul [mul $b $c22] [conj $d]]]
    set cii [add [add $c11 [mul $c12 [conj $d]]] [add [mul $d $c21] [mul [mul $d $c22] [conj $d]]]]

    set vv [lindex $cvv 0]
    set ii [lindex $cii 0]
    if {$vv <= 0.0} {
        error "the input noise voltage is not positive"
    }
    set four [expr {4.0 * $boltzmann * $reference}]
    set rn [expr {$vv / $four}]
    set bopt [expr {[lindex $cvi 1] / $vv}]
    set square [expr {$ii / $vv - $bopt * $bopt}]
    if {$square < 0.0} {
        error "the noise correlation gives no real optimum source"
    }
    set gopt [expr {sqrt($square)}]
    set fmin [expr {1.0 + 2.0 * $rn * ($gopt + [lindex $cvi 0] / $vv)}]
    dict create fmin $fmin rn $rn yopt [list $gopt $bopt]
}

# one record a frequency from the sp runs, each a pair of wrs2p and Cy files, in rising frequency; an empty Cy path leaves the noise out
proc lansize::stability::joinRuns {runs {z0 50.0}} {
    set records {}
    foreach {s2p cyPath} $runs {
        set sRows [readWrs2p $s2p]
        if {$cyPath eq ""} {
            lappend records {*}$sRows
            continue
        }
        set cyRows [readCy $cyPath]
        if {[llength $sRows] != [llength $cyRows]} {
            error "$s2p holds [llength $sRows] frequencies and $cyPath [llength $cyRows]"
        }
        foreach sRow $sRows cyRow $cyRows {
            set frequency [dict get $sRow frequency]
            if {abs([dict get $cyRow frequency] - $frequency) > 1e-6 * $frequency} {
                error "$s2p and $cyPath differ in frequency at [format %g $frequency] Hz"
            }
            set noise [noiseParameters [dict get $sRow s] [dict get $cyRow cy] $z0]
            lappend records [dict merge $sRow $noise]
        }
    }
    set records [lsort -command {apply {{a b} {
        expr {[dict get $a frequency] < [dict get $b frequency] ? -1 : [dict get $a frequency] > [dict get $b frequency]}
    }}} $records]
    Increasing "the joined runs" $records
    return $records
}

proc lansize::stability::Gamma {y z0} {
    set y0 [list [expr {1.0 / $z0}] 0.0]
    div [sub $y0 $y] [add $y0 $y] "the reflection of the optimum source"
}

proc lansize::stability::Admittance1 {gamma z0} {
    set one {1.0 0.0}
    scale [div [sub $one $gamma] [add $one $gamma] "the optimum source admittance"] [expr {1.0 / $z0}]
}

# a Touchstone 1.1 two-port with its noise block, S in real and imaginary parts
proc lansize::stability::writeTouchstone {path records comments {z0 50.0}} {
    set lines {}
    foreach comment $comments {
        lappend lines "! $comment"
    }
    lappend lines "# Hz S RI R [format %g $z0]"
    foreach record $records {
        set line [format %.9e [dict get $record frequency]]
        foreach pair [dict get $record s] {
            append line [format " %.9e %.9e" {*}$pair]
        }
        lappend lines $line
    }
    set noisy [lmap record $records {dict exists $record fmin}]
    if {1 in $noisy && 0 in $noisy} {
        error "$path would hold noise parameters at some frequencies only"
    }
    if {0 in $noisy} {
        set records {}
    } else {
        lappend lines "! noise: frequency, NFmin (dB), magnitude and angle (deg) of the optimum source reflection, Rn / [format %g $z0]"
    }
    foreach record $records {
        set gamma [Gamma [dict get $record yopt] $z0]
        lappend lines [format "%.9e %.9e %.9e %.9e %.9e" [dict get $record frequency] \
            [expr {10.0 * log10([dict get $record fmin])}] [mag $gamma] \
            [expr {atan2([lindex $gamma 1], [lindex $gamma 0]) * 180.0 / acos(-1)}] \
            [expr {[dict get $record rn] / $z0}]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# a two-port Touchstone file whose noise block covers every frequency of its S block, or which has none when withNoise is 0
proc lansize::stability::readTouchstone {path {withNoise 1}} {
    set records {}
    set noise {}
    set last -Inf
    foreach item [DataLines $path] {
        lassign $item index line scale format
        set fields [regexp -all -inline {\S+} $line]
        set frequency [expr {[lindex [Numbers $path $index $line [lrange $fields 0 0] 1] 0] * $scale}]

        # the noise block starts where the frequency falls back
        if {[llength $noise] == 0 && $frequency > $last} {
            lappend records [SRecord [Numbers $path $index $line $fields 9] $scale $format]
            set last $frequency
            continue
        }
        lassign [Numbers $path $index $line $fields 5] -> nfmin magnitude angle rn
        lappend noise [dict create frequency $frequency fmin [expr {10.0 ** ($nfmin / 10.0)}] \
            gamma [Pair ma $magnitude $angle] rn $rn]
    }
    Increasing $path $records
    if {!$withNoise} {
        if {[llength $noise] > 0} {
            error "$path has a noise block where none is expected"
        }
        return $records
    }
    if {[llength $noise] != [llength $records]} {
        error "$path holds [llength $records] frequencies of S-parameters and [llength $noise] of noise"
    }
    set z0 50.0
    set joined {}
    foreach record $records row $noise {
        set frequency [dict get $record frequency]
        if {abs([dict get $row frequency] - $frequency) > 1e-9 * $frequency} {
            error "$path has noise at [format %g [dict get $row frequency]] Hz where its S-parameters have [format %g $frequency] Hz"
        }
        lappend joined [dict merge $record [dict create fmin [dict get $row fmin] \
            rn [expr {[dict get $row rn] * $z0}] yopt [Admittance1 [dict get $row gamma] $z0]]]
    }
    return $joined
}

# K with |Delta|, mu and mu prime, and the noise measure from a 50 ohm source, at each frequency
proc lansize::stability::analyse {records {z0 50.0}} {
    set rows {}
    foreach record $records {
        lassign [dict get $record s] s11 s21 s12 s22
        set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
        set loop [mag [mul $s12 $s21]]
        if {$loop == 0.0} {
            error "the two-port is unilateral at [format %g [dict get $record frequency]] Hz, so K is not defined"
        }
        set k [expr {(1.0 - [abs2 $s11] - [abs2 $s22] + [abs2 $delta]) / (2.0 * $loop)}]
        set mu [expr {(1.0 - [abs2 $s11]) / ([mag [sub $s22 [mul $delta [conj $s11]]]] + $loop)}]
        set muPrime [expr {(1.0 - [abs2 $s22]) / ([mag [sub $s11 [mul $delta [conj $s22]]]] + $loop)}]

        # available gain and noise factor from a source at the reference impedance
        set available [expr {[abs2 $s21] / (1.0 - [abs2 $s22])}]
        set row [dict create frequency [dict get $record frequency] k $k delta [mag $delta] \
            mu $mu mu_prime $muPrime ga_db [expr {10.0 * log10($available)}] nf_db "" nm_db ""]
        if {[dict exists $record fmin]} {
            set gs [expr {1.0 / $z0}]
            set f [expr {[dict get $record fmin] + [dict get $record rn] / $gs \
                * [abs2 [sub [list $gs 0.0] [dict get $record yopt]]]}]
            dict set row nf_db [expr {10.0 * log10($f)}]
            if {$available > 1.0} {
                dict set row nm_db [expr {10.0 * log10(1.0 + ($f - 1.0) / (1.0 - 1.0 / $available))}]
            }
        }
        lappend rows $row
    }
    return $rows
}

# the row of least value of a key, the first of equal ones
proc lansize::stability::least {rows key} {
    if {[llength $rows] == 0} {
        error "no frequency to judge"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] < [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# the figures that the sp bench prints, with the noise measure at one frequency of the sweep unless noiseHz is empty
proc lansize::stability::figures {rows noiseHz} {
    set worst [least $rows mu]
    set figures [dict create mu_min [dict get $worst mu] f_mu_min_hz [dict get $worst frequency] \
        k_at_mu_min [dict get $worst k] delta_at_mu_min [dict get $worst delta] \
        mu_prime_min [dict get [least $rows mu_prime] mu_prime]]
    if {$noiseHz eq ""} {
        return $figures
    }
    set found {}
    foreach row $rows {
        if {abs([dict get $row frequency] - $noiseHz) <= 1e-6 * $noiseHz} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "no point at [format %g $noiseHz] Hz for the noise measure"
    }
    if {[dict get $found nf_db] eq ""} {
        error "no noise parameters at [format %g $noiseHz] Hz for the noise measure"
    }
    if {[dict get $found nm_db] eq ""} {
        error "the available gain at [format %g $noiseHz] Hz is below 1, so the noise measure is not defined"
    }
    dict set figures noise_measure_db [dict get $found nm_db]
    dict set figures nf_50ohm_db [dict get $found nf_db]
    dict set figures ga_db [dict get $found ga_db]
    return $figures
}
