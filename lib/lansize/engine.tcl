package require Tcl 8.6
package require lansize::tables 0.1
package require lansize::network 0.1
package provide lansize::engine 0.1

namespace eval lansize::engine {
    namespace export size predict operating_point netlist junctions area floor feedback_cost faults

    variable boltzmann 1.380649e-23

    # Choices of the design procedure, at tt and 27 C unless named. The operating
    # levels are those that leave every device of the signal path in saturation at
    # ss_hot with the margins below.
    variable choices {
        length           0.15
        model_m1         nfet_01v8_lvt
        finger_m1        5
        finger_m2        2.5
        finger_m2c       5
        finger_m3        2.5
        gm_id_m2         17.1
        gm_id_m1         15.6
        gm_id_m2c        14.0
        gm_id_m3         12.6
        headroom_x       0.49
        headroom_out     0.55
        share_m1         0.40
        share_rf         0.33
        iref             52e-6
        replica_m1       2
        replica_m2       2
        replica_m3       1
        switch_share_rb  0.025
        switch_share_rf  0.04
        plate            30
        coupling_plate   16
        coupling_corner  8.8
        nf_allowance     0.63
        gain_allowance   2.7
        s11_margin       1.0
        nf_margin        0.3
        idd_margin       0.2e-3
        m3_tolerance     0.03
        m2_step          8
        band_points      15
        device_height    82.9
    }

    # Source and drain strips of the kit's MOS generator, um. A contacted strip reaches
    # 0.29 past the gate (0.145 to the contact's centre, half the 0.17 contact and the
    # 0.06 surround), and two fingers share an inner strip of the same length. Fingers
    # shorter than the least effective length (min_effl 0.185, 0.19 on the 5 nm grid)
    # are drawn on the pitch of that length, so every strip of a many-finger row grows.
    variable generator {
        strip            0.29
        pitch_length     0.19
        least_width      0.29
    }
}

# kit tables at a corner

proc lansize::engine::Table {model finger length corner} {
    lansize::tables::device $model $finger $length $corner
}

# lookups are kept, because the network asks for the same bias at every frequency
proc lansize::engine::Finger {model finger length corner vgs vds vsb} {
    variable looked
    set key [list $model $finger $length $corner $vgs $vds $vsb]
    if {![info exists looked] || ![dict exists $looked $key]} {
        dict set looked $key [lansize::tables::at [Table $model $finger $length $corner] $vgs $vds $vsb]
    }
    dict get $looked $key
}

# gate-source voltage of a diode-connected finger carrying a current
proc lansize::engine::Diode {model finger length corner current vsb} {
    set table [Table $model $finger $length $corner]
    set vgs 0.7
    for {set i 0} {$i < 30} {incr i} {
        set next [lansize::tables::vgs $table $current [Clamp $vgs 0.3 1.5] $vsb]
        if {abs($next - $vgs) < 1e-6} {
            return $next
        }
        set vgs $next
    }
    return $vgs
}

proc lansize::engine::Clamp {value low high} {
    expr {min($high, max($low, $value))}
}

# resistance of a kit resistor, and the length that gives a resistance

proc lansize::engine::Resistor {model length corner} {
    lansize::tables::resistor $model $length $corner
}

proc lansize::engine::Length {model resistance corner step} {
    set low 0.5
    set high 16.0
    if {$resistance < [Resistor $model $low $corner] || $resistance > [Resistor $model $high $corner]} {
        error "no length of $model gives [format %.4g $resistance] ohm"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Resistor $model $middle $corner] < $resistance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    Round [expr {($low + $high) / 2.0}] $step
}

proc lansize::engine::Round {value step} {
    set steps [expr {round($value / $step)}]
    if {$steps < 1} {
        set steps 1
    }
    expr {double([format %.6f [expr {$steps * $step}]])}
}

# on-resistance of an enable switch in triode
proc lansize::engine::Switch {fingers corner vgs vsb} {
    expr {[lansize::tables::ron nfet_01v8 5 0.15 $corner $vgs $vsb] / $fingers}
}

# drain current of a mirror finger at the mirror's source-gate voltage
proc lansize::engine::Mirror {pmos vsg vsd} {
    dict get [lansize::tables::at $pmos $vsg $vsd 0] id
}

# The reference: RR carries Iref through MR2, MP1 mirrors it into MR1, and MR1 must
# carry the mirrored current at a gate-source voltage of Iref RR. Returns Iref, the
# source-gate voltage of the mirror and the levels of A, B and C.
proc lansize::engine::Reference {design corner vdd} {
    set rr [Resistor res_high_po_0p35 [dict get $design rr] $corner]
    set pmos [Table pfet_01v8_lvt 5 1 $corner]
    set mr1 [Table nfet_01v8_lvt 2 0.15 $corner]
    set mr2 [Table nfet_01v8_lvt 2.5 0.15 $corner]
    set mp1 [dict get $design mp1]
    set mp2 [dict get $design mp2]
    set fingers [expr {2 * [dict get $design mr2]}]
    set low 2e-6
    set high 200e-6
    for {set i 0} {$i < 32} {incr i} {
        set iref [expr {($low + $high) / 2.0}]
        set a [expr {$iref * $rr}]
        set vsg 0.8
        for {set pass 0} {$pass < 4} {incr pass} {
            set vsg [lansize::tables::vgs $pmos [expr {$iref / $mp1}] [Clamp $vsg 0.05 1.5] 0]
        }
        set c [expr {$vdd - $vsg}]
        set b [expr {$a + [lansize::tables::vgs $mr2 [expr {$iref / $fingers}] \
            [Clamp [expr {$c - $a}] 0.3 1.5] [Clamp $a 0 1.05]]}]
        set mirrored [expr {$mp2 * [Mirror $pmos $vsg [Clamp [expr {$vdd - $b}] 0.05 1.5]]}]
        set carried [Current nfet_01v8_lvt 2 0.15 $corner $a $b 0]
        if {$carried > $mirrored} {
            set high $iref
        } else {
            set low $iref
        }
    }
    list $iref $vsg [dict create a $a b $b c $c]
}

# operating point

