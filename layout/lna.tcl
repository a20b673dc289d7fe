set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
source [file join $layout_dir shapes.tcl]

# geometry helpers

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc span {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# vias

proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect m1 {*}[grow [list $x1 $y1 $x2 $y2] 0.03]
    rect m2 {*}[grow [list $x1 $y1 $x2 $y2] 0.03]
}

proc via2 {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
    rect m2 {*}[grow [list $x1 $y1 $x2 $y2] 0.05]
    rect m3 {*}[grow [list $x1 $y1 $x2 $y2] 0.05]
}

proc via3 {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
    rect m3 {*}[grow [list $x1 $y1 $x2 $y2] 0.05]
    rect m4 {*}[grow [list $x1 $y1 $x2 $y2] 0.05]
}

proc port_label {name layer box side} {
    rect $layer {*}$box
    label $name $side $layer
    port make
}

# schematic

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> value unit]} {
        error "cannot read the number $text"
    }
    if {$unit ne ""} { set value [expr {$value * [dict get $scale [string tolower $unit]]}] }
    return [expr {$value < 1e-3 ? $value * 1e6 : double($value)}]
}

proc read_subckt {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        regsub {;.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $cell]}]
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || [string index $first 0] ne "x"} continue
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] [spice_number $value]
            } else {
                lappend nodes $word
            }
        }
        dict set devices [lindex $words 0] [dict create model [lindex $nodes end] \
            nets [lrange $nodes 0 end-1] params $params]
    }
    return $devices
}

# generated cells and their shapes

# The kit hands back one cell for one set of parameters, and Magic complains of its
# timestamp when that cell is saved twice.
proc make_cell {device args} {
    global made_cells
    set key [list $device {*}$args]
    if {![info exists made_cells] || ![dict exists $made_cells $key]} {
        set cell [magic::gencell_makecell sky130::$device {*}$args]
        load $cell
        save $cell
        dict set made_cells $key $cell
    }
    return [dict get $made_cells $key]
}

proc cell_outline {shapes} {
    set boxes {}
    dict for {layer list} $shapes {
        if {$layer ne "checkpaint"} { lappend boxes {*}$list }
    }
    return [span $boxes]
}

# metal1 pad around a contact
proc pad_around {shapes contact} {
    set pieces {}
    foreach box [dict get $shapes metal1] {
        if {[touches $box $contact]} { lappend pieces $box }
    }
    return [span $pieces]
}

