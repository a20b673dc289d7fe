set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]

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

proc cell_shapes {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set shapes {}
    set layer ""
    # Magic writes a cell without magscale, in units of 10 nm rather than 5 nm, when every
    # edge lies on the 10 nm grid.
    set units 100.0
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} { set units [expr {100.0 * $down / $up}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 / $units}] [expr {$y1 / $units}] \
                [expr {$x2 / $units}] [expr {$y2 / $units}]]
        }
    }
    return $shapes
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

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# transistor block

proc mos_defaults {} {
    return {even drain odd source rows 1 spine 1.0 bar_height 2.5 bar_gap 0.4 thin_bar 0.6 spine_gap 0.4
            gate_gap 0.2 gate_bar 1.0 gate_side 1.0 gate_strap 1.5 wide_sides 1 routed {} well ""}
}

proc mos_layout {block} {
    set block [dict merge [mos_defaults] $block]
    dict with block {}
    set cell [make_cell $model w $w l $l nf [expr {$fingers / $rows}] m $rows guard 0]
    set shapes [cell_shapes $cell]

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
    # Under the input plates a thin bar at each end of the fingers couples less to IN than
    # bars that fill them, so only a block with no thin_bar fills its fingers.
    lassign [lindex $bodies 0] body_y1 body_y2
    set usable [expr {$body_y2 - $body_y1}]
    if {$thin_bar > 0 && $usable >= 2 * $thin_bar + $bar_gap} {
        set count 2
        set height $thin_bar
        set pitch [expr {$usable - $height}]
    } else {
        set count [expr {2 * max(1, round(($usable + $bar_gap) / (2 * ($bar_height + $bar_gap))))}]
        # Fingers narrower than two bars and their gap close the gap down to the met2 spacing.
        if {$count == 2} { set bar_gap [expr {max(0.14, min($bar_gap, $usable - 2 * 0.32))}] }
        set height [expr {($usable - ($count - 1) * $bar_gap) / $count}]
        set pitch [expr {$height + $bar_gap}]
    }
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
    place $cell $x $y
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

    # gate bars of S doubled on met2 between the spines
    # The met2 keeps 0.28 um from the bars and spines, as wide met2 needs (m2.3ab). Other
    # gates stay on met1, since under the input plates their met2 would couple to IN.
    set gate [dict get $nets gate]
    set inner_x1 [expr {$x + [lindex $columns 0] - 0.25}]
    set inner_x2 [expr {$x + [lindex $columns end] + 0.25}]
    foreach bar $gate_bars {
        lassign [shift $bar $x $y] - y1 - y2
        rect m1 {*}[shift $bar $x $y]
        if {$gate ne "S"} continue
        rect m2 $inner_x1 [expr {$y1 + 0.07}] $inner_x2 [expr {$y2 - 0.07}]
        rect via1 [expr {$inner_x1 + 0.06}] [expr {$y1 + 0.08}] [expr {$inner_x2 - 0.06}] [expr {$y2 - 0.08}]
    }
    lassign $sides west_side east_side
    rect m1 [expr {$x + $gate_x1}] [expr {$y + $gate_y1}] [expr {$x + $gate_x1 + $west_side}] [expr {$y + $gate_y2}]
    rect m1 [expr {$x + $gate_x2 - $east_side}] [expr {$y + $gate_y1}] [expr {$x + $gate_x2}] [expr {$y + $gate_y2}]

    # gate straps off the bar that faces the gate's channel
    # Under the input plates a strap as wide as the fingers couples the gate to IN,
    # so a narrow strap is drawn at each end of the fingers instead.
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
        if {$gate eq "S"} continue
        lassign $strap x1 y1 x2 y2
        rect m2 {*}$strap
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.01}] [expr {$x2 - 0.06}] [expr {$y2 - 0.01}]
    }
    return $pins
}

# resistor block

proc res_defaults {} {
    return {strap 6.0 narrow_strap 1.5 narrow {}}
}