# Design holds the sizes: m1 m2 m2c m3 r1 rb rf rl rg3 plates msb msf mp3 mp4 rr, the
# fixed fingers and the corner's resistances are looked up here.
proc lansize::engine::operating_point {design corner vdd} {
    variable choices
    dict with choices {}
    set l $length

    lassign [Reference $design $corner $vdd] iref vsg levels
    set pmos [Table pfet_01v8_lvt 5 1 $corner]

    # replicas of M1 over M2, and of M3, each fed by its mirror branch at its own level
    set vb1 [expr {$vdd - 0.3}]
    set vb3 0.77
    for {set pass 0} {$pass < 8} {incr pass} {
        set ib1 [expr {[dict get $design mp3] * [Mirror $pmos $vsg [expr {$vdd - $vb1}]]}]
        set ib3 [expr {[dict get $design mp4] * [Mirror $pmos $vsg [expr {$vdd - $vb3}]]}]
        set mid [Diode nfet_01v8_lvt $finger_m2 $l $corner [expr {$ib1 / $replica_m2}] 0]
        set vb1 [expr {$mid + [Diode $model_m1 $finger_m1 $l $corner [expr {$ib1 / $replica_m1}] $mid]}]
        set vb3 [Diode nfet_01v8 $finger_m3 $l $corner [expr {$ib3 / $replica_m3}] 0]
    }
    set ib2 [expr {[dict get $design mp2] * [Mirror $pmos $vsg [expr {$vdd - [dict get $levels b]}]]}]
    set mirrors [expr {$iref + $ib2 + $ib1 + $ib3}]

    set r1 [Resistor res_high_po_2p85 [dict get $design r1] $corner]
    set rl [Resistor res_high_po_5p73 [dict get $design rl] $corner]
    set rbBody [Resistor res_high_po_2p85 [dict get $design rb] $corner]
    set rfBody [Resistor res_high_po_0p69 [dict get $design rf] $corner]
    set rb [expr {$rbBody + [Switch [dict get $design msb] $corner $vdd 0]}]

    # Newton steps on the levels of S, X, D2 and OUT
    set levels [list 0.65 [expr {$vdd - 0.65}] 0.6 [expr {$vdd - 0.6}]]
    set names {vs vx vd2 vout}
    for {set step 0} {$step < 60} {incr step} {
        set residual [Residual $design $corner $vdd $vb1 $vb3 $r1 $rl $rb $rfBody $levels]
        set size 0.0
        foreach value $residual { set size [expr {max($size, abs($value))}] }
        if {$size < 1e-9} break
        set jacobian {}
        for {set k 0} {$k < 4} {incr k} {
            set moved $levels
            lset moved $k [expr {[lindex $levels $k] + 1e-4}]
            set shifted [Residual $design $corner $vdd $vb1 $vb3 $r1 $rl $rb $rfBody $moved]
            set column {}
            foreach a $shifted b $residual { lappend column [expr {($a - $b) / 1e-4}] }
            lappend jacobian $column
        }
        set matrix {}
        for {set r 0} {$r < 4} {incr r} {
            set row {}
            for {set k 0} {$k < 4} {incr k} { lappend row [list [lindex $jacobian $k $r] 0.0] }
            lappend matrix $row
        }
        set rhs [lmap value $residual { list [expr {-$value}] 0.0 }]
        set delta [lindex [lansize::network::solve $matrix [list $rhs]] 0]
        set largest 0.0
        foreach d $delta { set largest [expr {max($largest, abs([lindex $d 0]))}] }
        set damping [expr {$largest > 0.1 ? 0.1 / $largest : 1.0}]
        set next {}
        foreach value $levels d $delta { lappend next [expr {$value + $damping * [lindex $d 0]}] }
        set levels $next
    }
    if {$size >= 1e-9} {
        error "the operating point at $corner did not converge"
    }
    lassign $levels vs vx vd2 vout
    set rf [expr {$rfBody + [Switch [dict get $design msf] $corner [expr {$vdd - $vs}] $vs]}]

    set bias [dict create \
        m1 [list $model_m1 $finger_m1 [dict get $design m1] [expr {$vb1 - $vs}] [expr {$vx - $vs}] $vs] \
        m2 [list nfet_01v8_lvt $finger_m2 [dict get $design m2] $vs $vd2 0.0] \
        m2c [list nfet_01v8 $finger_m2c [dict get $design m2c] [expr {$vb1 - $vd2}] [expr {$vout - $vd2}] $vd2] \
        m3 [list nfet_01v8 $finger_m3 [dict get $design m3] $vb3 $vout 0.0]]
    set currents {}
    dict for {name device} $bias {
        lassign $device model finger count vgs vds vsb
        dict set currents $name [expr {$count * [dict get [Finger $model $finger $l $corner $vgs $vds $vsb] id]}]
    }
    set irf [expr {($vout - $vs) / $rf}]
    set idd [expr {($vdd - $vx) / $r1 + ($vdd - $vout) / $rl + $mirrors}]
    dict create vs $vs vx $vx vd2 $vd2 vout $vout vb1 $vb1 vb3 $vb3 mid $mid iref $iref \
        bias $bias currents $currents irf $irf idd $idd \
        resistors [dict create r1 $r1 rl $rl rb $rb rf $rf \
            rg3 [Resistor res_high_po_0p35 [dict get $design rg3] $corner]]
}

# currents leaving S, X, D2 and OUT
proc lansize::engine::Residual {design corner vdd vb1 vb3 r1 rl rb rfBody levels} {
    variable choices
    dict with choices {}
    lassign $levels vs vx vd2 vout
    foreach value {vs vx vd2 vout} low {0.05 0.3 0.05 0.3} high {1.05 1.79 1.05 1.79} {
        set $value [Clamp [set $value] $low $high]
    }
    set l $length
    set rf [expr {$rfBody + [Switch [dict get $design msf] $corner [Clamp [expr {$vdd - $vs}] 0.8 1.8] \
        [Clamp $vs 0 1.05]]}]
    set i1 [expr {[dict get $design m1] * [Current $model_m1 $finger_m1 $l $corner \
        [expr {$vb1 - $vs}] [expr {$vx - $vs}] $vs]}]
    set i2 [expr {[dict get $design m2] * [Current nfet_01v8_lvt $finger_m2 $l $corner $vs $vd2 0]}]
    set i2c [expr {[dict get $design m2c] * [Current nfet_01v8 $finger_m2c $l $corner \
        [expr {$vb1 - $vd2}] [expr {$vout - $vd2}] $vd2]}]
    set i3 [expr {[dict get $design m3] * [Current nfet_01v8 $finger_m3 $l $corner $vb3 $vout 0]}]
    set irf [expr {($vout - $vs) / $rf}]
    list \
        [expr {$vs / $rb - $i1 - $irf}] \
        [expr {$i1 - ($vdd - $vx) / $r1}] \
        [expr {$i2 - $i2c}] \
        [expr {$i2c + $i3 + $irf - ($vdd - $vout) / $rl}]
}

# drain current of a finger, with the bias held inside the table's grid and the
# drain voltage below the grid's least value taken as a linear fall to zero
proc lansize::engine::Current {model finger length corner vgs vds vsb} {
    set vgs [Clamp $vgs 0.2 1.3]
    set vsb [Clamp $vsb 0 1.05]
    if {$vds < 0.3} {
        set at [dict get [Finger $model $finger $length $corner $vgs 0.3 $vsb] id]
        return [expr {$at * max($vds, 0.0) / 0.3}]
    }
    dict get [Finger $model $finger $length $corner $vgs [Clamp $vds 0.3 1.5] $vsb] id
}

# small-signal values of a device at its bias, for the whole instance
proc lansize::engine::Device {corner device} {
    variable choices
    lassign $device model finger count vgs vds vsb
    set point [Finger $model $finger [dict get $choices length] $corner $vgs $vds $vsb]
    dict with point {}
    set values [dict create \
        gm [expr {$count * $gm}] gds [expr {$count * $gds}] gmbs [expr {$count * $gmbs}] \
        cgs [expr {$count * $cgs}] cgd [expr {$count * $cgd}] \
        cgb [expr {$count * max(0.0, $cgg - $cgs - $cgd)}] \
        cdb [expr {$count * $cdb}] csb [expr {$count * $cdb}]]
    list $values $gamma $flicker
}