# Each use takes its device's name, so that checks of the drawn cell can find it.
proc place {name cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# transistor block

proc mos_defaults {} {
    return {even drain odd source rows 1 spine 1.0 bar_height 2.5 bar_gap 0.4 spine_gap 0.4
            gate_gap 0.2 gate_bar 1.0 gate_side 1.0 gate_strap 0 wide_sides 1 routed {} well ""}
}

proc mos_layout {block} {
    set block [dict merge [mos_defaults] $block]
    dict with block {}
    set cell [make_cell $model w $w l $l nf [expr {$fingers / $rows}] m $rows guard 0]
    set shapes [mag_shapes $cell.mag]

    # contact columns of each row, and the gate pads in the gaps between rows
    set columns {}
    set bodies {}
    set pads {}
    foreach contact [dict get $shapes viali] {
        lassign $contact x1 y1 x2 y2
        if {$y2 - $y1 > 0.5 * $w} {
            dict set columns [grid [expr {($x1 + $x2) / 2.0}]] 1
            dict set bodies [grid $y1] [list $y1 $y2]
        } else {
            lappend pads [pad_around $shapes $contact]
        }
    }
    set columns [lsort -real [dict keys $columns]]
    set bodies [lsort -real -index 0 [dict values $bodies]]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set gaps {}
    foreach pad $pads {
        set gap 0
        foreach body $bodies {
            if {[lindex $pad 1] > [lindex $body 1]} { incr gap }
        }
        dict lappend gaps $gap $pad
    }

    # source and drain bars on met2
    lassign [lindex $bodies 0] body_y1 body_y2
    set usable [expr {$body_y2 - $body_y1}]
    set count [expr {2 * max(1, round(($usable + $bar_gap) / (2 * ($bar_height + $bar_gap))))}]
    # Fingers narrower than two bars and their gap close the gap down to the met2 spacing.
    if {$count == 2} { set bar_gap [expr {max(0.14, min($bar_gap, $usable - 2 * 0.32))}] }
    set height [expr {($usable - ($count - 1) * $bar_gap) / $count}]
    set pitch [expr {$height + $bar_gap}]
    if {$height < 0.32} { error "$name: fingers too narrow for strapping" }
    set bars {}
    foreach body $bodies {
        for {set index 0} {$index < $count} {incr index} {
            set y1 [expr {[lindex $body 0] + $index * $pitch}]
            lappend bars [list [expr {$index % 2}] $y1 [expr {$y1 + $height}]]
        }
    }

    set even_net [dict get $nets $even]
    set odd_net [dict get $nets $odd]
    set left_x2 [expr {$first - 0.16 - $spine_gap}]
    set right_x1 [expr {$last + 0.16 + $spine_gap}]
    set spines [dict create left [list [expr {$left_x2 - [spine_width $block $even_net]}] $left_x2] \
                            right [list $right_x1 [expr {$right_x1 + [spine_width $block $odd_net]}]]]

    # gate bars on met1 over the pads of each gap, closed by side bars
    # A side bar under a spine of its own widens to fill it, since no neighbour shares it.
    # It stays under 3 um so that the narrow met1 spacing still holds (m1.3ab).
    set sides {}
    foreach net [list $even_net $odd_net] {
        set side $gate_side
        if {$wide_sides && $net in $routed} {
            set side [expr {max($gate_side, min(2.9, 0.16 + $spine_gap + [spine_width $block $net] - 0.115 - $gate_gap))}]
        }
        lappend sides $side
    }
    lassign $sides west_side east_side
    set gate_x1 [expr {$first - 0.115 - $gate_gap - $west_side}]
    set gate_x2 [expr {$last + 0.115 + $gate_gap + $east_side}]
    set gate_bars {}
    foreach gap [lsort -integer [dict keys $gaps]] {
        lassign [span [dict get $gaps $gap]] - y1 - y2
        if {$gap == 0} { set y1 [expr {$y1 - $gate_bar}] }
        if {$gap == $rows} { set y2 [expr {$y2 + $gate_bar}] }
        lappend gate_bars [list $gate_x1 $y1 $gate_x2 $y2]
    }

    # poly bars join the free finger ends to the next contacted finger
    set diffs {}
    foreach box [concat {*}[dict values [dict filter $shapes key ?diff]]] {
        lassign $box - y1 - y2
        set merged 0
        for {set index 0} {$index < [llength $diffs]} {incr index} {
            lassign [lindex $diffs $index] d1 d2
            if {$y1 <= $d2 && $d1 <= $y2} {
                lset diffs $index [list [expr {min($d1, $y1)}] [expr {max($d2, $y2)}]]
                set merged 1
                break
            }
        }
        if {!$merged} { lappend diffs [list $y1 $y2] }
    }
    set diffs [lsort -real -index 0 $diffs]
    lassign [span [dict get $shapes poly]] poly_x1 poly_y1 poly_x2 poly_y2
    set strips {}
    set below $poly_y1
    foreach diff $diffs {
        lassign $diff diff_y1 diff_y2
        lappend strips [list $poly_x1 $below $poly_x2 [expr {$diff_y1 - 0.08}]]
        set below [expr {$diff_y2 + 0.08}]
    }
    lappend strips [list $poly_x1 $below $poly_x2 $poly_y2]

    set left [expr {min($gate_x1, [lindex [dict get $spines left] 0])}]
    set right [expr {max($gate_x2, [lindex [dict get $spines right] 1])}]
    dict set block cell $cell
    dict set block columns $columns
    dict set block bars $bars
    dict set block spines $spines
    dict set block gate_bars $gate_bars
    dict set block strips $strips
    dict set block sides $sides
    dict set block extent [span [list [cell_outline $shapes] \
        [list $left [lindex $gate_bars 0 1] $right [lindex $gate_bars end 3]]]]
    dict set block left_net $even_net
    dict set block right_net $odd_net
    return $block
}

proc spine_width {block net} {
    if {[dict exists $block wide $net]} { return [dict get $block wide $net] }
    return [dict get $block spine]
}

# Each pin is a net, the side of its channel (n or s) and a met2 box.
proc mos_draw {block x y channel_of} {
    dict with block {}
    place $name $cell $x $y
    set pins {}

    lassign [dict get $spines left] left_x1 left_x2
    lassign [dict get $spines right] right_x1 right_x2
    foreach bar $bars {
        lassign $bar parity y1 y2
        set via_y1 [expr {$y1 + 0.03}]
        set via_y2 [expr {$y2 - 0.03}]
        set bar_x1 1e9; set bar_x2 -1e9
        for {set index $parity} {$index < [llength $columns]} {incr index 2} {
            set column [lindex $columns $index]
            rect via1 [expr {$x + $column - 0.13}] [expr {$y + $via_y1}] [expr {$x + $column + 0.13}] [expr {$y + $via_y2}]
            rect m1 [expr {$x + $column - 0.13}] [expr {$y + $y1}] [expr {$x + $column + 0.13}] [expr {$y + $y2}]
            set bar_x1 [expr {min($bar_x1, $column - 0.16)}]
            set bar_x2 [expr {max($bar_x2, $column + 0.16)}]
        }
        if {$parity == 0} { set bar_x1 $left_x1 } else { set bar_x2 $right_x2 }
        rect m2 [expr {$x + $bar_x1}] [expr {$y + $y1}] [expr {$x + $bar_x2}] [expr {$y + $y2}]
    }

    foreach {net side_x1 side_x2} [list $left_net $left_x1 $left_x2 $right_net $right_x1 $right_x2] {
        set y1 [lindex $bars 0 1]
        set y2 [lindex $bars end 2]
        set box [list [expr {$x + $side_x1}] [expr {$y + $y1}] [expr {$x + $side_x2}] [expr {$y + $y2}]]
        rect m2 {*}$box
        if {[dict exists $channel_of $net]} {
            lappend pins [list $net [dict get $channel_of $net] $box]
        }
    }

    set bottom_bar [lindex $gate_bars 0]
    set top_bar [lindex $gate_bars end]
    lassign $top_bar gate_x1 - gate_x2 gate_y2
    set gate_y1 [lindex $bottom_bar 1]
    foreach strip $strips { rect poly {*}[shift $strip $x $y] }

    # gate bars doubled on met2 between the spines
    # The met2 keeps 0.28 um from the bars and spines, as wide met2 needs (m2.3ab).
    set gate [dict get $nets gate]
    set inner_x1 [expr {$x + [lindex $columns 0] - 0.25}]
    set inner_x2 [expr {$x + [lindex $columns end] + 0.25}]
    foreach bar $gate_bars {
        lassign [shift $bar $x $y] - y1 - y2
        rect m1 {*}[shift $bar $x $y]
        rect m2 $inner_x1 [expr {$y1 + 0.07}] $inner_x2 [expr {$y2 - 0.07}]
        rect via1 [expr {$inner_x1 + 0.06}] [expr {$y1 + 0.08}] [expr {$inner_x2 - 0.06}] [expr {$y2 - 0.08}]
    }
    lassign $sides west_side east_side
    rect m1 [expr {$x + $gate_x1}] [expr {$y + $gate_y1}] [expr {$x + $gate_x1 + $west_side}] [expr {$y + $gate_y2}]
    rect m1 [expr {$x + $gate_x2 - $east_side}] [expr {$y + $gate_y1}] [expr {$x + $gate_x2}] [expr {$y + $gate_y2}]

    # gate straps off the bar that faces the gate's channel
    # A gate_strap width asks for a narrow strap at each end of the fingers.
    set side [dict get $channel_of $gate]
    lassign [expr {$side eq "n" ? $top_bar : $bottom_bar}] - bar_y1 - bar_y2
    set strap_x1 [expr {$x + [lindex $columns 0] - 0.2}]
    set strap_x2 [expr {$x + [lindex $columns end] + 0.2}]
    set strap_y1 [expr {$y + $bar_y1 + 0.07}]
    set strap_y2 [expr {$y + $bar_y2 - 0.07}]
    if {$gate_strap > 0 && $strap_x2 - $strap_x1 > 2 * $gate_strap + 1.0} {
        set straps [list [list $strap_x1 $strap_y1 [expr {$strap_x1 + $gate_strap}] $strap_y2] \
                         [list [expr {$strap_x2 - $gate_strap}] $strap_y1 $strap_x2 $strap_y2]]
    } else {
        set straps [list [list $strap_x1 $strap_y1 $strap_x2 $strap_y2]]
    }
    foreach strap $straps {
        lappend pins [list $gate $side $strap]
        lassign $strap x1 y1 x2 y2
        rect m2 {*}$strap
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.01}] [expr {$x2 - 0.06}] [expr {$y2 - 0.01}]
    }
    return $pins
}

