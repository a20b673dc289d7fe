package require Tcl 8.6
package provide lansize::network 0.1

namespace eval lansize::network {
    namespace export create conductance capacitance transconductance noise mosfet solve response
    variable boltzmann 1.380649e-23
}

package require lansize::complex 0.1

# complex arithmetic on {re im} pairs
foreach {name target} {Add add Sub sub Mul mul Abs2 abs2} {
    interp alias {} lansize::network::$name {} lansize::complex::$target
}
unset name target

proc lansize::network::Div {a b} {
    lansize::complex::div $a $b "the network solution"
}

# a network holds named nodes (ground is 0) and a list of elements

proc lansize::network::create {nodes} {
    if {"0" in $nodes} {
        error "node 0 is ground and is not listed"
    }
    dict create nodes $nodes elements {} sources {}
}

proc lansize::network::Element {networkVar kind args} {
    upvar 1 $networkVar network
    set nodes [dict get $network nodes]
    foreach node [lrange $args 0 end-1] {
        if {$node ne "0" && $node ni $nodes} {
            error "unknown node $node"
        }
    }
    set value [lindex $args end]
    if {![string is double -strict $value] || $value != $value} {
        error "$kind between [lrange $args 0 end-1] is not a number: $value"
    }
    dict lappend network elements [list $kind {*}$args]
}

proc lansize::network::conductance {networkVar a b value} {
    upvar 1 $networkVar network
    Element network g $a $b $value
}

proc lansize::network::capacitance {networkVar a b value} {
    upvar 1 $networkVar network
    Element network c $a $b $value
}

# current value * (v(p) - v(q)) leaves node a and enters node b
proc lansize::network::transconductance {networkVar a b p q value} {
    upvar 1 $networkVar network
    Element network gm $a $b $p $q $value
}

# a noise current of the given one-sided density (A^2/Hz) between a and b
proc lansize::network::noise {networkVar name a b density} {
    upvar 1 $networkVar network
    if {![string is double -strict $density] || $density < 0} {
        error "noise of $name is not a density: $density"
    }
    foreach node [list $a $b] {
        if {$node ne "0" && $node ni [dict get $network nodes]} {
            error "unknown node $node"
        }
    }
    dict lappend network sources [list $name $a $b $density]
}

# a transistor from its small-signal values: gm gds gmbs cgs cgd cgb cdb csb
proc lansize::network::mosfet {networkVar drain gate source bulk values} {
    upvar 1 $networkVar network
    dict with values {}
    transconductance network $drain $source $gate $source $gm
    transconductance network $drain $source $bulk $source $gmbs
    conductance network $drain $source $gds
    capacitance network $gate $source $cgs
    capacitance network $gate $drain $cgd
    capacitance network $gate $bulk $cgb
    capacitance network $drain $bulk $cdb
    capacitance network $source $bulk $csb
}

# admittance matrix at a frequency

proc lansize::network::Matrix {network frequency} {
    set nodes [dict get $network nodes]
    set size [llength $nodes]
    set index [dict create 0 -1]
    set i 0
    foreach node $nodes {
        dict set index $node $i
        incr i
    }
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach element [dict get $network elements] {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c {
                lassign $element kind a b value
                set y [expr {$kind eq "g" ? [list $value 0.0] : [list 0.0 [expr {$omega * $value}]]}]
                set ia [dict get $index $a]
                set ib [dict get $index $b]
                foreach {r c sign} [list $ia $ia 1 $ib $ib 1 $ia $ib -1 $ib $ia -1] {
                    if {$r < 0 || $c < 0} continue
                    set old [lindex $matrix $r $c]
                    lset matrix $r $c [list [expr {[lindex $old 0] + $sign * [lindex $y 0]}] \
                        [expr {[lindex $old 1] + $sign * [lindex $y 1]}]]
                }
            }
            gm {
                lassign $element kind a b p q value
                set ia [dict get $index $a]
                set ib [dict get $index $b]
                set ip [dict get $index $p]
                set iq [dict get $index $q]
                foreach {r c sign} [list $ia $ip 1 $ia $iq -1 $ib $ip -1 $ib $iq 1] {
                    if {$r < 0 || $c < 0} continue
                    set old [lindex $matrix $r $c]
                    lset matrix $r $c [list [expr {[lindex $old 0] + $sign * $value}] [lindex $old 1]]
                }
            }
        }
    }
    list $matrix $index
}