# flicker part at a frequency, interpolated in the logarithm of frequency
proc lansize::engine::Flicker {flicker frequency} {
    set points [lsort -real -stride 2 -index 0 $flicker]
    lassign $points f0 p0
    if {$frequency <= $f0} {
        return [expr {$p0 * $f0 / $frequency}]
    }
    foreach {f1 p1} [lrange $points 2 end] {
        if {$frequency <= $f1} {
            set t [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {exp((1 - $t) * log(max($p0, 1e-12)) + $t * log(max($p1, 1e-12)))}]
        }
        set f0 $f1
        set p0 $p1
    }
    expr {$p0 * $f0 / $frequency}
}

# The small-signal network of the cell with EN and GS high. VDD, VB1 and VB3 are AC
# ground, the last two through their decoupling. Options: extracted (wiring
# allowance), without (a list of parts left out: rf, rf_noise).
proc lansize::engine::Network {design spec op corner frequency args} {
    variable boltzmann
    variable choices
    set options [dict merge {without {}} $args]
    set without [dict get $options without]
    set temperature [expr {[dict get [lansize::tables::corner $corner] temp] + 273.15}]
    set four [expr {4 * $boltzmann * $temperature}]
    set resistors [dict get $op resistors]

    set network [lansize::network::create {IN S X G3 D2 OUT VB1}]
    lansize::network::capacitance network IN S [expr {[dict get $design plates] / 2 * [Position $corner]}]
    set coupling [dict get $choices coupling_plate]
    lansize::network::capacitance network X G3 [lansize::tables::mim cap_mim_m3_2 $coupling $coupling $corner]
    lansize::network::capacitance network OUT 0 [dict get $spec load_farad]

    foreach {name a b} {rb S 0 r1 X 0 rl OUT 0 rg3 G3 0 rf OUT S} {
        if {$name eq "rf" && "rf" in $without} continue
        set r [dict get $resistors $name]
        lansize::network::conductance network $a $b [expr {1.0 / $r}]
        if {$name eq "rf" && "rf_noise" in $without} continue
        lansize::network::noise network $name $a $b [expr {$four / $r}]
    }

    # VB1 is held by its decoupling and the replica stack only, so the gates of M1 and
    # M2C carry part of the swing of OUT back into the common-gate device
    lansize::network::capacitance network VB1 0 [Decoupling $corner [dict get $design cb1]]
    lassign [Replica $op $corner] conductance gamma
    lansize::network::conductance network VB1 0 $conductance
    lansize::network::noise network replica VB1 0 [expr {$four * $gamma * $conductance}]

    set terminals {m1 {X VB1 S} m2 {D2 S 0} m2c {OUT VB1 D2} m3 {OUT G3 0}}
    dict for {name device} [dict get $op bias] {
        lassign [Device $corner $device] values gamma flicker
        lassign [dict get $terminals $name] drain gate source
        lansize::network::mosfet network $drain $gate $source 0 $values
        set density [expr {$four * $gamma * [dict get $values gm] * (1 + [Flicker $flicker $frequency])}]
        lansize::network::noise network $name $drain $source $density
    }

    # the gain step's switch, open, loads OUT through the accumulation capacitor
    set off [Finger nfet_01v8 5 0.15 $corner 0.2 0.3 0]
    lansize::network::capacitance network OUT 0 [expr {[dict get $design mst] \
        * ([dict get $off cdb] + [dict get $off cgd])}]
    return $network
}

# decoupling plate of a bias net, a square cap_mim_m3_2 to VSS
proc lansize::engine::Decoupling {corner side} {
    lansize::tables::mim cap_mim_m3_2 $side $side $corner
}

# conductance into VB1 of the replica stack, MB1 over the diode MB2, and its noise
proc lansize::engine::Replica {op corner} {
    variable choices
    dict with choices {}
    set vb1 [dict get $op vb1]
    set mid [dict get $op mid]
    set top [Finger $model_m1 $finger_m1 $length $corner [expr {$vb1 - $mid}] [expr {$vb1 - $mid}] $mid]
    set bottom [Finger nfet_01v8_lvt $finger_m2 $length $corner $mid $mid 0]
    set g1 [expr {$replica_m1 * ([dict get $top gm] + [dict get $top gmbs] + [dict get $top gds])}]
    set g2 [expr {$replica_m2 * ([dict get $bottom gm] + [dict get $bottom gds])}]
    list [expr {1.0 / (1.0 / $g1 + 1.0 / $g2)}] [dict get $top gamma]
}

# predicted figures at a corner
proc lansize::engine::predict {design spec corner args} {
    variable choices
    set vdd [dict get $spec vdd]
    set op [operating_point $design $corner $vdd]
    lassign [dict get $spec band] low high
    set count [dict get $choices band_points]
    set gainMin 1e9
    set s11Max -1e9
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$low + ($high - $low) * $i / ($count - 1.0)}]
        set result [lansize::network::response [Network $design $spec $op $corner $f {*}$args] \
            IN OUT [dict get $spec source_ohm] $f]
        set gainMin [expr {min($gainMin, [dict get $result gain_db])}]
        set s11Max [expr {max($s11Max, [dict get $result s11_db])}]
        if {$i == 0} {
            set s11Low [dict get $result s11_db]
        }
    }
    set f [dict get $spec nf_hz]
    set result [lansize::network::response [Network $design $spec $op $corner $f {*}$args] \
        IN OUT [dict get $spec source_ohm] $f]
    dict create gain_db $gainMin s11_db $s11Max s11_low_db $s11Low nf_db [dict get $result nf_db] \
        idd_ma [expr {1e3 * [dict get $op idd]}] shares [dict get $result shares] op $op
}

# sizing

# gate-source voltage at which a finger reaches a transconductance efficiency
proc lansize::engine::Efficiency {model finger corner target vds vsb} {
    variable choices
    set table [Table $model $finger [dict get $choices length] $corner]
    set low 0.3
    set high 1.3
    set ratio {{vgs} {
        upvar 1 table table vds vds vsb vsb
        set point [lansize::tables::at $table $vgs $vds $vsb]
        expr {[dict get $point gm] / [dict get $point id]}
    }}
    if {[apply $ratio $low] < $target || [apply $ratio $high] > $target} {
        error "$model cannot reach gm/Id [format %.3g $target] 1/V at $corner"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $ratio $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {($low + $high) / 2.0}]
    dict merge [lansize::tables::at $table $vgs $vds $vsb] [dict create vgs $vgs]
}

proc lansize::engine::Corners {spec} {
    set corners [dict get $spec corners]
    if {"tt" ni $corners} {
        error "the spec's corners hold no tt"
    }
    return $corners
}