# resistor block

proc res_defaults {} {
    return {strap 6.0 narrow_strap 1.5 narrow {} turn 0}
}

proc res_layout {block channel_of} {
    set block [dict merge [res_defaults] $block]
    dict with block {}
    set cell [make_cell $model l $l guard 0]
    set shapes [mag_shapes $cell.mag]
    set pads {}
    foreach contact [dict get $shapes viali] {
        lappend pads [pad_around $shapes $contact]
    }
    set pads [lsort -real -index 1 $pads]
    set outline [cell_outline $shapes]

    # A resistor whose two nets share a channel, or one asked to turn, is turned on its side.
    # The others stand with the north net at the top.
    lassign $nets first second
    set turn [expr {$turn || [dict get $channel_of $first] eq [dict get $channel_of $second]}]
    if {$turn} {
        set turned {}
        foreach pad $pads {
            lassign $pad x1 y1 x2 y2
            lappend turned [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
        }
        set pads [lsort -real -index 0 $turned]
        lassign $outline x1 y1 x2 y2
        set outline [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
    } elseif {[dict get $channel_of $first] eq "n"} {
        set nets [list $second $first]
    }
    dict set block cell $cell
    dict set block turn $turn
    dict set block pads $pads
    dict set block nets $nets
    dict set block extent [span [list {*}$pads $outline]]
    dict set block left_net ""
    dict set block right_net ""
    dict set block well ""
    return $block
}

proc res_draw {block x y channel_of} {
    dict with block {}
    place $name $cell $x $y [expr {$turn ? 90 : 0}]
    set pins {}
    foreach pad $pads net $nets {
        lassign $pad x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2.0}]
        set half [expr {max(0.13, min($strap, $x2 - $x1 - 0.06) / 2.0)}]
        set via [list [expr {$x + $middle - $half}] [expr {$y + $y1 + 0.03}] \
                      [expr {$x + $middle + $half}] [expr {$y + $y2 - 0.03}]]
        if {$turn} {
            set via [list [expr {$x + $x1 + 0.03}] [expr {$y + ($y1 + $y2) / 2.0 - $half}] \
                          [expr {$x + $x2 - 0.03}] [expr {$y + ($y1 + $y2) / 2.0 + $half}]]
        }
        rect via1 {*}$via
        lassign $via vx1 vy1 vx2 vy2
        rect m1 $vx1 [expr {$vy1 - 0.03}] $vx2 [expr {$vy2 + 0.03}]
        rect m2 {*}[grow $via 0.03]
        set pin [grow $via 0.03]
        if {!$turn && $net in $narrow} {
            lassign $pin pin_x1 pin_y1 pin_x2 pin_y2
            set half [expr {min($narrow_strap, $pin_x2 - $pin_x1) / 2.0}]
            set pin [list [expr {$x + $middle - $half}] $pin_y1 [expr {$x + $middle + $half}] $pin_y2]
        }
        lappend pins [list $net [dict get $channel_of $net] $pin]
    }
    return $pins
}

# stacked input plates
# Each position holds a cap_mim_m3_1 with a cap_mim_m3_2 over it. met3 and met5 are the
# outer plates and met4 the inner one, which rises past the plates into the bus. The
# two contact fields of a position lie side by side, since they must not cross (cap2m.8).

proc stack_defaults {} {
    return {side 30.0 gap 1.2 columns 4 west 3.4 edge 0.6 contact 0.42 bus 4.8}
}

proc stack_layout {block} {
    set block [dict merge [stack_defaults] $block]
    dict with block {}
    set rows [expr {int(ceil($positions / double($columns)))}]
    set plates_x2 [expr {$west + $columns * $side + ($columns - 1) * $gap}]
    set plates_y2 [expr {$edge + $rows * $side + ($rows - 1) * $gap}]
    dict set block rows $rows
    dict set block plates_x2 $plates_x2
    dict set block plates_y2 $plates_y2
    dict set block width [expr {max($width, $plates_x2 + $edge)}]
    dict set block height [expr {$plates_y2 + 0.3 + $bus}]
    return $block
}

proc stack_draw {block} {
    dict with block {}
    set outer_y2 [expr {$plates_y2 + 0.3}]
    set bus_y2 [expr {$outer_y2 + $bus}]

    # plates and their contact fields
    for {set index 0} {$index < $positions} {incr index} {
        set x1 [expr {$west + ($index % $columns) * ($side + $gap)}]
        set y1 [expr {$edge + ($index / $columns) * ($side + $gap)}]
        set x2 [expr {$x1 + $side}]
        set y2 [expr {$y1 + $side}]
        set field [expr {$contact * $side}]
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcap2 $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x1 + 0.4 + $field}] [expr {$y2 - 0.4}]
        rect mim2cc [expr {$x2 - 0.4 - $field}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    }

    # outer plates on met3 and met5, inner plate and bus on met4
    rect m3 0 0.3 [expr {$plates_x2 + 0.3}] $outer_y2
    rect m5 0.4 0.3 [expr {$plates_x2 + 0.3}] $outer_y2
    rect m4 [expr {$west - 0.4}] 0.2 [expr {$width - 0.3}] [expr {$bus_y2 - 0.2}]

    # The outer plates meet on an island west of the inner plate, which keeps 1.34 um
    # from every capm2 (cap2m.11).
    set island_x2 [expr {$west - 1.4}]
    rect m4 0.4 0.3 $island_x2 $outer_y2
    for {set y [expr {0.3 + 0.6}]} {$y + 2.0 < $outer_y2} {set y [expr {$y + 2.4}]} {
        rect via3 0.5 $y [expr {$island_x2 - 0.1}] [expr {$y + 1.4}]
        rect via4 0.5 $y [expr {$island_x2 - 0.1}] [expr {$y + 1.4}]
    }

    # met3 strip under the bus, for drops anywhere along it
    # It keeps 1.2 um from the outer plate (capm.2b_a) and 1.34 um from every capm (capm.11).
    lassign $strip_span strip_x1 strip_x2
    set strip [list [expr {max(0.6, $strip_x1)}] [grid [expr {$outer_y2 + 1.25}]] \
        [expr {min($width - 0.6, $strip_x2)}] [grid [expr {$bus_y2 - 0.5}]]]
    rect m3 {*}$strip
    lassign $strip sx1 sy1 sx2 sy2
    rect via3 [expr {$sx1 + 0.15}] [expr {$sy1 + 0.15}] [expr {$sx2 - 0.15}] [expr {$sy2 - 0.15}]
    dict set block strip $strip
    dict set block bus_y2 $bus_y2
    return $block
}