proc res_layout {block channel_of} {
    set block [dict merge [res_defaults] $block]
    dict with block {}
    set cell [make_cell $model l $l guard 0]
    set shapes [cell_shapes $cell]
    set pads {}
    foreach contact [dict get $shapes viali] {
        lappend pads [pad_around $shapes $contact]
    }
    set pads [lsort -real -index 1 $pads]
    set outline [cell_outline $shapes]

    # A resistor whose two nets share a channel is turned on its side.
    # The others stand with the north net at the top.
    lassign $nets first second
    set turn [expr {[dict get $channel_of $first] eq [dict get $channel_of $second]}]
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
    place $cell $x $y [expr {$turn ? 90 : 0}]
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

# mim array

proc mim_defaults {} {
    return {gap 1.2 bus 4.8 bus_width 4.0 strap_space 1.5 strip_span {0 1e9}}
}

proc mim_layout {block} {
    set block [dict merge [mim_defaults] $block]
    dict with block {}
    set cells {}
    foreach plate $plates {
        set size [list [dict get $plate w] [dict get $plate l]]
        if {![dict exists $cells $size]} {
            set cell [make_cell sky130_fd_pr__cap_mim_m3_1 w [lindex $size 0] l [lindex $size 1]]
            set shapes [cell_shapes $cell]
            set capm [span [dict get $shapes mimcap]]
            set plate_m4 {}
            set contact_m4 {}
            foreach box [dict get $shapes metal4] {
                if {[touches $box $capm]} { lappend plate_m4 $box } else { lappend contact_m4 $box }
            }
            dict set cells $size [dict create cell $cell m3 [span [dict get $shapes metal3]] \
                capm $capm top [span $plate_m4] contact [span $contact_m4]]
        }
    }
    set slot_w 0; set slot_h 0
    dict for {size info} $cells {
        lassign [dict get $info m3] x1 y1 x2 y2
        set slot_w [expr {max($slot_w, $x2 - $x1)}]
        set slot_h [expr {max($slot_h, $y2 - $y1)}]
    }
    set columns [expr {int(ceil(sqrt([llength $plates])))}]
    set rows [expr {int(ceil([llength $plates] / double($columns)))}]
    set width [expr {$columns * $slot_w + ($columns - 1) * $gap}]

    # the odd plate's own drops lie east of this
    set reserve $width
    foreach plate $plates {
        if {[dict get $plate nets] eq $main} continue
        lassign [dict get $cells [list [dict get $plate w] [dict get $plate l]] m3] x1 - x2
        set reserve [expr {$width - ($x2 - $x1)}]
    }
    dict set block reserve $reserve
    dict set block cells $cells
    dict set block slot [list $slot_w $slot_h]
    dict set block columns $columns
    dict set block rows $rows
    dict set block width $width
    dict set block height [expr {$bus + $rows * $slot_h + ($rows - 1) * $gap}]
    return $block
}

# Plates of the main pair of nets fill the grid row by row. The one other plate
# takes the bottom right slot, and the plates above it reach the bus past it.
proc mim_draw {block} {
    dict with block {}
    lassign $slot slot_w slot_h
    set odd {}
    set queue {}
    foreach plate $plates {
        if {[dict get $plate nets] eq $main} { lappend queue $plate } else { lappend odd $plate }
    }
    if {[llength $odd] > 1} { error "only one plate off the main pair can be placed" }
    set odd_slot [list 0 [expr {$columns - 1}]]
    set assigned {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set slot [list $row $column]
            if {$slot eq $odd_slot && [llength $odd]} {
                dict set assigned $slot [lindex $odd 0]
            } elseif {[llength $queue]} {
                dict set assigned $slot [lindex $queue 0]
                set queue [lrange $queue 1 end]
            }
        }
    }

    set placed {}
    dict for {slot plate} $assigned {
        lassign $slot row column
        set sx [expr {$column * ($slot_w + $gap)}]
        set sy [expr {$bus + $row * ($slot_h + $gap)}]
        set info [dict get $cells [list [dict get $plate w] [dict get $plate l]]]
        lassign [dict get $info m3] x1 y1 x2 y2
        if {$slot eq $odd_slot && [llength $odd]} {
            set cx [expr {$sx + $slot_w - $x2}]
            set cy [expr {$sy + $slot_h - $y2}]
        } else {
            set cx [expr {$sx + ($slot_w - $x2 + $x1) / 2.0 - $x1}]
            set cy [expr {$sy + ($slot_h - $y2 + $y1) / 2.0 - $y1}]
        }
        set cx [grid $cx]; set cy [grid $cy]
        place [dict get $info cell] $cx $cy
        dict set placed $slot [dict create plate $plate \
            m3 [shift [dict get $info m3] $cx $cy] capm [shift [dict get $info capm] $cx $cy] \
            top [shift [dict get $info top] $cx $cy]]
    }

    # bottom plates of the main pair joined on met3
    dict for {slot here} $placed {
        lassign $slot row column
        if {[dict get $here plate nets] ne $main} continue
        foreach {next_row next_column} [list $row [expr {$column + 1}] [expr {$row + 1}] $column] {
            set key [list $next_row $next_column]
            if {![dict exists $placed $key] || [dict get $placed $key plate nets] ne $main} continue
            lassign [dict get $here m3] ax1 ay1 ax2 ay2
            lassign [dict get $placed $key m3] bx1 by1 bx2 by2
            if {$next_row == $row} {
                rect m3 $ax2 [expr {max($ay1, $by1)}] $bx1 [expr {min($ay2, $by2)}]
            } else {
                rect m3 [expr {max($ax1, $bx1)}] $ay2 [expr {min($ax2, $bx2)}] $by1
            }
        }
    }

    # top plates joined down each column to the bus on met4
    set bus_y1 [expr {($bus - $bus_width) / 2.0}]
    set bus_y2 [expr {$bus_y1 + $bus_width}]
    rect m4 0 $bus_y1 $width $bus_y2
    for {set column 0} {$column < $columns} {incr column} {
        set below $bus_y2
        for {set row 0} {$row < $rows} {incr row} {
            set key [list $row $column]
            if {![dict exists $placed $key]} continue
            set here [dict get $placed $key]
            lassign [dict get $here top] x1 y1 x2 y2
            if {[dict get $here plate nets] ne $main} {
                set above [list [expr {$row + 1}] $column]
                if {[dict exists $placed $above]} {
                    lassign [dict get $here m3] odd_x1
                    lassign [dict get $placed $above top] above_x1 above_y1
                    rect m4 $above_x1 $bus_y2 [expr {$odd_x1 - $strap_space}] $above_y1
                }
                set below ""
                continue
            }
            if {$below ne ""} {
                rect m4 $x1 $below $x2 $y1
            }
            set below $y2
        }
    }

    # met3 under the whole bus, for drops anywhere along it
    # The strip keeps 1.34 um from every capm (capm.11) and 1.2 um from the plates' met3 (capm.2b_a).
    set strip_y2 $bus_y2
    dict for {slot here} $placed {
        set strip_y2 [expr {min($strip_y2, [lindex [dict get $here capm] 1] - 1.4, [lindex [dict get $here m3] 1] - 1.25)}]
    }
    lassign $strip_span strip_x1 strip_x2
    set strip [list [expr {max(0.3, $strip_x1)}] $bus_y1 [expr {min($width - 0.3, $strip_x2)}] [grid $strip_y2]]
    rect m3 {*}$strip
    rect via3 [expr {[lindex $strip 0] + 0.15}] [expr {$bus_y1 + 0.15}] [expr {[lindex $strip 2] - 0.15}] [expr {$strip_y2 - 0.15}]
    dict set block strip $strip
    set pins {}

    # odd plate tab and island
    # Every met3 island keeps 1.2 um from the capm of every plate (capm.2b_a).
    if {[llength $odd]} {
        set here [dict get $placed $odd_slot]
        lassign [dict get $here plate nets] odd_top odd_bottom
        lassign [dict get $here m3] ox1 oy1 ox2 oy2
        lassign [dict get $here capm] - capm_y1
        lassign [dict get $here top] - top_y1
        set tab [list $ox1 [expr {$oy1 - 4.0}] [expr {$ox1 + 2.0}] $oy1]
        rect m3 {*}$tab
        set tab_via [list [expr {$ox1 + 0.5}] [expr {$oy1 - 3.5}] [expr {$ox1 + 1.5}] [expr {$oy1 - 1.0}]]
        via2 {*}$tab_via
        lappend pins [list $odd_bottom n [grow $tab_via 0.05]]

        set island_y2 [expr {$capm_y1 - 0.14 - 1.3}]
        set island_x1 [expr {$ox1 + 2.0 + 1.5}]
        set island [list $island_x1 [expr {$island_y2 - 4.0}] [expr {$island_x1 + 2.5}] $island_y2]
        rect m3 {*}$island
        lassign $island ix1 iy1 ix2 iy2
        rect m4 $ix1 [expr {$iy2 - 2.0}] $ix2 [expr {$top_y1 + 1.0}]
        via3 [expr {$ix1 + 0.15}] [expr {$iy2 - 1.8}] [expr {$ix2 - 0.15}] [expr {$iy2 - 0.15}]
        set island_via [list [expr {$ix1 + 0.75}] [expr {$iy1 + 0.15}] [expr {$ix1 + 1.75}] [expr {$iy1 + 1.6}]]
        via2 {*}$island_via
        lappend pins [list $odd_top n [grow $island_via 0.05]]
    }
    dict set block placed $placed
    dict set block pins $pins
    return $block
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
    set boxes {}
    set at $edge
    foreach {net width} $tracks {
        if {$direction eq "n"} {
            dict set boxes $net [list $x1 $at $x2 [expr {$at + $width}]]
            set at [expr {$at + $width + 0.5}]
        } else {
            dict set boxes $net [list $x1 [expr {$at - $width}] $x2 $at]
            set at [expr {$at - $width - 0.5}]
        }
    }
    return $boxes
}