# The corners where the noise budget is judged are the hot ones, those at the
# greatest temperature of the spec's corners.
proc lansize::engine::Hot {spec} {
    set hottest -1e9
    foreach corner [Corners $spec] {
        set hottest [expr {max($hottest, [dict get [lansize::tables::corner $corner] temp])}]
    }
    lmap corner [Corners $spec] {
        if {[dict get [lansize::tables::corner $corner] temp] == $hottest} { set corner } else continue
    }
}

# capacitance of one position of the input coupling, a cap_mim_m3_1 plate with a
# cap_mim_m3_2 plate stacked over it
proc lansize::engine::Position {corner} {
    set side [dict get $lansize::engine::choices plate]
    expr {[lansize::tables::mim cap_mim_m3_1 $side $side $corner] + [lansize::tables::mim cap_mim_m3_2 $side $side $corner]}
}

# the corners with the least capacitance, where the input coupling is judged
proc lansize::engine::CapacitorLow {spec} {
    set least 1e9
    foreach corner [Corners $spec] {
        set least [expr {min($least, [Position $corner])}]
    }
    lmap corner [Corners $spec] {
        if {[Position $corner] == $least} { set corner } else continue
    }
}


# parts that the procedure does not size: gain step, start-up, enable and decoupling
proc lansize::engine::Fixed {} {
    dict create mp1 4 mp2 4 mr2 12 mst 16 mcs 30 rst 0.51 cb1 30 cb3 18
}

# every size of the cell for a count of M2 and M3 fingers
proc lansize::engine::Derive {spec m2 m3} {
    variable choices
    dict with choices {}
    set vdd [dict get $spec vdd]
    set rs [dict get $spec source_ohm]
    set tt tt
    set design [Fixed]
    dict set design m2 $m2
    dict set design m3 $m3

    # levels: S at the gate of M2, X and OUT the headroom above S and D2
    set point2 [Efficiency nfet_01v8_lvt $finger_m2 $tt $gm_id_m2 0.6 0]
    set vs [dict get $point2 vgs]
    set vx [expr {$vs + $headroom_x}]
    set point1 [Efficiency $model_m1 $finger_m1 $tt $gm_id_m1 $headroom_x [Clamp $vs 0 1.05]]
    set vb1 [expr {$vs + [dict get $point1 vgs]}]
    set i2 [expr {$m2 * [dict get $point2 id]}]
    set point2c [Efficiency nfet_01v8 $finger_m2c $tt $gm_id_m2c $headroom_out [Clamp $vs 0 1.05]]
    set m2c [expr {max(1, int(round($i2 / [dict get $point2c id])))}]
    dict set design m2c $m2c
    set vd2 [expr {$vb1 - [dict get $point2c vgs]}]
    set vout [expr {$vd2 + $headroom_out}]

    # M1 carries its share of the match; R1 loses part of it through the output
    # conductance of M1, so the count is raised by that loss. The count is kept even,
    # because the layout generator drew 15 fingers with a met2 strap of M1 0.16 um
    # from its own wide bar, under the wide-metal spacing of met2.3b.
    set g1 [expr {[dict get $point1 gm] + [dict get $point1 gmbs] + [dict get $point1 gds]}]
    set loss [expr {1 + [dict get $point1 gds] * ($vdd - $vx) / [dict get $point1 id]}]
    set m1 [expr {max(2, 2 * int(round($share_m1 * $loss / ($rs * $g1) / 2.0)))}]
    dict set design m1 $m1
    set i1 [expr {$m1 * [dict get $point1 id]}]
    dict set design r1 [Length res_high_po_2p85 [expr {($vdd - $vx) / $i1}] $tt 0.1]

    # M3 at the level of its replica's gate
    set point3 [Efficiency nfet_01v8 $finger_m3 $tt $gm_id_m3 [Clamp $vout 0.3 1.5] 0]
    set vb3 [dict get $point3 vgs]
    set i3 [expr {$m3 * [dict get $point3 id]}]

    # bias, and the coupling of M3's gate a factor below the band's low edge
    Bias design $spec $vb1 $vb3
    dict set design plates 2
    dict set design rg3 [Length res_high_po_0p35 [expr {$coupling_corner / (2 * acos(-1) \
        * [lindex [dict get $spec band] 0] \
        * [lansize::tables::mim cap_mim_m3_2 $coupling_plate $coupling_plate $tt])}] $tt 0.1]

    # RF takes its share of the match through the gain from S to OUT, which is
    # refined below from the network
    set gain [expr {0.9 * $m2 * [dict get $point2 gm] * 150.0}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set rf [expr {$rs * (1 + $gain) / $share_rf}]
        set irf [expr {($vout - $vs) / $rf}]
        set rb [expr {$vs / ($i1 + $irf)}]
        dict set design rf [Length res_high_po_0p69 $rf $tt 0.1]
        dict set design rl [Length res_high_po_5p73 [expr {($vdd - $vout) / ($i2 + $i3 + $irf)}] $tt 0.1]

        # enable switches, each a small part of the resistor it returns
        set ron [lansize::tables::ron nfet_01v8 5 0.15 $tt $vdd 0]
        dict set design msb [expr {int(ceil($ron / ($switch_share_rb * $rb)))}]
        set ronf [lansize::tables::ron nfet_01v8 5 0.15 $tt [expr {$vdd - $vs}] $vs]
        dict set design msf [expr {int(ceil($ronf / ($switch_share_rf * $rf)))}]
        dict set design rb [Length res_high_po_2p85 [expr {$rb - $ron / [dict get $design msb]}] $tt 0.1]

        set op [operating_point $design $tt $vdd]
        set gain [Gain $design $spec $op $tt]
    }
    return $design
}

# gain from S to OUT at the band's low edge
proc lansize::engine::Gain {design spec op corner} {
    set f [lindex [dict get $spec band] 0]
    set network [Network $design $spec $op $corner $f]
    set result [lansize::network::response $network S OUT [dict get $spec source_ohm] $f]
    expr {pow(10, [dict get $result gain_db] / 20.0)}
}