# plates over the rows
# A cap_mim_m3_2 lies on met4 and met5 over the rows, whose routing stays below met4.
# Each plate comes down to the tracks of its nets on a stack of vias, the bottom plate
# from a met4 tab and the top plate through a met4 island that keeps 1.34 um from the
# capm2 (cap2m.11).

proc over_draw {name w l nets x y tracks_of} {
    lassign [list $x $y [expr {$x + $w}] [expr {$y + $l}]] cx1 cy1 cx2 cy2
    rect m4 [expr {$cx1 - 0.3}] [expr {$cy1 - 0.3}] [expr {$cx2 + 0.3}] [expr {$cy2 + 0.3}]
    rect mimcap2 $cx1 $cy1 $cx2 $cy2
    rect mim2cc [expr {$cx1 + 0.4}] [expr {$cy1 + 0.4}] [expr {$cx2 - 0.4}] [expr {$cy2 - 0.4}]
    rect m5 [expr {$cx1 + 0.1}] [expr {$cy1 + 0.1}] [expr {$cx2 - 0.1}] [expr {$cy2 - 0.1}]

    lassign $nets top_net bottom_net
    set stacks {}
    foreach net [list $bottom_net $top_net] column [list [expr {$cx1 + 0.3}] [expr {$cx2 - 1.9}]] {
        lassign [dict get $tracks_of $net] track_y1 track_y2
        set below [expr {$track_y2 < $cy1}]
        set sx1 $column
        set sx2 [expr {$column + 1.6}]
        if {$net eq $bottom_net} {
            set tab_y [expr {$below ? $cy1 - 0.3 : $cy2 + 0.3}]
            set far_y $tab_y
        } else {
            # met5 down to an island clear of the plate
            set tab_y [expr {$below ? $cy1 - 1.4 : $cy2 + 1.4}]
            set far_y [expr {$below ? $tab_y - 1.6 : $tab_y + 1.6}]
            set inner_y [expr {$below ? $cy1 + 0.1 : $cy2 - 0.1}]
            rect m5 $sx1 [expr {min($far_y, $inner_y)}] $sx2 [expr {max($far_y, $inner_y)}]
            rect via4 [expr {$sx1 + 0.1}] [expr {min($tab_y, $far_y) + 0.1}] [expr {$sx2 - 0.1}] [expr {max($tab_y, $far_y) - 0.1}]
        }
        if {($below && $far_y < $track_y2) || (!$below && $far_y > $track_y1)} {
            error "$name: the plate lies over the track of $net"
        }
        set stack_y1 [expr {$track_y1 + 0.06}]
        set stack_y2 [expr {$track_y2 - 0.06}]
        rect m4 $sx1 [expr {min($tab_y, $stack_y1 - 0.1)}] $sx2 [expr {max($tab_y, $stack_y2 + 0.1)}]
        rect via3 [expr {$sx1 + 0.2}] $stack_y1 [expr {$sx2 - 0.2}] $stack_y2
        rect m3 [expr {$sx1 + 0.1}] [expr {$stack_y1 - 0.06}] [expr {$sx2 - 0.1}] [expr {$stack_y2 + 0.06}]
        rect via2 [expr {$sx1 + 0.3}] $stack_y1 [expr {$sx2 - 0.3}] $stack_y2
        rect m2 [expr {$sx1 + 0.2}] [expr {$stack_y1 - 0.03}] [expr {$sx2 - 0.2}] [expr {$stack_y2 + 0.03}]
        rect via1 [expr {$sx1 + 0.3}] $stack_y1 [expr {$sx2 - 0.3}] $stack_y2
        lappend stacks [list $net [list [expr {$sx1 + 0.2}] [expr {$stack_y1 - 0.03}] [expr {$sx2 - 0.2}] [expr {$stack_y2 + 0.03}]]]
    }
    return $stacks
}

# guard rings about their centre line

proc guard_defaults {} {
    return {metal 0.6 rungs {} tap p}
}