proc channel_height {tracks} {
    set total 0
    foreach {net width} $tracks { set total [expr {$total + $width + 0.5}] }
    return $total
}

# A strap of a net in thin is no wider than the width it names there.
proc route {tracks pins reach {drops {}} {fixed {}} {thin {}}} {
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
            if {[dict exists $thin $net] && $x2 - $x1 > [dict get $thin $net]} {
                set middle [expr {($x1 + $x2) / 2.0}]
                set x1 [expr {$middle - [dict get $thin $net] / 2.0}]
                set x2 [expr {$middle + [dict get $thin $net] / 2.0}]
            }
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
            if {$net_a ne $net_b} { error "straps of $net_a and $net_b meet near x = $bx1" }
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
    {X 1.0 G3 2.0 SB 0.6 EN 0.6 OUT 2.5 VB1 3.0}
    {MID 0.6 VB3 0.6 VSS 1.0 VDD 1.0 ENB 0.6 C 0.6 P 0.6 A 0.6 Q 0.6 GSB 0.6 GS 0.6 EN 0.6}
    {B 0.6 K 0.6 VDD 1.0 VSS 1.0}
}
set dropped {S s}
# A spine that two neighbours share is drawn 2 um wide, so that their gate side bars under it stay apart.
set rows {
    {
        XM1  {even drain odd source wide {S 4.0} thin_bar 0}
        XM3  {even drain odd source wide {OUT 2.0 VSS 3.0}}
        XM2  {even source odd drain wide {VSS 5.0 D2 2.0} wide_sides 0 thin_bar 0}
        XM2C {even source odd drain wide {D2 2.0 OUT 2.0}}
        XRB  {}
        XMSB {}
        XMSF {even source odd drain}
        XRF  {}
        XRL  {narrow {OUT}}
        XR1  {narrow {X}}
        XRG3 {}
    }
    {
        XMP4  {}
        XMP3  {}
        XMB1  {}
        XMB2  {}
        XMNE1 {}
        XMCB1 {}
        XMCB3 {}
        XMNE3 {}
        XMB3  {}
        XMCS  {}
    }
    {
        XMR1  {}
        XRR   {}
        XMR2  {}
        XMSN  {}
        XMS   {wide {T 2.0}}
        XMSE  {wide {T 2.0}}
        XMNI  {}
        XMNEB {}
        XMPI  {}
        XMPE  {}
        XMSP  {}
        XMP1  {}
        XMP2  {}
        XMPG  {}
        XMNG  {}
        XMST  {}
        XRST  {}
    }
}
# Each riser joins the tracks of its net in the channels named, west of the rows between them.
set risers {VDD {0 2 3} VB3 {0 2} EN {1 2}}
set west_ports {EN 1 GS 2}
set south_ports {VSS {{XM3 VSS} {XM2 VSS}} VDD {XRL XR1}}
set east_ports {OUT 1}
# Straps of VDD and of the bias and control nets are narrowed, as their met2 lies under the input plates.
set thin {}
foreach net {VB1 VB3 G3 SB EN ENB GS GSB A B C K T MID} { dict set thin $net 0.4 }
dict set thin VDD 0.6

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