# replica currents and the reference resistor, so that VB1 and VB3 reach their
# levels at tt
proc lansize::engine::Bias {designVar spec vb1 vb3} {
    upvar 1 $designVar design
    variable choices
    variable biased
    dict with choices {}
    set tt tt
    set key [list $vb1 $vb3 [dict get $spec vdd]]
    if {[info exists biased] && [dict exists $biased $key]} {
        set design [dict merge $design [dict get $biased $key]]
        return
    }
    set vdd [dict get $spec vdd]
    set pmos [Table pfet_01v8_lvt 5 1 $tt]

    # the replica current that gives VB1
    set low 1e-6
    set high 300e-6
    for {set i 0} {$i < 40} {incr i} {
        set ib1 [expr {($low + $high) / 2.0}]
        set mid [Diode nfet_01v8_lvt $finger_m2 $length $tt [expr {$ib1 / $replica_m2}] 0]
        set top [expr {$mid + [Diode $model_m1 $finger_m1 $length $tt [expr {$ib1 / $replica_m1}] [Clamp $mid 0 1.05]]}]
        if {$top > $vb1} {
            set high $ib1
        } else {
            set low $ib1
        }
    }

    # a first RR for the chosen reference, then the count of MP3 at that reference
    set vgs [lansize::tables::vgs [Table nfet_01v8_lvt 2 0.15 $tt] $iref 1.2 0]
    dict set design rr [Length res_high_po_0p35 [expr {$vgs / $iref}] $tt 0.1]
    lassign [Reference $design $tt $vdd] - vsg
    set unit [Mirror $pmos $vsg [expr {$vdd - $vb1}]]
    dict set design mp3 [expr {max(1, int(round($ib1 / $unit)))}]

    # RR again, so that the rounded count still gives the replica current
    set short 0.5
    set long 16.0
    for {set i 0} {$i < 14} {incr i} {
        dict set design rr [expr {($short + $long) / 2.0}]
        lassign [Reference $design $tt $vdd] - vsg
        set fed [expr {[dict get $design mp3] * [Mirror $pmos $vsg [expr {$vdd - $vb1}]]}]
        if {$fed > $ib1} {
            set short [dict get $design rr]
        } else {
            set long [dict get $design rr]
        }
    }
    dict set design rr [Round [dict get $design rr] 0.1]

    # replica of M3 at the density of M3
    lassign [Reference $design $tt $vdd] - vsg
    set ib3 [expr {$replica_m3 * [dict get [lansize::tables::at [Table nfet_01v8 $finger_m3 $length $tt] \
        $vb3 [Clamp $vb3 0.3 1.5] 0] id]}]
    set unit [Mirror $pmos $vsg [expr {$vdd - $vb3}]]
    dict set design mp4 [expr {max(1, int(round($ib3 / $unit)))}]
    dict set biased $key [dict filter $design key mp3 mp4 rr]
}

# netlist

proc lansize::engine::Number {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Source and drain area and perimeter of one finger of a row of fingers, in um2 and
# um. The row is taken as one row of the kit's generator with the source on the even
# strips, so a source strip lies at each end of an even count of fingers and the
# drain keeps the inner strips. Each strip counts its whole outline, as Magic
# extracts it, and the totals are shared out over the fingers because the line's m
# multiplies them back.
proc lansize::engine::junctions {width length fingers} {
    variable generator
    dict with generator {}
    foreach {name value} [list width $width length $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "finger $name '$value' is not a positive number"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "finger count '$fingers' is not a positive whole number"
    }
    if {$width < $least_width} {
        error "finger width $width um is under the contact's [Number $least_width] um, where the generator draws a dogbone"
    }

    set stretch [expr {$fingers > 1 ? max(0.0, $pitch_length - $length) : 0.0}]
    set outer [expr {$strip + $stretch / 2.0}]
    set inner [expr {$strip + $stretch}]
    set drainOuter [expr {$fingers % 2}]
    set drainInner [expr {($fingers + 1) / 2 - $drainOuter}]
    set sourceOuter [expr {2 - $drainOuter}]
    set sourceInner [expr {$fingers / 2 + 1 - $sourceOuter}]
    set areas {}
    set perimeters {}
    foreach {side inners outers} [list d $drainInner $drainOuter s $sourceInner $sourceOuter] {
        dict set areas a$side [expr {$width * ($inners * $inner + $outers * $outer) / $fingers}]
        dict set perimeters p$side [expr {2.0 * ($inners * ($width + $inner) + $outers * ($width + $outer)) / $fingers}]
    }
    dict merge $areas $perimeters
}

# a transistor line with the junctions of its fingers
proc lansize::engine::Mos {name nets model length width fingers} {
    set fingers [expr {int($fingers)}]
    set line "$name $nets sky130_fd_pr__$model L=[Number $length] W=[Number $width]"
    if {$fingers > 1} {
        append line " m=$fingers"
    }
    dict for {key value} [junctions $width $length $fingers] {
        append line " $key=[Number $value]"
    }
    return $line
}

proc lansize::engine::netlist {design command} {
    variable choices
    dict with choices {}
    set lines [list "* lna: generated by $command from lib/lansize/engine.tcl and the kit tables; edit those, not this file" ""]
    lappend lines ".subckt lna IN OUT EN GS VDD VSS" ""
    set plates [dict get $design plates]
    if {$plates < 2 || $plates % 2} {
        error "the input plates must come in pairs, not $plates"
    }
    lappend lines "* input coupling, $plates plates of $plate um stacked in pairs"
    for {set i 1} {$i <= $plates} {incr i 2} {
        lappend lines "XCIN$i S IN sky130_fd_pr__cap_mim_m3_1 W=$plate L=$plate" \
            "XCIN[expr {$i + 1}] IN S sky130_fd_pr__cap_mim_m3_2 W=$plate L=$plate"
    }
    foreach key {r1 rb rf rg3 rl rst rr cb1 cb3} {
        set $key [Number [dict get $design $key]]
    }
    foreach key {m1 msb m2 m2c msf m3 mst mcs mp1 mp2 mp3 mp4 mr2} {
        set $key [dict get $design $key]
    }
    set l $length
    lappend lines "" \
        "* common-gate matching device and its load" \
        [Mos XM1 {X VB1 S VSS} $model_m1 $l $finger_m1 $m1] \
        "XR1 VDD X VSS sky130_fd_pr__res_high_po_2p85 L=$r1" \
        "XRB S SB VSS sky130_fd_pr__res_high_po_2p85 L=$rb" \
        [Mos XMSB {SB EN VSS VSS} nfet_01v8 0.15 5 $msb] \
        "" \
        "* common-source path, gate dc-coupled to S, cascoded from VB1" \
        [Mos XM2 {D2 S VSS VSS} nfet_01v8_lvt $l $finger_m2 $m2] \
        [Mos XM2C {OUT VB1 D2 VSS} nfet_01v8 $l $finger_m2c $m2c] \
        "XRF OUT F VSS sky130_fd_pr__res_high_po_0p69 L=$rf" \
        [Mos XMSF {F EN S VSS} nfet_01v8 0.15 5 $msf] \
        "" \
        "* cancelling path" \
        "XCC3 G3 X sky130_fd_pr__cap_mim_m3_2 W=$coupling_plate L=$coupling_plate" \
        "XRG3 VB3 G3 VSS sky130_fd_pr__res_high_po_0p35 L=$rg3" \
        [Mos XM3 {OUT G3 VSS VSS} nfet_01v8 $l $finger_m3 $m3] \
        "" \
        "* output load" \
        "XRL VDD OUT VSS sky130_fd_pr__res_high_po_5p73 L=$rl" \
        "" \
        "* gain step: accumulation capacitor and resistor across OUT, grounded when GS is low" \
        [Mos XMCS {P OUT P P} pfet_01v8_lvt 2 5 $mcs] \
        "XRST P Q VSS sky130_fd_pr__res_high_po_5p73 L=$rst" \
        [Mos XMST {Q GSB VSS VSS} nfet_01v8 0.15 5 $mst] \
        [Mos XMPG {GSB GS VDD VDD} pfet_01v8_lvt 0.35 2 1] \
        [Mos XMNG {GSB GS VSS VSS} nfet_01v8 0.15 1.5 1] \
        "" \
        "* reference current, a gate-source voltage across RR" \
        [Mos XMR1 {B A VSS VSS} nfet_01v8_lvt 0.15 2 1] \
        "XRR A VSS VSS sky130_fd_pr__res_high_po_0p35 L=$rr" \
        [Mos XMR2 {C B A VSS} nfet_01v8_lvt 0.15 5 $mr2] \
        [Mos XMP1 {C C VDD VDD} pfet_01v8_lvt 1 5 $mp1] \
        [Mos XMP2 {B C VDD VDD} pfet_01v8_lvt 1 5 $mp2] \
        [Mos XMP3 {VB1 C VDD VDD} pfet_01v8_lvt 1 5 $mp3] \
        [Mos XMP4 {VB3 C VDD VDD} pfet_01v8_lvt 1 5 $mp4] \
        "" \
        "* replicas of M1 over M2, and of M3" \
        [Mos XMB1 {VB1 VB1 MID VSS} $model_m1 $l $finger_m1 $replica_m1] \
        [Mos XMB2 {MID MID VSS VSS} nfet_01v8_lvt $l $finger_m2 $replica_m2] \
        [Mos XMB3 {VB3 VB3 VSS VSS} nfet_01v8 $l $finger_m3 $replica_m3] \
        "" \
        "* start-up: pulls the mirror on while B is low" \
        [Mos XMSP {K B VDD VDD} pfet_01v8 1 1.5 1] \
        [Mos XMSN {K B VSS VSS} nfet_01v8 0.15 1.5 1] \
        [Mos XMS {C K T VSS} nfet_01v8 1 1.5 1] \
        [Mos XMSE {T EN VSS VSS} nfet_01v8 0.15 1.5 1] \
        "" \
        "* enable" \
        [Mos XMPI {ENB EN VDD VDD} pfet_01v8_lvt 0.35 2 1] \
        [Mos XMNI {ENB EN VSS VSS} nfet_01v8 0.15 1.5 1] \
        [Mos XMPE {C EN VDD VDD} pfet_01v8_lvt 0.35 1.5 1] \
        [Mos XMNEB {B ENB VSS VSS} nfet_01v8 0.15 1.5 1] \
        [Mos XMNE1 {VB1 ENB VSS VSS} nfet_01v8 0.15 1.5 1] \
        [Mos XMNE3 {VB3 ENB VSS VSS} nfet_01v8 0.15 1.5 1] \
        "" \
        "* bias decoupling" \
        "XCB1 VB1 VSS sky130_fd_pr__cap_mim_m3_2 W=$cb1 L=$cb1" \
        "XCB3 VB3 VSS sky130_fd_pr__cap_mim_m3_2 W=$cb3 L=$cb3" \
        "" \
        ".ends lna"
    return "[join $lines \n]\n"
}

# figures of a design at every corner of the spec, with the allowances for the
# wiring of the drawn cell applied to gain and noise figure
proc lansize::engine::Figures {design spec} {
    variable choices
    set figures {}
    foreach corner [Corners $spec] {
        set p [predict $design $spec $corner]
        dict set figures $corner [dict create \
            gain_db [dict get $p gain_db] nf_db [dict get $p nf_db] s11_db [dict get $p s11_db] \
            idd_ma [dict get $p idd_ma] \
            gain_extracted_db [expr {[dict get $p gain_db] - [dict get $choices gain_allowance]}] \
            nf_extracted_db [expr {[dict get $p nf_db] + [dict get $choices nf_allowance]}]]
    }
    return $figures
}

# the worst value of a figure over the corners, and where
proc lansize::engine::Worst {figures name sense} {
    set worst ""
    set where ""
    dict for {corner values} $figures {
        set value [dict get $values $name]
        if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
            set worst $value
            set where $corner
        }
    }
    list $worst $where
}