proc guard_draw {ring} {
    set ring [dict merge [guard_defaults] $ring]
    dict with ring {}
    lassign $box x1 y1 x2 y2
    # The kit's side vias would meet its top and bottom ones at the corners
    # closer than mcon.2 allows, so the sides are held back from them.
    set side [expr {100.0 * ($y2 - $y1 - 1.0) / ($y2 - $y1 - 0.17)}]
    lassign [dict get {p {psd psc psub} n {nsd nsc nwell}} $tap] diffusion contact well
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diffusion plus_contact_type $contact sub_type $well \
        viagb 100 viagt 100 viagl $side viagr $side full_metal 1]]
    box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
        [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
    set save_snap [snap]
    snap internal
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    snap $save_snap
    set half [expr {$metal / 2.0}]

    # rungs
    # The rungs keep every transistor within 15 um of a tap (LU.2) in a row of limited height.
    foreach y $rungs {
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        rect $contact [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    rect m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect m1 [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect m1 [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# well rings
# A ring runs gap out from its blocks, and its metal ends margin out.

proc well_defaults {} {
    return {gap 1.0 margin 1.3}
}

# one ring round each run of neighbours in a well
proc well_draw {blocks origins y channel_of} {
    set gap [dict get [well_defaults] gap]
    set runs {}
    set previous ""
    foreach block $blocks origin $origins {
        set well [dict get $block well]
        set box [shift [dict get $block extent] $origin $y]
        if {$well ne "" && $well eq $previous} {
            lset runs end 1 [span [list [lindex $runs end 1] $box]]
        } elseif {$well ne ""} {
            lappend runs [list $well $box]
        }
        set previous $well
    }
    set pins {}
    foreach run $runs {
        lassign $run well box
        set ring [grow $box $gap]
        guard_draw [dict create box $ring tap n]
        lassign $ring x1 y1 - y2
        set side [dict get $channel_of $well]
        set ring_y [expr {$side eq "n" ? $y2 : $y1}]
        set via [list [expr {$x1 - 0.27}] [expr {$ring_y - 0.24}] [expr {$x1 + 0.37}] [expr {$ring_y + 0.24}]]
        via1 {*}$via
        lappend pins [list $well $side [grow $via 0.03]]
    }
    return $pins
}

# channels: met1 tracks along the row, met2 straps across them

proc track_boxes {tracks edge direction x1 x2} {
    set space [track_space]
    set boxes {}
    set at $edge
    foreach {net width} $tracks {
        if {$direction eq "n"} {
            dict set boxes $net [list $x1 $at $x2 [expr {$at + $width}]]
            set at [expr {$at + $width + $space}]
        } else {
            dict set boxes $net [list $x1 [expr {$at - $width}] $x2 $at]
            set at [expr {$at - $width - $space}]
        }
    }
    return $boxes
}

proc track_space {} { return 0.2 }

proc channel_height {tracks} {
    set total 0
    foreach {net width} $tracks { set total [expr {$total + $width + [track_space]}] }
    return $total
}

proc route {tracks pins reach {drops {}} {fixed {}}} {
    set straps $fixed

    # nets with a drop go straight down to it and need no track
    foreach pin $pins {
        lassign $pin net - box
        if {![dict exists $drops $net]} continue
        lassign $box x1 - x2 y2
        lassign [dict get $drops $net] - drop_y1 - drop_y2
        set strap [list $x1 $drop_y1 $x2 $y2]
        rect m2 {*}$strap
        rect via2 [expr {$x1 + 0.06}] [expr {$drop_y1 + 0.1}] [expr {$x2 - 0.06}] [expr {$drop_y2 - 0.1}]
        lappend straps [list $net $strap]
    }

    dict for {net track} $tracks {
        set ends {}
        foreach pin $pins {
            lassign $pin pin_net - box
            if {$pin_net ne $net} continue
            lassign $box x1 y1 x2 y2
            lassign $track - ty1 - ty2
            lappend straps [list $net $box]
            set strap [list $x1 [expr {min($y1, $ty1)}] $x2 [expr {max($y2, $ty2)}]]
            rect m2 {*}$strap
            lappend straps [list $net $strap]
            via1 [expr {$x1 + 0.03}] [expr {$ty1 + 0.06}] [expr {$x2 - 0.03}] [expr {$ty2 - 0.06}]
            lappend ends $x1 $x2
        }
        if {[dict exists $reach $net]} { lappend ends {*}[dict get $reach $net] }
        if {[llength $ends]} {
            rect m1 [tcl::mathfunc::min {*}$ends] $ty1 [tcl::mathfunc::max {*}$ends] $ty2
        }
    }

    foreach first $straps {
        foreach second $straps {
            lassign $first net_a a
            lassign $second net_b b
            lassign $a ax1 ay1 ax2 ay2
            lassign $b bx1 by1 bx2 by2
            if {$ax1 > $bx1 || $a eq $b} continue
            set low [expr {max($ay1, $by1)}]
            set high [expr {min($ay2, $by2)}]
            if {$low >= $high || $bx1 - $ax2 >= 0.3} continue
            if {$net_a ne $net_b} { error "straps of $net_a and $net_b meet near x = $bx1 ($a and $b)" }
            if {$bx1 > $ax2} { rect m2 $ax2 $low $bx1 $high }
        }
    }
    return $straps
}

# row placement
# Neighbours with one net on their facing spines share a single spine.
# Where the well changes, each side that lies in a well keeps room for its ring.

proc row_origins {blocks start channel_of} {
    set margin [dict get [well_defaults] margin]
    set origins {}
    set x $start
    set previous ""
    set previous_well ""
    foreach block $blocks {
        lassign [dict get $block extent] x1 - x2
        set well [dict get $block well]
        set space [expr {$previous eq "" ? 0.0 : 1.5}]
        if {$well ne $previous_well} {
            set space [expr {$space + ($well ne "") * $margin + ($previous_well ne "") * $margin}]
        }
        if {$previous ne "" && $well eq $previous_well && [dict get $previous right_net] ne "" &&
            [dict get $previous right_net] eq [dict get $block left_net] &&
            ![dict exists $channel_of [dict get $block left_net]]} {
            set shared [dict get $previous spines right]
            set here [dict get $block spines left]
            set origin [grid [expr {[lindex $origins end] + [lindex $shared 1] - [lindex $here 1]}]]
        } else {
            set origin [grid [expr {$x + $space - $x1}]]
        }
        lappend origins $origin
        set x [expr {$origin + $x2}]
        set previous $block
        set previous_well $well
    }
    if {$previous_well ne ""} { set x [expr {$x + $margin}] }
    return [list $origins $x]
}

proc next_fold {fingers rows} {
    for {set next [expr {$rows + 1}]} {$next <= $fingers / 2} {incr next} {
        if {$fingers % $next == 0} { return $next }
    }
    return 0
}

proc block_height {block} {
    lassign [dict get $block extent] - y1 - y2
    set out [expr {[dict get $block well] ne "" ? [dict get [well_defaults] margin] : 0.0}]
    return [expr {$y2 - $y1 + 2 * $out}]
}

# Transistors are folded into more rows until the row ends at limit, and no row grows
# higher than highest. Each step takes the fold that leaves the row lowest, and of those
# the one that narrows it most.
proc fold_row {blocks start limit highest channel_of} {
    set folded {}
    while {[lindex [row_origins $blocks $start $channel_of] 1] > $limit} {
        set height 0
        foreach block $blocks { set height [expr {max($height, [block_height $block])}] }
        set best {}
        for {set index 0} {$index < [llength $blocks]} {incr index} {
            set block [lindex $blocks $index]
            if {![dict exists $block fingers]} continue
            set rows [next_fold [dict get $block fingers] [dict get $block rows]]
            if {!$rows} continue
            set key [list [dict get $block name] $rows]
            if {![dict exists $folded $key]} {
                dict set block rows $rows
                dict set folded $key [mos_layout $block]
            }
            set candidate [dict get $folded $key]
            lassign [dict get $block extent] x1 - x2
            lassign [dict get $candidate extent] fold_x1 - fold_x2
            set gain [expr {($x2 - $x1) - ($fold_x2 - $fold_x1)}]
            if {$gain <= 0} continue
            set after [grid [expr {max($height, [block_height $candidate])}]]
            if {$after > $highest} continue
            if {$best eq "" || $after < [lindex $best 0] || ($after == [lindex $best 0] && $gain > [lindex $best 1])} {
                set best [list $after $gain $index $candidate]
            }
        }
        if {$best eq ""} {
            error "the row of [dict get [lindex $blocks 0] name] does not fit within [format %.2f $limit] um\
                and [format %.2f $highest] um high: move a device to another row"
        }
        lset blocks [lindex $best 2] [lindex $best 3]
    }
    return $blocks
}

# block of one device
proc device_block {name options device channel_of} {
    set params [dict get $device params]
    set model [regsub {^sky130_fd_pr__} [dict get $device model] {}]
    if {[string match ?fet_* $model]} {
        lassign [dict get $device nets] drain gate source bulk
        set well [expr {[string match pfet_* $model] ? $bulk : ""}]
        if {$well eq "" && $bulk ne "VSS"} { error "$name: the bulk of an nfet must be VSS" }
        set copies [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]
        set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
        set fingers [expr {$nf * $copies}]
        set block [dict merge $options [dict create name $name model [dict get $device model] fingers $fingers \
            w [grid [expr {[dict get $params w] / $nf}]] l [grid [dict get $params l]] \
            nets [dict create drain $drain gate $gate source $source] well $well routed [dict keys $channel_of]]]
        return [mos_layout $block]
    }
    if {[string match res_* $model]} {
        set block [dict merge $options [dict create name $name \
            model [dict get $device model] l [grid [dict get $params l]] \
            nets [lrange [dict get $device nets] 0 1]]]
        return [res_layout $block $channel_of]
    }
    error "$name: no block draws $model"
}

# floor plan

set schematic [read_subckt [file join $root cells lna.spice] lna]

# Channels run south to north, one under each row and one over the last. The first
# lists its tracks from its row down, the others from the row under them up.
set channels {
    {VDD 2.0 VB3 0.6 F 0.6 VSS 3.0}
    {X 1.0 G3 0.6 SB 0.4 EN 0.4 OUT 2.5 VB1 2.0}
    {P 0.6 Q 0.6 MID 0.4 VB3 0.6 VSS 1.0 VDD 1.0 ENB 0.4 GSB 0.4 C 0.4 A 0.4 GS 0.4 EN 0.4}
    {B 0.4 K 0.4 VDD 1.0 VSS 1.0 VB3 0.6}
}
set dropped {S s}
# A spine that two neighbours share is drawn 2 um wide, so that their gate side bars under it stay apart.
set rows {
    {
        XM2  {even source odd drain wide {VSS 5.0 D2 2.0} wide_sides 0 gate_strap 1.5}
        XM2C {even source odd drain wide {D2 2.0 OUT 2.0} gate_strap 1.5}
        XM3  {even drain odd source wide {OUT 2.0 VSS 3.0}}
        XRL  {narrow {OUT}}
        XRF  {}
        XMSF {even source odd drain}
        XRG3 {}
        XM1  {even drain odd source wide {S 4.0}}
        XR1  {narrow {X}}
        XRB  {}
        XMSB {}
    }
    {
        XMCS  {gate_strap 1.5}
        XRST  {}
        XMNE1 {}
        XMB1  {}
        XMB2  {}
        XMP3  {}
        XMP4  {}
        XMNE3 {}
        XMB3  {}
        XMST  {}
    }
    {
        XMSN  {}
        XMS   {wide {T 2.0}}
        XMSE  {wide {T 2.0}}
        XMR1  {}
        XRR   {turn 1}
        XMR2  {}
        XMNI  {}
        XMNEB {}
        XMPI  {}
        XMPE  {}
        XMSP  {}
        XMP1  {}
        XMP2  {}
        XMPG  {}
        XMNG  {}
    }
}
# Each riser joins the tracks of its net in the channels named, west of the rows between them.
set risers {VDD {0 2 3} VB3 {0 2 3} EN {1 2}}
set west_ports {VDD 0 OUT 1 EN 1 GS 2}
set east_ports {}

# channel sides of each row
# A net in both channels of a row is taken to the north one.
set row_channels {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    set channel_of {}
    foreach {net width} [lindex $channels $index] { dict set channel_of $net s }
    foreach {net width} [lindex $channels [expr {$index + 1}]] { dict set channel_of $net n }
    if {$index == 0} { set channel_of [dict merge $channel_of $dropped] }
    lappend row_channels $channel_of
}

cellname create lna

set row_blocks {}
foreach row $rows channel_of $row_channels {
    set blocks {}
    dict for {name options} $row {
        lappend blocks [device_block $name $options [dict get $schematic $name] $channel_of]
    }
    lappend row_blocks $blocks
}

# Plates over the rows lie on met4 and met5, clear of every track of their own nets. Each
# starts over the west end of a device and comes down to its nets in the channels named,
# top net first.
set over {
    XCC3 {at XRL channels {1 1}}
    XCB1 {at XMNE1 channels {1 3}}
    XCB3 {at XMNE3 channels {3 3}}
}

# The input plates are the stacked pairs, and every other device has a place in a row or over one.
set placed [dict merge [concat {*}$rows] $over]
set positions 0
set lower 0
dict for {name device} $schematic {
    set model [dict get $device model]
    if {![string match *cap_mim_m3_? $model] || [dict exists $placed $name]} {
        if {![dict exists $placed $name]} { error "$name has no place in the floor plan" }
        if {[dict exists $over $name] && ![string match *m3_2 $model]} { error "$name: only a cap_mim_m3_2 lies over the rows" }
        continue
    }
    set params [dict get $device params]
    if {[dict get $params w] != 30 || [dict get $params l] != 30} { error "$name: an input plate must be 30 by 30 um" }
    if {[string match *m3_2 $model] && [dict get $device nets] eq {IN S}} {
        incr positions
    } elseif {[string match *m3_1 $model] && [dict get $device nets] eq {S IN}} {
        incr lower
    } else {
        error "$name: an input plate joins S and IN, with S on met4"
    }
}
if {$positions != $lower} { error "$lower input plates on met3 against $positions on met4: each position holds one of each" }
set mim [stack_layout [dict create positions $positions width 131.04]]

set width [dict get $mim width]
set ring_inset 0.9
set west_zone [expr {$ring_inset + 4.0}]
set west_via [expr {$ring_inset + 0.3 + 1.2}]
set east_via [expr {$width - $ring_inset - 0.3 - 1.2 - 0.5}]

# riser places, west of the rows
set riser_x [expr {$west_via + 0.9}]
set riser_boxes {}
dict for {net span} $risers {
    set riser_width 1.0
    foreach channel $span {
        set riser_width [expr {min($riser_width, [dict get [lindex $channels $channel] $net])}]
    }
    dict set riser_boxes $net [list $riser_x [expr {$riser_x + $riser_width}]]
    set riser_x [expr {$riser_x + $riser_width + 0.4}]
}
set starts [lrepeat [llength $rows] [expr {max($west_zone, $riser_x + 0.2)}]]

# A row ends short of the east edge, and stays low
# enough for the rungs on either side to keep its middle within 15 um of a tap (LU.2).
set rung_gap 0.8
set highest [expr {2 * (15.0 - $rung_gap) - 1.0}]
set limits [lrepeat [llength $rows] [expr {$east_via - 1.0}]]
for {set index 0} {$index < [llength $rows]} {incr index} {
    lset row_blocks $index [fold_row [lindex $row_blocks $index] [lindex $starts $index] \
        [lindex $limits $index] $highest [lindex $row_channels $index]]
}
load lna

# ring, row and channel heights
set ring_box [list $ring_inset [expr {[dict get $mim height] + 0.6}] [expr {$width - $ring_inset}] 0]
set channel_gap 1.4
set margin [dict get [well_defaults] margin]
set edge [expr {[lindex $ring_box 1] + 0.8 + [channel_height [lindex $channels 0]] + $channel_gap}]
set tracks [list [track_boxes [lindex $channels 0] [expr {$edge - $channel_gap}] s 0 0]]
set row_ys {}
set rungs {}
foreach blocks $row_blocks channel [lrange $channels 1 end] {
    set row_bottom 1e9; set row_top -1e9
    foreach block $blocks {
        lassign [dict get $block extent] - y1 - y2
        set out [expr {[dict get $block well] ne "" ? $margin : 0.0}]
        set row_bottom [expr {min($row_bottom, $y1 - $out)}]
        set row_top [expr {max($row_top, $y2 + $out)}]
    }
    set row_y [grid [expr {$edge - $row_bottom}]]
    set north_edge [expr {$row_y + $row_top + $channel_gap}]
    lappend row_ys $row_y
    lappend rungs [expr {$edge - $rung_gap}] [expr {$north_edge - $channel_gap + $rung_gap}]
    lappend tracks [track_boxes $channel $north_edge n 0 0]
    set edge [expr {$north_edge + [channel_height $channel] - [track_space] + $channel_gap}]
}
lset ring_box 3 [expr {$north_edge + [channel_height [lindex $channels end]] + 0.8}]

# The ring paints the substrate over its whole box, so it goes down before the wells inside it.
guard_draw [dict create box $ring_box rungs $rungs]

# rows, west to east
set pins {}
set row_origin_lists {}
set row_ends {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    set blocks [lindex $row_blocks $index]
    set channel_of [lindex $row_channels $index]
    set row_y [lindex $row_ys $index]
    lassign [row_origins $blocks [lindex $starts $index] $channel_of] origins row_east
    lappend row_origin_lists $origins
    lappend row_ends $row_east
    set row_pins {}
    foreach block $blocks origin $origins {
        if {[dict exists $block fingers]} {
            lappend row_pins {*}[mos_draw $block $origin $row_y $channel_of]
        } else {
            lappend row_pins {*}[res_draw $block $origin $row_y $channel_of]
        }
    }
    lappend row_pins {*}[well_draw $blocks $origins $row_y $channel_of]
    foreach pin $row_pins {
        lassign $pin net side box
        lappend pins [list $net [expr {$side eq "n" ? $index + 1 : $index}] $box]
    }
}

# input plates
# The strip under the bus reaches only as far as the drops.
set drop_boxes {}
foreach pin $pins {
    lassign $pin net channel box
    if {$net eq "S" && $channel == 0} { lappend drop_boxes $box }
}
lassign [span $drop_boxes] drop_x1 - drop_x2
dict set mim strip_span [list [expr {$drop_x1 - 1.0}] [expr {$drop_x2 + 1.0}]]
set mim [stack_draw $mim]

# plates over the rows
set over_boxes {}
dict for {name placement} $over {
    set device [dict get $schematic $name]
    set w [dict get $device params w]
    set l [dict get $device params l]
    set x ""
    for {set index 0} {$index < [llength $rows]} {incr index} {
        foreach block [lindex $row_blocks $index] origin [lindex $row_origin_lists $index] {
            if {[dict get $block name] eq [dict get $placement at]} {
                set x [expr {$origin + [lindex [dict get $block extent] 0]}]
                set row $index
            }
        }
    }
    if {$x eq ""} { error "$name: no device [dict get $placement at] in the rows" }
    set low [expr {[lindex $ring_box 1] + 2.0}]
    set high [expr {[lindex $ring_box 3] - 2.0}]
    set below 0
    set tracks_of {}
    foreach net [dict get $device nets] channel [dict get $placement channels] clearance {3.0 0.3} {
        set track [dict get [lindex $tracks $channel] $net]
        dict set tracks_of $net [list [lindex $track 1] [lindex $track 3]]
        if {$channel > $row} {
            set high [expr {min($high, [lindex $track 1] - $clearance)}]
        } else {
            set low [expr {max($low, [lindex $track 3] + $clearance)}]
            set below 1
        }
    }
    set y [expr {$below ? $low : $high - $l}]
    if {$y < $low || $y + $l > $high} { error "$name: [format %.2f $l] um of plate does not fit between its tracks" }
    if {$x + $w > $width - $ring_inset - 1.5} { error "$name: the plate runs past the east edge" }
    set box [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
    foreach other $over_boxes {
        if {[touches [grow $box 2.0] $other]} { error "$name: the plate overlaps another over the rows ([join [lmap v [concat $box $other] {format %.1f $v}]])" }
    }
    lappend over_boxes $box
    foreach stack [over_draw $name $w $l [dict get $device nets] $x $y $tracks_of] channel [dict get $placement channels] {
        lassign $stack net box
        lappend pins [list $net $channel $box]
    }
}

# risers
dict for {net box} $riser_boxes {
    set span [dict get $risers $net]
    lassign $box x1 x2
    lassign [dict get [lindex $tracks [lindex $span 0]] $net] - y1
    lassign [dict get [lindex $tracks [lindex $span end]] $net] - - - y2
    foreach channel $span {
        lappend pins [list $net $channel [list $x1 $y1 $x2 $y2]]
    }
}

# Straps rise through the channels under their own, so the channels are routed north first.
set straps {}
for {set channel [expr {[llength $channels] - 1}]} {$channel >= 0} {incr channel -1} {
    set reach {}
    foreach {net at} $west_ports {
        if {$at == $channel} { dict set reach $net [list [expr {$west_via - 0.2}]] }
    }
    foreach {net at} $east_ports {
        if {$at == $channel} { dict set reach $net [list [expr {$east_via + 0.7}]] }
    }
    if {[dict exists [lindex $tracks $channel] VSS]} {
        dict set reach VSS [list $ring_inset [expr {$width - $ring_inset}]]
    }
    set drops {}
    if {$channel == 0} { dict set drops S [dict get $mim strip] }
    set here {}
    foreach pin $pins {
        if {[lindex $pin 1] == $channel} { lappend here $pin }
    }
    set straps [route [lindex $tracks $channel] $here $reach $drops $straps]
}

# VSS rail and risers on met3
# The rail over the VSS track of the first channel carries the return of M2 and M3 to the
# port, and a riser at each side joins it to the VSS tracks of the other channels. Stacks
# down to the tracks keep 0.35 um from the met2 of every other net.
set rail_channels {}
for {set channel 0} {$channel < [llength $channels]} {incr channel} {
    if {[dict exists [lindex $tracks $channel] VSS]} { lappend rail_channels $channel }
}
lassign [dict get [lindex $tracks 0] VSS] - rail_y1 - rail_y2
lassign [dict get [lindex $tracks [lindex $rail_channels end]] VSS] - - - top_y2
set riser_span {0.3 2.3}
set east_span [list [expr {$width - $ring_inset - 2.0}] [expr {$width - $ring_inset}]]
# The rail breaks over the drops of S, which would otherwise couple to it.
set gaps {}
foreach strap $straps {
    lassign $strap net box
    lassign $box x1 y1 x2 y2
    if {$net eq "S" && $y1 < $rail_y2 && $y2 > $rail_y1} { lappend gaps [list [expr {$x1 - 0.5}] [expr {$x2 + 0.5}]] }
}
set rail_x 0
foreach gap [lsort -real -index 0 $gaps] {
    lassign $gap gap_x1 gap_x2
    if {$gap_x1 - $rail_x >= 1.0} { rect m3 $rail_x $rail_y1 $gap_x1 $rail_y2 }
    set rail_x [expr {max($rail_x, $gap_x2)}]
}
rect m3 $rail_x $rail_y1 [lindex $east_span 1] $rail_y2
foreach span [list $riser_span $east_span] {
    rect m3 [lindex $span 0] $rail_y1 [lindex $span 1] $top_y2
}
set stack_boxes {}
for {set x [expr {$ring_inset + 0.6}]} {$x + 0.8 < [lindex $east_span 1] - 0.3} {set x [expr {$x + 1.6}]} {
    lappend stack_boxes [list $x [expr {$rail_y1 + 0.1}] [expr {$x + 0.8}] [expr {$rail_y2 - 0.1}]]
}
foreach channel [lrange $rail_channels 1 end] {
    lassign [dict get [lindex $tracks $channel] VSS] - y1 - y2
    foreach span [list $riser_span $east_span] {
        lappend stack_boxes [list [expr {[lindex $span 0] + 0.6}] [expr {$y1 + 0.1}] [expr {[lindex $span 1] - 0.6}] [expr {$y2 - 0.1}]]
    }
}
foreach stack $stack_boxes {
    set clear 1
    foreach strap $straps {
        if {[touches [grow $stack 0.4] [lindex $strap 1]]} { set clear 0; break }
    }
    if {$clear} {
        via1 {*}$stack
        via2 {*}$stack
    }
}
foreach strap $straps {
    lassign $strap net box
    lassign $box x1 y1 x2 y2
    if {$net eq "VSS" && $x2 - $x1 >= 0.5 && $y1 <= $rail_y1 + 0.01 && $y2 >= $rail_y2 - 0.01} {
        via2 [expr {$x1 + 0.05}] [expr {$rail_y1 + 0.1}] [expr {$x2 - 0.05}] [expr {$rail_y2 - 0.1}]
    }
}
port_label VSS m3 [list 0 $rail_y1 0.5 $rail_y2] w

# ports on the cell edge
foreach {net channel} $west_ports {
    lassign [dict get [lindex $tracks $channel] $net] - y1 - y2
    via1 $west_via [expr {$y1 + 0.06}] [expr {$west_via + 0.5}] [expr {$y2 - 0.06}]
    rect m2 0 [expr {$y1 + 0.03}] [expr {$west_via + 0.53}] [expr {$y2 - 0.03}]
    port_label $net m2 [list 0 [expr {$y1 + 0.03}] 0.5 [expr {$y2 - 0.03}]] w
}
foreach {net channel} $east_ports {
    lassign [dict get [lindex $tracks $channel] $net] - y1 - y2
    via1 $east_via [expr {$y1 + 0.06}] [expr {$east_via + 0.5}] [expr {$y2 - 0.06}]
    rect m2 [expr {$east_via - 0.03}] [expr {$y1 + 0.03}] $width [expr {$y2 - 0.03}]
    port_label $net m2 [list [expr {$width - 0.5}] [expr {$y1 + 0.03}] $width [expr {$y2 - 0.03}]] e
}
set in_y [expr {[dict get $mim plates_y2] / 2.0}]
port_label IN m3 [list 0 [expr {$in_y - 5.0}] 0.5 [expr {$in_y + 5.0}]] w

set height [expr {[lindex $ring_box 3] + $ring_inset}]
puts "lna: [format %.2f $width] x [format %.2f $height] um, ring top at [format %.2f [lindex $ring_box 3]] um,\
    rows end at [join [lmap x $row_ends {format %.2f $x}] {, }] um"
gds write lna
quit -noprompt