set plates {}
set main ""
dict for {name device} $schematic {
    if {![string match *cap_mim_m3_1 [dict get $device model]]} {
        if {![dict exists [concat {*}$rows] $name]} { error "$name has no place in the floor plan" }
        continue
    }
    set params [dict get $device params]
    set copies [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend plates [dict create name $name w [grid [dict get $params w]] l [grid [dict get $params l]] \
            nets [dict get $device nets]]
    }
}
set counts {}
foreach plate $plates { dict incr counts [dict get $plate nets] }
dict for {nets count} $counts {
    if {$main eq "" || $count > [dict get $counts $main]} { set main $nets }
}
set mim [mim_layout [dict create plates $plates main $main]]

set width [dict get $mim width]
set height [dict get $mim height]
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

# The first row clears the odd plate's drops, the others the east ports. A row stays low
# enough for the rungs on either side to keep its middle within 15 um of a tap (LU.2).
set rung_gap 0.8
set highest [expr {2 * (15.0 - $rung_gap) - 1.0}]
set limits [lrepeat [llength $rows] [expr {$east_via - 1.0}]]
lset limits 0 [expr {[dict get $mim reserve] - 2.0}]
for {set index 0} {$index < [llength $rows]} {incr index} {
    lset row_blocks $index [fold_row [lindex $row_blocks $index] [lindex $starts $index] \
        [lindex $limits $index] $highest [lindex $row_channels $index]]
}
load lna