# noise figure with the wiring allowance, and supply current, the worst of each over
# the corners given
proc lansize::engine::NoiseAt {design spec corners} {
    variable choices
    set worst -1e9
    set current 0.0
    foreach corner $corners {
        set p [predict $design $spec $corner]
        set worst [expr {max($worst, [dict get $p nf_db])}]
        set current [expr {max($current, [dict get $p idd_ma])}]
    }
    list [expr {$worst + [dict get $choices nf_allowance]}] $current
}

# M3 near the count that cancels the noise of M1, where gm3 R1 = gm2 Z_S
proc lansize::engine::Cancelling {spec m2} {
    set tt tt
    set design [Estimate $spec $m2 1]
    set op [operating_point $design $tt [dict get $spec vdd]]
    set zs [expr {1.0 / (1.0 / [dict get $spec source_ohm] + 1.0 / [dict get $op resistors rb])}]
    set gm2 [dict get [lindex [Device $tt [dict get $op bias m2]] 0] gm]
    set gm3 [dict get [lindex [Device $tt [dict get $op bias m3]] 0] gm]
    set r1 [dict get $op resistors r1]
    expr {max(1, int(round($gm2 * $zs / ($r1 * $gm3))))}
}

# The count of M3 fingers for the least noise figure at tt, searched upward from the
# cancelling count. The minimum is flat, so the least count within m3_tolerance of
# it is taken.
proc lansize::engine::Least {spec m2} {
    variable choices
    set start [Cancelling $spec $m2]
    set figures [dict create]
    set bestNf ""
    for {set m3 $start} {$m3 <= 8 * $start} {incr m3} {
        set nf [dict get [predict [Estimate $spec $m2 $m3] $spec tt] nf_db]
        dict set figures $m3 $nf
        if {$bestNf ne "" && $nf >= $bestNf} break
        set bestNf $nf
    }
    dict for {m3 nf} $figures {
        if {$nf <= $bestNf + [dict get $choices m3_tolerance]} {
            return [list $m3 $start]
        }
    }
}

# a design with the input plates from the reactance of Cin at the band's low edge,
# 0.4 of the source resistance, good enough for the noise figure at nf_hz
proc lansize::engine::Estimate {spec m2 m3} {
    set design [Derive $spec $m2 $m3]
    set low [lindex [dict get $spec band] 0]
    set positions [expr {max(1, int(ceil(1.0 / (2 * acos(-1) * $low * 0.4 \
        * [dict get $spec source_ohm] * [Position tt]))))}]
    dict set design plates [expr {2 * $positions}]
    return $design
}

