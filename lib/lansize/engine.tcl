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
        s11_margin       1.0
        s11_row_margin   0.5
        gain_margin      0.5
        nf_margin        0.15
        low_supply       0.9
        share_alternatives {0.28 0.38}
        ratio_alternatives {0.8 1.25}
        search_steps     8
        idd_margin       0.2e-3
        m3_tolerance     0.03
        m2_step          8
        band_points      15
        device_height    82.9
    }

    variable wiringPath [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        drawn lna.tcl]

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

# Gate-source voltage of a diode-connected finger carrying a current. Its drain is
# looked up on the table's Vds grid, so a Vgs that settles off that grid is no solution.
proc lansize::engine::Diode {model finger length corner current vsb {device ""}} {
    if {$device eq ""} {
        set device "$model W=$finger L=$length"
    }
    set table [Table $model $finger $length $corner]
    lassign [Span $table vds] low high
    set vgs 0.7
    for {set i 0} {$i < 30} {incr i} {
        if {[catch {lansize::tables::vgs $table $current [Clamp $vgs $low $high] $vsb} next]} {
            error "$device at $corner: $next"
        }
        if {abs($next - $vgs) < 1e-6} {
            if {$next < $low - 1e-9 || $next > $high + 1e-9} {
                error "$device at $corner settles at Vgs [format %.4f $next] V for [Micro $current] uA,\
                    off the table's Vds of [Number $low] to [Number $high] V at which its drain was taken"
            }
            return $next
        }
        set last $vgs
        set vgs $next
    }
    error "$device at $corner did not settle in 30 passes for [Micro $current] uA\
        (Vgs [format %.6f $last] V, then [format %.6f $vgs] V)"
}

proc lansize::engine::Clamp {value low high} {
    expr {min($high, max($low, $value))}
}

# first and last value of a table's bias axis
proc lansize::engine::Span {table axis} {
    set values [dict get $table $axis]
    list [lindex $values 0] [lindex $values end]
}

proc lansize::engine::Micro {current} {
    format %.4g [expr {1e6 * $current}]
}

# the drain of a bias device off its grid at 50 mV or more is a note, any other bias off a grid an error
proc lansize::engine::Outside {device corner quantity value low high} {
    set least 0.05
    if {[lansize::reading::number $value] eq ""} {
        error "$device at $corner: [string totitle $quantity] '$value' is not a number"
    }
    if {$value >= $low - 1e-9 && $value <= $high + 1e-9} {
        return {}
    }
    set name [string totitle $quantity]
    set shown [format %.3f $value]
    if {$quantity ni {vds vsd}} {
        error "$device at $corner: $name $shown V lies off the table's [Number $low] to [Number $high] V"
    }
    if {$value < $least - 1e-9} {
        error "$device at $corner: $name $shown V lies under [Number $least] V, too far below the\
            table's [Number $low] V for its edge to stand in"
    }
    list [dict create device $device corner $corner quantity $quantity value $value \
        edge [expr {$value < $low ? $low : $high}]]
}