# Gaussian elimination with partial pivoting, several right-hand sides at once
proc lansize::network::solve {matrix columns} {
    set size [llength $matrix]
    set count [llength $columns]
    set rows {}
    for {set r 0} {$r < $size} {incr r} {
        set row [lindex $matrix $r]
        foreach column $columns {
            lappend row [lindex $column $r]
        }
        lappend rows $row
    }
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        set largest [Abs2 [lindex $rows $k $k]]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set value [Abs2 [lindex $rows $r $k]]
            if {$value > $largest} {
                set best $r
                set largest $value
            }
        }
        if {$largest == 0.0} {
            error "the network is singular at node number $k"
        }
        if {$best != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $best]
            lset rows $best $swap
        }
        set pivot [lindex $rows $k $k]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [Div [lindex $rows $r $k] $pivot]
            if {[Abs2 $factor] == 0.0} continue
            for {set c $k} {$c < $size + $count} {incr c} {
                lset rows $r $c [Sub [lindex $rows $r $c] [Mul $factor [lindex $rows $k $c]]]
            }
        }
    }
    set answers [lrepeat $count [lrepeat $size {0.0 0.0}]]
    for {set j 0} {$j < $count} {incr j} {
        for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
            set sum [lindex $rows $r [expr {$size + $j}]]
            for {set c [expr {$r + 1}]} {$c < $size} {incr c} {
                set sum [Sub $sum [Mul [lindex $rows $r $c] [lindex $answers $j $c]]]
            }
            lset answers $j $r [Div $sum [lindex $rows $r $r]]
        }
    }
    return $answers
}

# Voltage gain from input to output, reflection against the source resistance, and
# noise figure with the source held at 290 K, for a source of resistance source_ohm
# driving node input. The network must not hold the source itself.
proc lansize::network::response {network input output source_ohm frequency} {
    variable boltzmann
    conductance network $input 0 [expr {1.0 / $source_ohm}]
    lassign [Matrix $network $frequency] matrix index
    set size [llength [dict get $network nodes]]
    set in [dict get $index $input]
    set out [dict get $index $output]

    # unit current into the input node, and the transposed network driven at the output,
    # whose node voltages are the transimpedances from every node to the output
    set column [lrepeat $size {0.0 0.0}]
    lset column $in {1.0 0.0}
    set forward [lindex [solve $matrix [list $column]] 0]
    set transposed {}
    for {set c 0} {$c < $size} {incr c} {
        lappend transposed [lmap row $matrix {lindex $row $c}]
    }
    set column [lrepeat $size {0.0 0.0}]
    lset column $out {1.0 0.0}
    set reverse [lindex [solve $transposed [list $column]] 0]

    # the drive is a source of 1 V behind source_ohm, so the unit current is 1/source_ohm of it
    set scale [list [expr {1.0 / $source_ohm}] 0.0]
    set vin [Mul [lindex $forward $in] $scale]
    set vout [Mul [lindex $forward $out] $scale]
    set gain [Div $vout $vin]
    set gamma [Sub [Mul {2.0 0.0} $vin] {1.0 0.0}]

    set sourceNoise [expr {4 * $boltzmann * 290.0 / $source_ohm * [Abs2 [lindex $forward $out]]}]
    set shares {}
    set total 0.0
    foreach source [dict get $network sources] {
        lassign $source name a b density
        set transfer {0.0 0.0}
        if {$a ne "0"} { set transfer [Sub $transfer [lindex $reverse [dict get $index $a]]] }
        if {$b ne "0"} { set transfer [Add $transfer [lindex $reverse [dict get $index $b]]] }
        set part [expr {$density * [Abs2 $transfer]}]
        dict set shares $name [expr {$part / $sourceNoise}]
        set total [expr {$total + $part}]
    }
    dict create \
        gain_db [expr {10 * log10([Abs2 $gain])}] \
        s11_db [expr {10 * log10([Abs2 $gamma])}] \
        nf_db [expr {10 * log10(1 + $total / $sourceNoise)}] \
        shares $shares
}