# ring, row and channel heights
set ring_box [list $ring_inset [expr {[dict get $mim bus] + 0.6}] [expr {$width - $ring_inset}] 0]
set channel_gap 2.0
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
    set edge [expr {$north_edge + [channel_height $channel] - 0.5 + $channel_gap}]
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

# capacitors
# The strip under the bus reaches only as far as the drops, so it stays clear of the
# supply stubs further east.
set drop_boxes {}
foreach pin $pins {
    lassign $pin net channel box
    if {$net eq [lindex $main 0] && $channel == 0} { lappend drop_boxes $box }
}
lassign [span $drop_boxes] drop_x1 - drop_x2
dict set mim strip_span [list [expr {$drop_x1 - 1.0}] [expr {$drop_x2 + 1.0}]]
set mim [mim_draw $mim]
foreach pin [dict get $mim pins] {
    lassign $pin net side box
    if {$side eq "n" && [lindex $box 0] < [lindex $row_ends 0] + 1.5} {
        error "the row runs into the drop of $net at x = [lindex $box 0]"
    }
    lappend pins [list $net [expr {$side eq "n" ? 1 : 0}] $box]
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

# south ports come up from the cell edge under the blocks named for them
set stubs {}
# A place is a block, or a block and the net of one of its spines.
dict for {net places} $south_ports {
    set spans {}
    foreach place $places {
        lassign $place name spine
        foreach blocks $row_blocks origins $row_origin_lists {
            foreach block $blocks origin $origins {
                if {[dict get $block name] ne $name} continue
                if {$spine eq ""} {
                    lassign [dict get $block extent] x1 - x2
                    lappend spans [list [expr {$origin + $x1 + 0.4}] 0 [expr {$origin + $x2 - 0.4}] 0]
                } else {
                    set side [expr {[dict get $block left_net] eq $spine ? "left" : "right"}]
                    lassign [dict get $block spines $side] x1 x2
                    lappend spans [list [expr {$origin + $x1}] 0 [expr {$origin + $x2}] 0]
                }
            }
        }
    }
    lassign [span $spans] x1 - x2
    lassign [dict get [lindex $tracks 0] $net] - - - y2
    set stub [list $x1 0 $x2 [expr {$y2 - 0.03}]]
    rect m2 {*}$stub
    # Only the ground stub may touch the guard ring's met1, so only it is doubled on met1.
    if {$net eq "VSS"} {
        rect m1 $x1 0.3 $x2 $y2
        rect via1 [expr {$x1 + 0.06}] 0.36 [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
    lappend stubs [list $net $stub]
    port_label $net m2 [list [lindex $stub 0] 0 [lindex $stub 2] 0.5] s
}

# Straps rise through the channels under their own, so the channels are routed north first.
set straps $stubs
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
    if {$channel == 0} { dict set drops [lindex $main 0] [dict get $mim strip] }
    set here {}
    foreach pin $pins {
        if {[lindex $pin 1] == $channel} { lappend here $pin }
    }
    set straps [route [lindex $tracks $channel] $here $reach $drops $straps $thin]
}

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
set in_y [expr {[dict get $mim bus] + [lindex [dict get $mim slot] 1] + 0.6}]
port_label IN m3 [list 0 [expr {$in_y - 5.0}] 0.5 [expr {$in_y + 5.0}]] w

puts "lna: [format %.2f $width] x [format %.2f $height] um, ring top at [format %.2f [lindex $ring_box 3]] um,\
    rows end at [join [lmap x $row_ends {format %.2f $x}] {, }] um"
gds write lna
quit -noprompt