# The least count of input plates, two a position, that holds the match at the band's
# low edge at the corners with the least capacitance, with s11_margin. Where that count
# breaks the area row, the most plates that fit are taken if they still hold the row itself.
proc lansize::engine::Plates {design spec} {
    variable choices
    set low [lindex [dict get $spec band] 0]
    set row [dict get $spec s11_max_db]
    set target [expr {$row - [dict get $choices s11_margin]}]
    set corners [CapacitorLow $spec]
    set ops [dict create]
    foreach corner $corners {
        dict set ops $corner [operating_point $design $corner [dict get $spec vdd]]
    }
    set fitting ""
    for {set plates 2} {$plates <= 64} {incr plates 2} {
        dict set design plates $plates
        if {[dict get [area $design] area_um2] > [dict get $spec area_max_um2]} break
        set worst -1e9
        foreach corner $corners {
            set network [Network $design $spec [dict get $ops $corner] $corner $low]
            set result [lansize::network::response $network IN OUT [dict get $spec source_ohm] $low]
            set worst [expr {max($worst, [dict get $result s11_db])}]
        }
        if {$worst <= $target} {
            return $plates
        }
        set fitting [list $plates $worst]
    }
    if {$fitting eq ""} {
        error "row area: one position of two input plates already breaks [Number [dict get $spec area_max_um2]] um2"
    }
    lassign $fitting plates worst
    if {$worst > $row} {
        error "row s11: [format %.2f $worst] dB at [Number [expr {$low / 1e9}]] GHz with $plates input plates,\
            the most that the area row allows (at most [Number $row] dB)"
    }
    return $plates
}

# noise figure at the hot corners with the wiring allowance, or an error message
# when the count cannot be sized
proc lansize::engine::Trial {spec m2 ratio} {
    set m3 [expr {max(1, int(round($ratio * $m2)))}]
    if {[catch {
        set design [Estimate $spec $m2 $m3]
        lassign [NoiseAt $design $spec [Hot $spec]] nf idd
    } message]} {
        return [list "" $message ""]
    }
    list $design $nf $idd
}