# one line of a note, such as "MR2 Vds 0.093 V, under the table's 0.3 V at ss_cold"
proc lansize::engine::noteText {note} {
    foreach key {device corner quantity value edge} {
        if {![dict exists $note $key]} {
            error "note has no $key: $note"
        }
    }
    dict with note {}
    if {[lansize::reading::number $value] eq "" || [lansize::reading::number $edge] eq ""} {
        error "note of $device holds no number: $note"
    }
    set side [expr {$value < $edge ? "under" : "over"}]
    format "%s %s %.3f V, %s the table's %s V at %s" $device [string totitle $quantity] $value $side [Number $edge] $corner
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
# source-gate voltage of the mirror, the levels of A, B and C, and the notes of the
# biases that lie off the tables' grids.
proc lansize::engine::Reference {design corner vdd} {
    set parts [dict create \
        rr [Resistor res_high_po_0p35 [dict get $design rr] $corner] \
        pmos [Table pfet_01v8_lvt 5 1 $corner] \
        mr1 [Table nfet_01v8_lvt 2 0.15 $corner] \
        mr2 [Table nfet_01v8_lvt 2.5 0.15 $corner] \
        mp1 [dict get $design mp1] mp2 [dict get $design mp2] \
        fingers [expr {2 * [dict get $design mr2]}]]
    set bottom 2e-6
    set top 200e-6
    set low $bottom
    set high $top
    for {set i 0} {$i < 32} {incr i} {
        set point [Referred $parts $corner $vdd [expr {($low + $high) / 2.0}]]
        if {[dict get $point carried] > [dict get $point mirrored]} {
            set high [dict get $point iref]
        } else {
            set low [dict get $point iref]
        }
    }

    # An end that never moved means that no crossing lies inside the bracket. The ends
    # are evaluated only for the message, because at ff_hot MR2's table does not reach
    # down to 2 uA.
    if {$low == $bottom || $high == $top} {
        set ends {}
        foreach end [list $bottom $top] {
            if {[catch {Referred $parts $corner $vdd $end} at]} {
                lappend ends "at [Micro $end] uA the tables give no value ($at)"
            } else {
                lappend ends "at [Micro $end] uA MR1 carries [Micro [dict get $at carried]] uA\
                    and MP2 mirrors [Micro [dict get $at mirrored]] uA"
            }
        }
        error "the reference (MR1 against MP2) has no solution from [Micro $bottom] to [Micro $top] uA\
            at $corner, [Number $vdd] V: [join $ends {, }]"
    }

    # MP1 is its own drain and is solved in four passes. A last step of 0.1 mV moves the
    # mirrored current by under 0.25 percent up to gm/Id 25, so a larger one stops here.
    dict with point {}
    if {$settle > 1e-4} {
        error "MP1 at $corner did not settle in 4 passes at [Micro $iref] uA (Vsg moved [format %.2g $settle] V)"
    }
    set pmos [dict get $parts pmos]
    set mr1 [dict get $parts mr1]
    set mr2 [dict get $parts mr2]
    set notes [concat \
        [Outside MP1 $corner vsd $vsg {*}[Span $pmos vds]] \
        [Outside MR2 $corner vds [expr {$c - $a}] {*}[Span $mr2 vds]] \
        [Outside MR2 $corner vsb $a {*}[Span $mr2 vsb]] \
        [Outside MP2 $corner vsd [expr {$vdd - $b}] {*}[Span $pmos vds]] \
        [Outside MR1 $corner vgs $a {*}[Span $mr1 vgs]] \
        [Outside MR1 $corner vds $b {*}[Span $mr1 vds]]]
    list $iref $vsg [dict create a $a b $b c $c] $notes
}

# the reference at one current, with the current that MR1 carries at A and B and the
# current that MP2 mirrors into B
proc lansize::engine::Referred {parts corner vdd iref} {
    dict with parts {}
    set a [expr {$iref * $rr}]
    set vsg 0.8
    for {set pass 0} {$pass < 4} {incr pass} {
        set last $vsg
        if {[catch {lansize::tables::vgs $pmos [expr {$iref / $mp1}] [Clamp $vsg 0.05 1.5] 0} vsg]} {
            error "MP1 at $corner: $vsg"
        }
    }
    set c [expr {$vdd - $vsg}]
    if {[catch {lansize::tables::vgs $mr2 [expr {$iref / $fingers}] \
            [Clamp [expr {$c - $a}] 0.3 1.5] [Clamp $a 0 1.05]} vgs]} {
        error "MR2 at $corner: $vgs"
    }
    set b [expr {$a + $vgs}]
    set mirrored [expr {$mp2 * [Mirror $pmos $vsg [Clamp [expr {$vdd - $b}] 0.05 1.5]]}]
    set carried [Current nfet_01v8_lvt 2 0.15 $corner $a $b 0]
    dict create iref $iref a $a b $b c $c vsg $vsg settle [expr {abs($vsg - $last)}] \
        carried $carried mirrored $mirrored
}

# operating point

# Design holds the sizes: m1 m2 m2c m3 r1 rb rf rl rg3 plates msb msf mp3 mp4 rr, the
# fixed fingers and the corner's resistances are looked up here.
proc lansize::engine::operating_point {design corner vdd} {
    variable choices
    dict with choices {}
    set l $length

    lassign [Reference $design $corner $vdd] iref vsg levels notes
    set pmos [Table pfet_01v8_lvt 5 1 $corner]
    lassign [Span $pmos vds] least most

    # Replicas of M1 over M2, and of M3, each fed by its mirror branch at its own level.
    # The first passes can swing VB1 to within 50 mV of the supply (ss_cold at 1.62 V),
    # so the mirrors' Vsd is held on the grid until the levels settle.
    set vb1 [expr {$vdd - 0.3}]
    set vb3 0.77
    for {set pass 0} {$pass < 60} {incr pass} {
        set ib1 [expr {[dict get $design mp3] * [Mirror $pmos $vsg [Clamp [expr {$vdd - $vb1}] $least $most]]}]
        set ib3 [expr {[dict get $design mp4] * [Mirror $pmos $vsg [Clamp [expr {$vdd - $vb3}] $least $most]]}]
        set mid [Diode nfet_01v8_lvt $finger_m2 $l $corner [expr {$ib1 / $replica_m2}] 0 MB2]
        set upper [expr {$mid + [Diode $model_m1 $finger_m1 $l $corner [expr {$ib1 / $replica_m1}] $mid MB1]}]
        set lower [Diode nfet_01v8 $finger_m3 $l $corner [expr {$ib3 / $replica_m3}] 0 MB3]
        set shift [expr {max(abs($upper - $vb1), abs($lower - $vb3))}]
        set vb1 $upper
        set vb3 $lower
        if {$shift < 1e-6} break
    }
    if {$shift >= 1e-6} {
        error "the replicas MB1 over MB2 and MB3 did not settle in 60 passes at $corner, [Number $vdd] V\
            (VB1 [format %.4f $vb1] V, VB3 [format %.4f $vb3] V, last step [format %.2g $shift] V)"
    }
    lappend notes {*}[Outside MP3 $corner vsd [expr {$vdd - $vb1}] $least $most] \
        {*}[Outside MP4 $corner vsd [expr {$vdd - $vb3}] $least $most]
    set ib2 [expr {[dict get $design mp2] * [Mirror $pmos $vsg [Clamp [expr {$vdd - [dict get $levels b]}] $least $most]]}]
    set mirrors [expr {$iref + $ib2 + $ib1 + $ib3}]

    set r1 [Resistor res_high_po_2p85 [dict get $design r1] $corner]
    set rl [Resistor res_high_po_5p73 [dict get $design rl] $corner]
    set rbBody [Resistor res_high_po_2p85 [dict get $design rb] $corner]
    set rfBody [Resistor res_high_po_0p69 [dict get $design rf] $corner]
    if {[catch {Switch [dict get $design msb] $corner $vdd 0} ron]} {
        error "MSB at $corner: $ron"
    }
    set rb [expr {$rbBody + $ron}]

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

    # a level held at its bound by Residual is no solution
    foreach value $levels node {S X D2 OUT} {low high} [concat {*}[dict values [Levels]]] {
        if {$value < $low || $value > $high} {
            error "the level of $node at $corner settles at [format %.3f $value] V,\
                outside the [Number $low] to [Number $high] V that the Newton steps hold it to"
        }
    }
    if {[catch {Switch [dict get $design msf] $corner [expr {$vdd - $vs}] $vs} ron]} {
        error "MSF at $corner: $ron"
    }
    set rf [expr {$rfBody + $ron}]

    set bias [dict create \
        m1 [list $model_m1 $finger_m1 [dict get $design m1] [expr {$vb1 - $vs}] [expr {$vx - $vs}] $vs] \
        m2 [list nfet_01v8_lvt $finger_m2 [dict get $design m2] $vs $vd2 0.0] \
        m2c [list nfet_01v8 $finger_m2c [dict get $design m2c] [expr {$vb1 - $vd2}] [expr {$vout - $vd2}] $vd2] \
        m3 [list nfet_01v8 $finger_m3 [dict get $design m3] $vb3 $vout 0.0]]

    # the small-signal values of the signal path are taken at its bias, so no note stands in
    set currents {}
    dict for {name device} $bias {
        lassign $device model finger count vgs vds vsb
        if {[catch {Finger $model $finger $l $corner $vgs $vds $vsb} point]} {
            error "[string toupper $name] at $corner: $point"
        }
        dict set currents $name [expr {$count * [dict get $point id]}]
    }
    set irf [expr {($vout - $vs) / $rf}]
    set idd [expr {($vdd - $vx) / $r1 + ($vdd - $vout) / $rl + $mirrors}]
    dict create vs $vs vx $vx vd2 $vd2 vout $vout vb1 $vb1 vb3 $vb3 mid $mid iref $iref \
        bias $bias currents $currents irf $irf idd $idd \
        resistors [dict create r1 $r1 rl $rl rb $rb rf $rf \
            rg3 [Resistor res_high_po_0p35 [dict get $design rg3] $corner]] \
        notes $notes
}

# currents leaving S, X, D2 and OUT
proc lansize::engine::Residual {design corner vdd vb1 vb3 r1 rl rb rfBody levels} {
    variable choices
    dict with choices {}
    lassign $levels vs vx vd2 vout
    dict for {value bounds} [Levels] {
        set $value [Clamp [set $value] {*}$bounds]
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

# bounds of the levels of S, X, D2 and OUT in the Newton steps
proc lansize::engine::Levels {} {
    dict create vs {0.05 1.05} vx {0.3 1.79} vd2 {0.05 1.05} vout {0.3 1.79}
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
# ground, the last two through their decoupling. Options: wiring (1 for the drawn
# cell's wiring, 0 for the schematic), without (a list of parts left out: rf, rf_noise).
proc lansize::engine::Network {design spec op corner frequency args} {
    variable boltzmann
    variable choices
    set options [dict merge {without {} wiring 1} $args]
    set without [dict get $options without]
    set temperature [expr {[dict get [lansize::tables::corner $corner] temp] + 273.15}]
    set four [expr {4 * $boltzmann * $temperature}]
    set resistors [dict get $op resistors]

    # The drawn wiring splits S, VB1, OUT and the source return into a feeding node and
    # the device side of each series path. On the schematic both sides are one node.
    set nodes {IN S X G3 D2 OUT VB1}
    set at {S1 S S2 S G1 VB1 GC VB1 OD OUT SS2 0 SS3 0}
    set series {}
    if {[dict get $options wiring]} {
        set lumped [Wiring $design]
        lappend nodes S1 S2 G1 GC OD SS2 SS3
        set at {S1 S1 S2 S2 G1 G1 GC GC OD OD SS2 SS2 SS3 SS3}
        set series [dict get $lumped resistances]
    }
    set network [lansize::network::create $nodes]

    set cin [expr {[dict get $design plates] / 2 * [Position $corner]}]
    lansize::network::capacitance network IN S $cin
    set coupling [dict get $choices coupling_plate]
    lansize::network::capacitance network X G3 [lansize::tables::mim cap_mim_m3_2 $coupling $coupling $corner]
    lansize::network::capacitance network OUT 0 [dict get $spec load_farad]

    # RB and RF take the wiring between their ends and the feeding nodes in series
    set feed {rb {s_rb} rf {s_rb out_res} rl {out_res} r1 {} rg3 {}}
    foreach {name a b} {rb S 0 r1 X 0 rl OUT 0 rg3 G3 0 rf OUT S} {
        if {$name eq "rf" && "rf" in $without} continue
        set r [dict get $resistors $name]
        foreach path [dict get $feed $name] {
            if {[dict exists $series $path]} {
                set r [expr {$r + [dict get $series $path]}]
            }
        }
        lansize::network::conductance network $a $b [expr {1.0 / $r}]
        if {$name eq "rf" && "rf_noise" in $without} continue
        lansize::network::noise network $name $a $b [expr {$four / $r}]
    }

    # series paths of the wiring, each a noisy resistor
    foreach {path a b} {s_m1 S S1 s_m2 S S2 vb1_m1 VB1 G1 vb1_m2c VB1 GC out_dev OUT OD vss_m2 SS2 0 vss_m3 SS3 0} {
        if {![dict exists $series $path]} continue
        set r [expr {max([dict get $series $path], 1e-3)}]
        lansize::network::conductance network $a $b [expr {1.0 / $r}]
        lansize::network::noise network wiring_$path $a $b [expr {$four / $r}]
    }

    # Wiring capacitance, each net to its feeding node and every other net to ground. P
    # and Q of the gain step follow OUT, because the accumulation capacitor holds P to
    # OUT and RST joins Q to P, so their wiring to ground loads OUT.
    if {[dict get $options wiring]} {
        set named {in IN s S x X g3 G3 d2 D2 out OUT vb1 VB1 p OUT q OUT}
        dict for {pair value} [dict get $lumped capacitances] {
            lassign [lmap net $pair { expr {[dict exists $named $net] ? [dict get $named $net] : 0} }] a b
            if {$a eq $b} continue
            lansize::network::capacitance network $a $b $value
        }
    }

    # VB1 is held by its decoupling and the replica stack only, so the gates of M1 and
    # M2C carry part of the swing of OUT back into the common-gate device
    lansize::network::capacitance network VB1 0 [Decoupling $corner [dict get $design cb1]]
    lassign [Replica $op $corner] conductance gamma
    lansize::network::conductance network VB1 0 $conductance
    lansize::network::noise network replica VB1 0 [expr {$four * $gamma * $conductance}]

    set terminals {m1 {X G1 S1} m2 {D2 S2 SS2} m2c {OD GC D2} m3 {OD G3 SS3}}
    dict for {name device} [dict get $op bias] {
        lassign [Device $corner $device] values gamma flicker
        lassign [lmap node [dict get $terminals $name] { expr {[dict exists $at $node] ? [dict get $at $node] : $node} }] \
            drain gate source
        lansize::network::mosfet network $drain $gate $source 0 $values
        lassign $device model finger count vgs vds vsb
        if {$source ne "0"} {
            lansize::network::capacitance network $source 0 [Junction $model $finger $count $corner source $vsb]
        }
        lansize::network::capacitance network $drain 0 [Junction $model $finger $count $corner drain [expr {$vsb + $vds}]]
        set density [expr {$four * $gamma * [dict get $values gm] * (1 + [Flicker $flicker $frequency])}]
        lansize::network::noise network $name $drain $source $density
    }

    # the gain step's switch, open, loads OUT through the accumulation capacitor, with
    # the junction of its drain
    set off [Finger nfet_01v8 5 0.15 $corner 0.2 0.3 0]
    lansize::network::capacitance network OUT 0 [expr {[dict get $design mst] \
        * ([dict get $off cdb] + [dict get $off cgd])}]
    lansize::network::capacitance network OUT 0 [Junction nfet_01v8 5 [dict get $design mst] $corner drain 0.0]
    return $network
}

# The drawn cell's wiring for a design, from the table of lumped wiring of drawn
# variants. Each value is fitted over the variants as a linear function of the counts
# that the layout follows, and a design outside the drawn counts is extrapolated.
proc lansize::engine::Wiring {design} {
    variable wiringFit
    variable wiringPath
    if {![info exists wiringFit]} {
        set wiringFit [FitWiring [ReadWiring $wiringPath]]
    }
    variable wiringLumped
    set x [WiringSizes $design]
    if {[info exists wiringLumped] && [dict exists $wiringLumped $x]} {
        return [dict get $wiringLumped $x]
    }
    set result {}
    foreach kind {resistances capacitances} {
        set values {}
        dict for {key coefficients} [dict get $wiringFit $kind] {
            set value 0.0
            foreach c $coefficients v $x {
                set value [expr {$value + $c * $v}]
            }
            dict set values $key [expr {max(0.0, $value)}]
        }
        dict set result $kind $values
    }
    dict set wiringLumped $x $result
    return $result
}

# The terms of the fit: a constant, and each count that the layout follows with its
# inverse, both scaled to the committed cell. The inverse carries the resistance of a
# strap that more fingers in parallel share.
proc lansize::engine::WiringSizes {design} {
    set terms [list 1.0]
    foreach key {m1 m2 m3 positions} reference {16.0 184.0 14.0 8.0} {
        if {$key eq "positions"} {
            set count [expr {[dict get $design plates] / 2.0}]
        } else {
            set count [dict get $design $key]
        }
        lappend terms [expr {$count / $reference}] [expr {$reference / $count}]
    }
    return $terms
}

# a generated table of drawn/ as a dict, its comment lines left out
proc lansize::engine::ReadDrawn {path what items} {
    if {[catch {
        set channel [open $path]
        try {read $channel} finally {close $channel}
    } text]} {
        error "the $what cannot be read: $text"
    }
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "$path is not a dict of $items"
    }
    return $text
}

proc lansize::engine::ReadWiring {path} {
    set text [ReadDrawn $path "wiring table" variants]
    set variants {}
    dict for {name row} $text {
        foreach key {sizes resistances capacitances} {
            if {[catch {dict exists $row $key} there] || !$there} {
                error "$path: variant $name has no $key"
            }
        }
        foreach key {m1 m2 m3 plates} {
            if {![dict exists $row sizes $key] || ![string is double -strict [dict get $row sizes $key]]} {
                error "$path: variant $name has no count $key"
            }
        }
        foreach kind {resistances capacitances} {
            dict for {key value} [dict get $row $kind] {
                if {![string is double -strict $value] || $value < 0} {
                    error "$path: variant $name gives $kind $key as '$value'"
                }
            }
        }
        dict set variants $name $row
    }
    set terms [llength [WiringSizes [dict get [lindex [dict values $variants] 0] sizes]]]
    if {[dict size $variants] < $terms} {
        error "$path holds [dict size $variants] variants, fewer than the $terms terms of the fit"
    }
    return $variants
}

# least-squares coefficients of every value over the variants, a value missing from a
# variant taken as none extracted
proc lansize::engine::FitWiring {variants} {
    set rows {}
    dict for {name row} $variants {
        lappend rows [WiringSizes [dict get $row sizes]]
    }
    set count [llength [lindex $rows 0]]
    set normal {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach x $rows { set sum [expr {$sum + [lindex $x $i] * [lindex $x $j]}] }
            lappend line [list $sum 0.0]
        }
        lappend normal $line
    }
    set fit {}
    foreach kind {resistances capacitances} {
        set keys {}
        dict for {name row} $variants {
            foreach key [dict keys [dict get $row $kind]] {
                if {$key ni $keys} { lappend keys $key }
            }
        }
        set columns {}
        foreach key $keys {
            set column {}
            for {set i 0} {$i < $count} {incr i} {
                set sum 0.0
                foreach x $rows {name row} $variants {
                    set value [expr {[dict exists $row $kind $key] ? [dict get $row $kind $key] : 0.0}]
                    set sum [expr {$sum + [lindex $x $i] * $value}]
                }
                lappend column [list $sum 0.0]
            }
            lappend columns $column
        }
        if {[catch {lansize::network::solve $normal $columns} answers]} {
            error "the wiring table's variants do not span the counts of the fit: $answers"
        }
        set values {}
        foreach key $keys answer $answers {
            dict set values $key [lmap value $answer {lindex $value 0}]
        }
        dict set fit $kind $values
    }
    return $fit
}

# Junction capacitance of one side of a device, from the kit's parameters of its
# process at the reverse voltage to the substrate, with the area and perimeter of the
# netlist's fingers. The kit tables hold none of it, because their fingers have no
# area. The junction along the gate edge depends on the width alone, so the tables
# already hold it, and only the area and the outer sidewall are added here.
proc lansize::engine::Junction {model finger count corner side reverse} {
    variable junctionParameters
    variable choices
    if {![info exists junctionParameters]} {
        set junctionParameters [ReadJunctions [file join [file dirname $lansize::engine::wiringPath] junctions.tcl]]
    }
    set process [dict get [lansize::tables::corner $corner] process]
    if {![dict exists $junctionParameters $model $process]} {
        error "no junction parameters of $model at process $process"
    }
    dict with junctionParameters $model $process {}
    set strips [junctions $finger [dict get $choices length] [expr {int($count)}]]
    set letter [string index $side 0]
    set area [expr {[dict get $strips a$letter] * 1e-12}]
    set edge [expr {$finger * 1e-6}]
    set wall [expr {max(0.0, [dict get $strips p$letter] * 1e-6 - $edge)}]
    set reverse [expr {max(0.0, $reverse)}]
    expr {$count * ($cjs * $area * pow(1 + $reverse / $pbs, -$mjs) \
        + $cjsws * $wall * pow(1 + $reverse / $pbsws, -$mjsws))}
}

proc lansize::engine::ReadJunctions {path} {
    set text [ReadDrawn $path "junction table" models]
    dict for {model processes} $text {
        dict for {process values} $processes {
            foreach key {cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs} {
                if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                    error "$path: $model at $process has no number for $key"
                }
            }
        }
    }
    return $text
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
proc lansize::engine::predict {design spec point args} {
    variable choices
    lassign [Point $spec $point] corner vdd
    set op [Operating $design $corner $vdd]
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

# operating points kept for the designs that the search judges again
proc lansize::engine::Operating {design corner vdd} {
    variable operated
    set key [list $design $corner $vdd]
    if {![info exists operated] || [dict size $operated] > 2000} {
        set operated [dict create]
    }
    if {![dict exists $operated $key]} {
        dict set operated $key [operating_point $design $corner $vdd]
    }
    dict get $operated $key
}

# The points where a design is judged: every corner of the spec at its supply, and
# each hot ff corner also at the low end of the supply range (ff_hot_low_supply, the
# specification's crossing of ff, 100 C and 1.62 V). Each is a corner and a supply.
proc lansize::engine::Points {spec} {
    variable choices
    set vdd [dict get $spec vdd]
    set points {}
    foreach corner [Corners $spec] {
        dict set points $corner [list $corner $vdd]
    }
    foreach corner [Hot $spec] {
        if {[dict get [lansize::tables::corner $corner] process] eq "ff"} {
            dict set points ${corner}_low_supply [list $corner [expr {[dict get $choices low_supply] * $vdd}]]
        }
    }
    return $points
}

# the corner and supply of a point, a plain corner of the tables at the spec's supply
proc lansize::engine::Point {spec point} {
    set points [Points $spec]
    if {[dict exists $points $point]} {
        return [dict get $points $point]
    }
    lansize::tables::corner $point
    list $point [dict get $spec vdd]
}

# the hot corners with their low-supply points, where the noise budget is judged
proc lansize::engine::HotPoints {spec} {
    set hot [Hot $spec]
    set result {}
    dict for {point where} [Points $spec] {
        if {[lindex $where 0] in $hot} {
            lappend result $point
        }
    }
    return $result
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

# the densities of the plan do not change from one count to the next, so each is found once
proc lansize::engine::Efficient {args} {
    variable efficient
    if {![info exists efficient] || ![dict exists $efficient $args]} {
        dict set efficient $args [Efficiency {*}$args]
    }
    dict get $efficient $args
}

# every size of the cell for a count of M2 and M3 fingers, and a share of RF
proc lansize::engine::Derive {spec m2 m3 {share ""}} {
    variable choices
    dict with choices {}
    if {$share ne ""} {
        set share_rf $share
    }
    set vdd [dict get $spec vdd]
    set rs [dict get $spec source_ohm]
    set tt tt
    set design [Fixed]
    dict set design m2 $m2
    dict set design m3 $m3

    # levels: S at the gate of M2, X and OUT the headroom above S and D2
    set point2 [Efficient nfet_01v8_lvt $finger_m2 $tt $gm_id_m2 0.6 0]
    set vs [dict get $point2 vgs]
    set vx [expr {$vs + $headroom_x}]
    set point1 [Efficient $model_m1 $finger_m1 $tt $gm_id_m1 $headroom_x [Clamp $vs 0 1.05]]
    set vb1 [expr {$vs + [dict get $point1 vgs]}]
    set i2 [expr {$m2 * [dict get $point2 id]}]
    set point2c [Efficient nfet_01v8 $finger_m2c $tt $gm_id_m2c $headroom_out [Clamp $vs 0 1.05]]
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
    set point3 [Efficient nfet_01v8 $finger_m3 $tt $gm_id_m3 [Clamp $vout 0.3 1.5] 0]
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
    lassign [Span $pmos vds] least most
    foreach {device level} [list MP3 $vb1 MP4 $vb3] {
        set vsd [expr {$vdd - $level}]
        if {$vsd < $least || $vsd > $most} {
            error "$device at $tt: Vsd [format %.3f $vsd] V at [Number $vdd] V, off the table's\
                [Number $least] to [Number $most] V"
        }
    }

    # the replica current that gives VB1, where an end that never moved means no crossing
    set smallest 1e-6
    set largest 300e-6
    set low $smallest
    set high $largest
    for {set i 0} {$i < 40} {incr i} {
        set ib1 [expr {($low + $high) / 2.0}]
        set mid [Diode nfet_01v8_lvt $finger_m2 $length $tt [expr {$ib1 / $replica_m2}] 0 MB2]
        set top [expr {$mid + [Diode $model_m1 $finger_m1 $length $tt [expr {$ib1 / $replica_m1}] [Clamp $mid 0 1.05] MB1]}]
        if {$top > $vb1} {
            set high $ib1
        } else {
            set low $ib1
        }
    }
    if {$low == $smallest || $high == $largest} {
        error "no replica current from [Micro $smallest] to [Micro $largest] uA brings MB1 over MB2 to VB1 of\
            [format %.3f $vb1] V at $tt ([format %.3f $top] V at [Micro $ib1] uA)"
    }
    lassign [Span [Table $model_m1 $finger_m1 $length $tt] vsb] low high
    if {$mid < $low || $mid > $high} {
        error "MB1 at $tt: Vsb [format %.3f $mid] V, off the table's [Number $low] to [Number $high] V"
    }

    # a first RR for the chosen reference, then the count of MP3 at that reference
    set vgs [lansize::tables::vgs [Table nfet_01v8_lvt 2 0.15 $tt] $iref 1.2 0]
    dict set design rr [Length res_high_po_0p35 [expr {$vgs / $iref}] $tt 0.1]
    lassign [Reference $design $tt $vdd] - vsg
    set unit [Mirror $pmos $vsg [expr {$vdd - $vb1}]]
    dict set design mp3 [expr {max(1, int(round($ib1 / $unit)))}]

    # RR again, so that the rounded count still gives the replica current
    set shortest 0.5
    set longest 16.0
    set short $shortest
    set long $longest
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
    if {$short == $shortest || $long == $longest} {
        error "no length of RR from [Number $shortest] to [Number $longest] um lets MP3 (m=[dict get $design mp3])\
            feed [Micro $ib1] uA at $tt ([Micro $fed] uA at [Number [dict get $design rr]] um)"
    }
    dict set design rr [Round [dict get $design rr] 0.1]

    # replica of M3 at the density of M3
    lassign [Reference $design $tt $vdd] - vsg
    set table [Table nfet_01v8 $finger_m3 $length $tt]
    lassign [Span $table vds] low high
    if {$vb3 < $low || $vb3 > $high} {
        error "MB3 at $tt: VB3 of [format %.3f $vb3] V is its drain, off the table's Vds of\
            [Number $low] to [Number $high] V"
    }
    set ib3 [expr {$replica_m3 * [dict get [lansize::tables::at $table $vb3 $vb3 0] id]}]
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

# figures of the drawn cell at every point where a design is judged
proc lansize::engine::Figures {design spec} {
    set figures {}
    foreach point [dict keys [Points $spec]] {
        set p [predict $design $spec $point]
        dict set figures $point [dict create \
            gain_db [dict get $p gain_db] nf_db [dict get $p nf_db] s11_db [dict get $p s11_db] \
            idd_ma [dict get $p idd_ma] notes [dict get $p op notes]]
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

# noise figure and supply current, the worst of each over the points given
proc lansize::engine::NoiseAt {design spec points} {
    set worst -1e9
    set current 0.0
    set f [dict get $spec nf_hz]
    foreach point $points {
        lassign [Point $spec $point] corner vdd
        set op [Operating $design $corner $vdd]
        set result [lansize::network::response [Network $design $spec $op $corner $f] \
            IN OUT [dict get $spec source_ohm] $f]
        set worst [expr {max($worst, [dict get $result nf_db])}]
        set current [expr {max($current, 1e3 * [dict get $op idd])}]
    }
    list $worst $current
}

# M3 near the count that cancels the noise of M1, where gm3 R1 = gm2 Z_S
proc lansize::engine::Cancelling {spec m2 choice} {
    set tt tt
    set design [Estimate $spec $m2 1 $choice]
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
proc lansize::engine::Least {spec m2 choice} {
    variable choices
    set start [Cancelling $spec $m2 $choice]
    set figures [dict create]
    set bestNf ""
    for {set m3 $start} {$m3 <= 8 * $start} {incr m3} {
        set nf [lindex [NoiseAt [Estimate $spec $m2 $m3 $choice] $spec tt] 0]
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

# A design for a choice of the search. Its input plates are the choice's count, or
# where it has none, the count whose reactance at the band's low edge is 0.4 of the
# source resistance, good enough for the noise figure at nf_hz.
proc lansize::engine::Estimate {spec m2 m3 choice} {
    set design [Derive $spec $m2 $m3 [dict get $choice share_rf]]
    set plates [dict get $choice plates]
    if {$plates eq ""} {
        set plates [Reactance $spec]
    }
    dict set design plates $plates
    return $design
}

proc lansize::engine::Reactance {spec} {
    set low [lindex [dict get $spec band] 0]
    set positions [expr {max(1, int(ceil(1.0 / (2 * acos(-1) * $low * 0.4 \
        * [dict get $spec source_ohm] * [Position tt]))))}]
    expr {2 * $positions}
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
        Refusal area "" "one position of two input plates already breaks [Number [dict get $spec area_max_um2]] um2"
    }
    lassign $fitting plates worst
    if {$worst > $row} {
        Refusal s11 $worst "[format %.2f $worst] dB at [Number [expr {$low / 1e9}]] GHz with $plates input plates,\
            the most that the area row allows (at most [Number $row] dB)"
    }
    return $plates
}

# noise figure and current at the hot points, or an error message when the count
# cannot be sized
proc lansize::engine::Trial {spec m2 ratio choice} {
    set m3 [expr {max(1, int(round($ratio * $m2)))}]
    if {[catch {
        set design [Estimate $spec $m2 $m3 $choice]
        lassign [NoiseAt $design $spec [HotPoints $spec]] nf idd
    } message]} {
        return [list "" $message ""]
    }
    list $design $nf $idd
}

# progress of a sizing, for a user who waits on a long run
proc lansize::engine::Progress {text} {
    variable progress
    if {[info exists progress] && $progress ne ""} {
        {*}$progress $text
    }
}

# a refusal of the search, naming its row and the figure reached
proc lansize::engine::Refusal {row figure text} {
    return -code error -errorcode [list LANSIZE ROW $row $figure] "row $row: $text"
}

# The least count of M2 fingers, in steps, that holds the noise figure at the hot
# points for one choice of the search. M3 keeps the ratio to M2 of its least noise
# figure at a first count, scaled by the choice, and is searched again at the count
# found when the choice leaves its ratio alone.
proc lansize::engine::Count {spec choice} {
    variable choices
    set step [dict get $choices m2_step]
    set limit [expr {[dict get $spec nf_max_db] - [dict get $choices nf_margin]}]
    set idd [expr {1e3 * ([dict get $spec idd_max] - [dict get $choices idd_margin])}]

    # ratio of M3 to M2
    set first [expr {16 * $step}]
    if {[catch {Least $spec $first $choice} found]} {
        Refusal nf "" "$first fingers of M2 cannot be sized: $found"
    }
    set ratio [expr {[dict get $choice ratio] * [lindex $found 0] / double($first)}]

    # doubling from the first count, or halving below it, then bisection in steps
    set low 0
    set high $first
    set best ""
    set bestNf ""
    while 1 {
        lassign [Trial $spec $high $ratio $choice] design nf current
        if {$design ne "" && ($bestNf eq "" || $nf < $bestNf)} {
            set best $high
            set bestNf $nf
        }
        if {$design ne "" && $nf <= $limit} break
        if {$design ne "" && $current > $idd} {
            Refusal idd $nf "[format %.2f $current] mA at the hot corners with $high fingers of M2, above\
                [format %.2f $idd] mA ([Number [expr {1e3 * [dict get $spec idd_max]}]] mA less the margin),\
                where the noise figure is still [format %.2f $nf] dB (at most [format %.2f $limit] dB)"
        }
        if {$design eq "" && $high > $first} {
            # the greatest count that can still be sized, between the last two
            set failed $nf
            set sized $low
            set unsized $high
            while {$unsized - $sized > $step} {
                set middle [expr {$step * (($sized + $unsized) / (2 * $step))}]
                lassign [Trial $spec $middle $ratio $choice] design nf current
                if {$design eq ""} {
                    set unsized $middle
                    continue
                }
                set sized $middle
                if {$nf < $bestNf} {
                    set best $middle
                    set bestNf $nf
                }
                if {$nf <= $limit} break
            }
            if {$design ne "" && $nf <= $limit} {
                set high $sized
                break
            }
            if {$bestNf eq ""} {
                Refusal nf "" "no count of M2 from $first to $unsized fingers can be sized: $failed"
            }
            Refusal nf $bestNf "the noise figure reaches [format %.2f $bestNf] dB at the hot corners with $best\
                fingers of M2 (at most [format %.2f $limit] dB), and $unsized fingers cannot be sized: $failed"
        }
        set low $high
        set high [expr {2 * $high}]
    }
    while {$low == 0 && $high > $step} {
        lassign [Trial $spec [expr {$high / 2}] $ratio $choice] design nf
        if {$design eq "" || $nf > $limit} {
            set low [expr {$high / 2}]
        } else {
            set high [expr {$high / 2}]
        }
    }
    Progress "  M2 bracketed between $low and $high fingers"
    while {$high - $low > $step} {
        set middle [expr {$step * (($low + $high) / (2 * $step))}]
        lassign [Trial $spec $middle $ratio $choice] design nf
        if {$design ne "" && $nf <= $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # M3 again at the count found
    if {[dict get $choice ratio] != 1.0} {
        return [lindex [Trial $spec $high $ratio $choice] 0]
    }
    for {set m2 $high} {$m2 <= $high + 4 * $step} {incr m2 $step} {
        lassign [Least $spec $m2 $choice] m3
        set design [Estimate $spec $m2 $m3 $choice]
        lassign [NoiseAt $design $spec [HotPoints $spec]] nf
        if {$nf <= $limit} break
    }
    if {$nf > $limit} {
        Refusal nf $nf "[format %.2f $nf] dB at the hot corners with $m2 fingers of M2 and M3 at its\
            least noise figure (at most [format %.2f $limit] dB)"
    }
    return $design
}

# every row of the spec against the figures of a design, with the engine's margins;
# the first row that fails, its worst figure and point, or nothing
proc lansize::engine::Failure {design spec figures} {
    variable choices
    set area [dict get [area $design] area_um2]
    if {$area > [dict get $spec area_max_um2]} {
        return [list area $area "" "[format %.0f $area] um2 (at most [Number [dict get $spec area_max_um2]] um2)"]
    }
    set rows [list \
        nf nf_db max [expr {[dict get $spec nf_max_db] - [dict get $choices nf_margin]}] dB \
        idd idd_ma max [expr {1e3 * [dict get $spec idd_max] - 1e3 * [dict get $choices idd_margin]}] mA \
        gain gain_db min [expr {[dict get $spec gain_min_db] + [dict get $choices gain_margin]}] dB \
        s11 s11_db max [expr {[dict get $spec s11_max_db] - [dict get $choices s11_row_margin]}] dB]
    foreach {row key sense limit unit} $rows {
        lassign [Worst $figures $key $sense] worst where
        if {$sense eq "max" ? $worst > $limit : $worst < $limit} {
            set bound [expr {$sense eq "max" ? "at most" : "at least"}]
            return [list $row $worst $where "[format %.2f $worst] $unit at $where ($bound [format %.2f $limit] $unit\
                with the margin)"]
        }
    }
    return {}
}

# The choices that the search goes back to, in order: the plan's, the other shares of
# RF, the other ratios of M3, then each larger count of input plates that the area row
# allows. Each choice is a dict of share_rf, ratio and plates, where an empty plate
# count is the least that holds the match.
proc lansize::engine::Choices {spec} {
    variable choices
    set plan [dict create share_rf [dict get $choices share_rf] ratio 1.0 plates ""]
    set list [list $plan]
    foreach share [dict get $choices share_alternatives] {
        lappend list [dict replace $plan share_rf $share]
    }
    foreach ratio [dict get $choices ratio_alternatives] {
        lappend list [dict replace $plan ratio $ratio]
    }
    set plates [Reactance $spec]
    while 1 {
        incr plates 2
        if {[dict get [area [dict create plates $plates]] area_um2] > [dict get $spec area_max_um2]} break
        lappend list [dict replace $plan plates $plates]
    }
    lrange $list 0 [dict get $choices search_steps]-1
}

proc lansize::engine::ChoiceText {choice} {
    set plates [dict get $choice plates]
    if {$plates eq ""} {
        set plates "least for the match"
    }
    format "RF share %.2f, M3 ratio x%.2f, input plates %s" [dict get $choice share_rf] [dict get $choice ratio] $plates
}

# The search: each choice in turn is sized for the least current that holds the
# noise figure, given its input plates, and judged on every row at every point. Of the
# choices that hold every row, the one whose worst supply current is least is taken,
# the first of equal ones. When none does, the row that stopped the plan's choice is
# named, with the best figure that any choice reached in it.
proc lansize::engine::size {spec} {
    set least [dict get [area [dict create plates 2]] area_um2]
    if {$least > [dict get $spec area_max_um2]} {
        Refusal area $least "the least cell, with one position of two input plates, takes\
            [format %.0f $least] um2 (at most [Number [dict get $spec area_max_um2]] um2)"
    }
    set choices [Choices $spec]
    set failures {}
    set chosen ""
    set step 0
    foreach choice $choices {
        incr step
        Progress "choice $step of [llength $choices]: [ChoiceText $choice]"
        if {[catch {
            set design [Count $spec $choice]
            if {[dict get $choice plates] eq ""} {
                Progress "  input plates for the match"
                dict set design plates [Plates $design $spec]
            }
            Progress "  [dict get $design m2] fingers of M2, [dict get $design m3] of M3,\
                [dict get $design plates] input plates; figures at every corner"
            set figures [Figures $design $spec]
            set failure [Failure $design $spec $figures]
        } message options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] eq {LANSIZE ROW}} {
                set failure [list [lindex $code 2] [lindex $code 3] "" [regsub {^row \S+: } $message ""]]
            } elseif {[regexp {^row (\S+): (.*)$} $message -> row text]} {
                set failure [list $row "" "" $text]
            } else {
                return -options $options $message
            }
        }
        if {[llength $failure]} {
            Progress "  row [lindex $failure 0] fails: [lindex $failure 3]"
            lappend failures $failure
            continue
        }
        set current [lindex [Worst $figures idd_ma max] 0]
        Progress "  every row holds, [format %.3f $current] mA at worst"
        if {$chosen eq "" || $current < [dict get $chosen current]} {
            set chosen [dict create design $design figures $figures choice $choice steps $step current $current]
        }
    }
    if {$chosen ne ""} {
        Progress "taken: choice [dict get $chosen steps], [format %.3f [dict get $chosen current]] mA"
        return [dict merge $chosen [dict create searched [llength $choices]]]
    }

    # the plan's row, with the best figure of any choice in that row
    lassign [lindex $failures 0] row figure where text
    set best $figure
    foreach failure $failures {
        lassign $failure other value
        if {$other ne $row || $value eq ""} continue
        if {$best eq "" || ($row eq "gain" ? $value > $best : $value < $best)} {
            set best $value
        }
    }
    set reached ""
    if {$best ne ""} {
        set reached "; the best of the [llength $choices] choices reached [format %.2f $best]"
    }
    Refusal $row $best "$text$reached"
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
# at the same operating point; and its share of the input conductance. Options are
# those of the network (wiring 0 for the schematic).
proc lansize::engine::feedback_cost {design spec args} {
    set tt tt
    set op [operating_point $design $tt [dict get $spec vdd]]
    set f [dict get $spec nf_hz]
    set rs [dict get $spec source_ohm]
    set with [lansize::network::response [Network $design $spec $op $tt $f {*}$args] IN OUT $rs $f]
    set quiet [lansize::network::response [Network $design $spec $op $tt $f {*}$args without rf_noise] IN OUT $rs $f]
    set open [lansize::network::response [Network $design $spec $op $tt $f {*}$args without rf] IN OUT $rs $f]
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
        foreach corner [dict keys [Points $spec]] {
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
    lappend lines "" "search: [ChoiceText [dict get $sized choice]], choice [dict get $sized steps]\
        of [dict get $sized searched], the least current of those that hold every row"
    lappend lines "" "predicted figures of the drawn cell, and of the schematic without its wiring"
    lappend lines [format "  %-18s %8s %8s %8s %8s %9s %9s %9s" corner gain_db nf_db s11_db idd_ma \
        gain_sch nf_sch s11_sch]
    set notes {}
    dict for {point values} [dict get $sized figures] {
        set schematic [predict $design $spec $point wiring 0]
        lappend lines [format "  %-18s %8.2f %8.2f %8.2f %8.3f %9.2f %9.2f %9.2f" $point \
            [dict get $values gain_db] [dict get $values nf_db] [dict get $values s11_db] \
            [dict get $values idd_ma] [dict get $schematic gain_db] [dict get $schematic nf_db] \
            [dict get $schematic s11_db]]
        foreach note [dict get $values notes] {
            lappend notes "  $point: [noteText $note]"
        }
    }
    if {[llength $notes]} {
        lappend lines "" "biases outside the kit tables, taken at the tables' edge" {*}$notes
    }
    lappend lines "" "common-gate floor, 1 + gamma of M1 at gm1 = 1/Rs without cancellation"
    dict for {corner value} [floor $design $spec] {
        lappend lines [format "  %-8s %.2f dB" $corner $value]
    }
    set cost [feedback_cost $design $spec]
    lappend lines "" "feedback resistor at tt" \
        [format "  noise %.2f dB, load %.2f dB of gain, share %.2f of the input conductance" \
            [dict get $cost noise_db] [dict get $cost load_db] [dict get $cost share]]
    lappend lines "" "planted faults, figures of the drawn cell at the worst corner before and after"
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