# The least count of M2 fingers, in steps, that holds the noise figure at the hot
# corners. M3 keeps the ratio to M2 of its least noise figure at a first count, and
# is searched again at the count found.
proc lansize::engine::size {spec} {
    variable choices
    set step [dict get $choices m2_step]
    set limit [expr {[dict get $spec nf_max_db] - [dict get $choices nf_margin]}]
    set idd [expr {1e3 * ([dict get $spec idd_max] - [dict get $choices idd_margin])}]

    # ratio of M3 to M2
    set first [expr {16 * $step}]
    if {[catch {Least $spec $first} found]} {
        error "row nf: $first fingers of M2 cannot be sized: $found"
    }
    set ratio [expr {[lindex $found 0] / double($first)}]

    # doubling, then halving, on the count of M2 fingers
    set low 0
    set high $step
    set best ""
    set bestNf ""
    while 1 {
        lassign [Trial $spec $high $ratio] design nf current
        if {$design ne "" && ($bestNf eq "" || $nf < $bestNf)} {
            set best $high
            set bestNf $nf
        }
        if {$design ne "" && $nf <= $limit} break
        if {$design ne "" && $current > $idd} {
            error "row idd: [format %.2f $current] mA at the hot corners with $high fingers of M2, above\
                [format %.2f $idd] mA ([Number [expr {1e3 * [dict get $spec idd_max]}]] mA less the margin),\
                where the noise figure is still [format %.2f $nf] dB (at most [format %.2f $limit] dB)"
        }
        if {$design eq "" && $high > $first} {
            error "row nf: the noise figure reaches [format %.2f $bestNf] dB at the hot corners with $best\
                fingers of M2 (at most $limit dB), and $high fingers cannot be sized: $nf"
        }
        set low $high
        set high [expr {2 * $high}]
    }
    while {$high - $low > $step} {
        set middle [expr {$step * (($low + $high) / (2 * $step))}]
        lassign [Trial $spec $middle $ratio] design nf
        if {$design ne "" && $nf <= $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # M3 again at the count found, then the input plates
    for {set m2 $high} {$m2 <= $high + 4 * $step} {incr m2 $step} {
        lassign [Least $spec $m2] m3
        set design [Estimate $spec $m2 $m3]
        lassign [NoiseAt $design $spec [Hot $spec]] nf
        if {$nf <= $limit} break
    }
    if {$nf > $limit} {
        error "row nf: [format %.2f $nf] dB at the hot corners with $m2 fingers of M2 and M3 at its\
            least noise figure (at most [format %.2f $limit] dB)"
    }
    dict set design plates [Plates $design $spec]
    set area [dict get [area $design] area_um2]
    if {$area > [dict get $spec area_max_um2]} {
        error "row area: [format %.0f $area] um2 (at most [Number [dict get $spec area_max_um2]] um2)"
    }

    # the current cap comes after the noise figure, because the noise figure sets the current
    set figures [Figures $design $spec]
    lassign [Worst $figures idd_ma max] worst where
    if {$worst > $idd} {
        error "row idd: the least current that holds the noise figure is [format %.2f $worst] mA at $where,\
            above [format %.2f $idd] mA ([Number [expr {1e3 * [dict get $spec idd_max]}]] mA less the margin)"
    }
    lassign [Worst $figures gain_extracted_db min] worst where
    if {$worst < [dict get $spec gain_min_db]} {
        error "row gain: [format %.2f $worst] dB at $where with the wiring allowance (at least [dict get $spec gain_min_db] dB)"
    }
    dict create design $design figures $figures
}

# Area of the cell. The positions of the input plates fill a block of four columns at
# the south edge, and the devices lie in a region of the full width north of it.
proc lansize::engine::area {design} {
    variable choices
    set positions [expr {[dict get $design plates] / 2}]
    set columns 4
    set rows [expr {max(1, int(ceil($positions / double($columns))))}]

    # slot of a 30 um plate of the kit's generator, the gap between slots and the bus over them
    set width [expr {$columns * 31.86 + ($columns - 1) * 1.2}]
    set block [expr {$rows * 30.40 + ($rows - 1) * 1.2 + 4.8}]
    set height [expr {$block + [dict get $choices device_height]}]
    dict create width_um $width height_um $height area_um2 [expr {$width * $height}] \
        columns $columns rows $rows
}

# The common-gate floor, F = 1 + gamma (with its flicker part) of M1 at gm1 = 1/Rs
# and without cancellation, at each hot corner.
proc lansize::engine::floor {design spec} {
    set floors {}
    foreach corner [Hot $spec] {
        set op [operating_point $design $corner [dict get $spec vdd]]
        lassign [Device $corner [dict get $op bias m1]] values gamma flicker
        set excess [expr {$gamma * (1 + [Flicker $flicker [dict get $spec nf_hz]])}]
        dict set floors $corner [expr {10 * log10(1 + $excess)}]
    }
    return $floors
}

# What RF costs at tt: its own noise, and the gain that its load on OUT takes, both
# at the same operating point; and its share of the input conductance.
proc lansize::engine::feedback_cost {design spec} {
    set tt tt
    set op [operating_point $design $tt [dict get $spec vdd]]
    set f [dict get $spec nf_hz]
    set rs [dict get $spec source_ohm]
    set with [lansize::network::response [Network $design $spec $op $tt $f] IN OUT $rs $f]
    set quiet [lansize::network::response [Network $design $spec $op $tt $f without rf_noise] IN OUT $rs $f]
    set open [lansize::network::response [Network $design $spec $op $tt $f without rf] IN OUT $rs $f]
    set gain [Gain $design $spec $op $tt]
    dict create \
        noise_db [expr {[dict get $with nf_db] - [dict get $quiet nf_db]}] \
        load_db [expr {[dict get $open gain_db] - [dict get $with gain_db]}] \
        share [expr {$rs * (1 + $gain) / [dict get $op resistors rf]}] \
        nf_open_db [dict get $open nf_db] nf_db [dict get $with nf_db]
}

# Predicted effect of each planted fault, at the corner where its row is worst. A
# corner where the faulted cell leaves the tables is named and left out.
proc lansize::engine::faults {design spec figures} {
    set result {}
    set halved $design
    set rf [Resistor res_high_po_0p69 [dict get $design rf] tt]
    dict set halved rf [Length res_high_po_0p69 [expr {$rf / 2.0}] tt 0.01]
    set quarter $design
    dict set quarter m1 [expr {max(1, [dict get $design m1] / 4)}]
    foreach {name changed} [list rf_halved $halved cg_quarter $quarter] {
        set after {}
        set missing {}
        foreach corner [Corners $spec] {
            if {[catch {predict $changed $spec $corner} p]} {
                lappend missing $corner
                continue
            }
            dict set after $corner [dict create gain_db [dict get $p gain_db] nf_db [dict get $p nf_db] \
                s11_db [dict get $p s11_db]]
        }
        set rows {}
        foreach {figure sense} {gain_db min nf_db max s11_db max} {
            lassign [Worst $figures $figure $sense] old
            if {[dict size $after] == 0} {
                dict set rows $figure [list $old "" ""]
                continue
            }
            lassign [Worst $after $figure $sense] new where
            dict set rows $figure [list $old $new $where]
        }
        dict set result $name [dict create rows $rows outside $missing]
    }
    return $result
}

# printed report of a sizing
proc lansize::engine::report {sized spec} {
    set design [dict get $sized design]
    set lines {}
    lappend lines "sizes"
    foreach key {m1 m2 m2c m3 plates r1 rb rf rl rg3 rr mp3 mp4 msb msf} {
        lappend lines [format "  %-7s %s" $key [Number [dict get $design $key]]]
    }
    lappend lines "" "predicted figures (schematic; gain and NF also with the wiring allowance)"
    lappend lines [format "  %-8s %8s %8s %8s %8s %8s %8s" corner gain_db gain_ext nf_db nf_ext s11_db idd_ma]
    dict for {corner values} [dict get $sized figures] {
        dict with values {}
        lappend lines [format "  %-8s %8.2f %8.2f %8.2f %8.2f %8.2f %8.3f" $corner $gain_db \
            $gain_extracted_db $nf_db $nf_extracted_db $s11_db $idd_ma]
    }
    lappend lines "" "common-gate floor, 1 + gamma of M1 at gm1 = 1/Rs without cancellation"
    dict for {corner value} [floor $design $spec] {
        lappend lines [format "  %-8s %.2f dB" $corner $value]
    }
    set cost [feedback_cost $design $spec]
    lappend lines "" "feedback resistor at tt" \
        [format "  noise %.2f dB, load %.2f dB of gain, share %.2f of the input conductance" \
            [dict get $cost noise_db] [dict get $cost load_db] [dict get $cost share]]
    lappend lines "" "planted faults, schematic figures at the worst corner before and after"
    dict for {name fault} [faults $design $spec [dict get $sized figures]] {
        dict for {figure values} [dict get $fault rows] {
            lassign $values old new where
            if {$new eq ""} {
                lappend lines [format "  %-11s %-8s %8.2f  not predicted" $name $figure $old]
            } else {
                lappend lines [format "  %-11s %-8s %8.2f %8.2f  %s" $name $figure $old $new $where]
            }
        }
        if {[llength [dict get $fault outside]]} {
            lappend lines "  $name leaves the tables at [join [dict get $fault outside] {, }]"
        }
    }
    set area [area $design]
    lappend lines "" [format "area %.0f um2 (%.2f x %.2f um, %d x %d positions of input plates)" [dict get $area area_um2] \
        [dict get $area width_um] [dict get $area height_um] [dict get $area columns] [dict get $area rows]]
    join $lines \n
}

# sizes read back from a netlist in the engine's form
proc lansize::engine::read_netlist {path} {
    variable choices
    if {[catch {
        set channel [open $path]
        try {read $channel} finally {close $channel}
    } text]} {
        error "$path: cannot be read: $text"
    }
    set fields {
        XM1 m m1 XM2 m m2 XM2C m m2c XM3 m m3 XR1 l r1 XRB l rb XRF l rf XRL l rl XRG3 l rg3
        XRR l rr XMSB m msb XMSF m msf XMP1 m mp1 XMP2 m mp2 XMP3 m mp3 XMP4 m mp4 XMR2 m mr2
        XMST m mst XMCS m mcs XRST l rst XCB1 w cb1 XCB3 w cb3
    }
    set design [dict create]
    set plates [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {[string match XCIN* $name]} {
            if {![regexp {^XCIN([1-9][0-9]*)$} $name -> index]} {
                error "$path: $name is not a numbered input plate"
            }
            if {[dict exists $plates $index]} {
                error "$path: $name is given twice"
            }
            set sides {}
            foreach parameter {w l} {
                set value ""
                foreach word $words {
                    regexp -nocase "^${parameter}=(\\S+)\$" $word -> value
                }
                if {![string is double -strict $value]} {
                    error "$path: $name has no number for [string toupper $parameter]"
                }
                lappend sides $value
            }
            dict set plates $index [list [regsub {^sky130_fd_pr__} [lindex $words 3] ""] [lrange $words 1 2] $sides]
            continue
        }
        foreach {instance parameter key} $fields {
            if {$name ne $instance} continue
            foreach word $words {
                if {[regexp -nocase "^${parameter}=(\\S+)\$" $word -> value]} {
                    if {![string is double -strict $value]} {
                        error "$path: $instance has $parameter=$value, which is not a number"
                    }
                    dict set design $key [expr {double($value)}]
                }
            }
        }
    }
    foreach {instance parameter key} $fields {
        if {![dict exists $design $key]} {
            error "$path: no $parameter= of $instance"
        }
    }

    # each position is a cap_mim_m3_1 from S to IN with a cap_mim_m3_2 from IN to S over it
    set count [dict size $plates]
    if {$count == 0} {
        error "$path: no input plate XCIN"
    }
    set side [dict get $choices plate]
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $plates $index]} {
            error "$path: the input plates skip XCIN$index"
        }
        lassign [dict get $plates $index] model nets sides
        set wanted {cap_mim_m3_2 {IN S}}
        if {$index % 2} {
            set wanted {cap_mim_m3_1 {S IN}}
        }
        if {[list $model $nets] ne $wanted} {
            error "$path: XCIN$index is $model from [join $nets { to }], where its position\
                takes [lindex $wanted 0] from [join [lindex $wanted 1] { to }]"
        }
        foreach value $sides {
            if {$value != $side} {
                error "$path: XCIN$index is [join $sides { by }] um, not the [Number $side] um plate of the engine"
            }
        }
    }
    if {$count % 2} {
        error "$path: XCIN$count has no cap_mim_m3_2 over it"
    }
    dict set design plates $count
    return $design
}
