# magic -dnull -noconsole -rcfile <kit magicrc> layout/guard_check.tcl
# GUARD_LAYOUT names the GDS, GUARD_DEVICES the uses that the ring must enclose
# (default XM1 XM2) and GUARD_NET the net that the ring must be tied to (default VSS).
# Scratch cells are saved in the current folder. The last line says pass or fail.

source [file join [file dirname [file normalize [info script]]] shapes.tcl]

set tap_types {psubdiff psubdiffcont}
set li_types {locali viali psubdiffcont nsubdiffcont ndiffc pdiffc polycont xpolycontact}
set m1_types {metal1 viali via1}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc clip {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
}

# rectangles of a saved cell by layer, in whole nm
proc nm_shapes {path} {
    set shapes {}
    dict for {layer rects} [mag_shapes $path] {
        dict set shapes $layer [lmap rect $rects {lmap value $rect {expr {round($value * 1000)}}}]
    }
    return $shapes
}

proc rects_of {shapes types} {
    set rects {}
    foreach type $types {
        if {[dict exists $shapes $type]} { lappend rects {*}[dict get $shapes $type] }
    }
    return $rects
}

# Magic joins what is painted with one type into maximal strips, which keeps
# the later steps small. The cell is saved and read back.
proc merged {name rects} {
    cellname create $name
    load $name
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        box values [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
        paint metal5
    }
    save [file join [pwd] $name]
    set shapes [nm_shapes [file join [pwd] $name.mag]]
    if {![dict exists $shapes metal5]} { return {} }
    return [dict get $shapes metal5]
}

# pieces of rects that lie on strips
proc on_strips {rects strips} {
    set pieces {}
    foreach rect $rects {
        foreach strip $strips {
            if {[overlap $rect $strip]} { lappend pieces [clip $rect $strip] }
        }
    }
    return $pieces
}

proc use_box {use} {
    select clear
    if {[catch {select cell $use}] || [llength [lindex [what -list] 2]] == 0} { return {} }
    return [lmap value [select bbox] {expr {round($value * 1000)}}]
}

# Cells of a grid cut at every edge of the ring and the devices are filled from
# the frame round the layout. A device inside a closed ring is never reached.
proc grid_of {mask boxes frame} {
    set xs {}; set ys {}
    foreach rect [concat $mask $boxes [list $frame]] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set solid {}
    foreach rect $mask {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} { dict set solid $i,$j 1 }
        }
    }
    return [list $xs $ys $solid]
}

# open cells reached from a start, and the ring cells met on the way
proc fill {grid start} {
    lassign $grid xs ys solid
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set reached [dict create [join $start ,] 1]
    set walls {}
    set queue [list $start]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [dict exists $reached $a,$b]} continue
                if {[dict exists $solid $a,$b]} {
                    dict set walls $a,$b [list $a $b]
                    continue
                }
                dict set reached $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }
    return [list $reached [dict values $walls]]
}

proc box_cells {grid box} {
    lassign $grid xs ys
    lassign $box x1 y1 x2 y2
    set cells {}
    for {set i [lsearch -sorted -integer $xs $x1]} {$i < [lsearch -sorted -integer $xs $x2]} {incr i} {
        for {set j [lsearch -sorted -integer $ys $y1]} {$j < [lsearch -sorted -integer $ys $y2]} {incr j} {
            lappend cells [list $i $j]
        }
    }
    return $cells
}

proc centre {grid cell} {
    lassign $grid xs ys
    lassign $cell i j
    return [list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2}] [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2}]]
}

proc net_labels {cell point} {
    load $cell
    select top cell
    expand
    lassign $point x y
    box values [expr {$x / 1000.0}]um [expr {$y / 1000.0}]um [expr {$x / 1000.0}]um [expr {$y / 1000.0}]um
    select clear
    select net
    set labels {}
    foreach label [lindex [what -list] 1] { lappend labels [lindex $label 0] }
    select clear
    return [lsort -unique $labels]
}

proc check {} {
    global tap_types li_types m1_types
    set layout [env_or GUARD_LAYOUT ""]
    set devices [env_or GUARD_DEVICES {XM1 XM2}]
    set net [env_or GUARD_NET VSS]
    if {$layout eq "" || ![file readable $layout]} { error "no layout at '$layout'" }
    set cell [file rootname [file tail $layout]]

    units microns
    gds read $layout
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "$layout holds no cell $cell" }
    load $cell
    select top cell
    set boxes {}
    foreach device $devices {
        set box [use_box $device]
        if {$box eq ""} { error "$cell has no use $device" }
        dict set boxes $device $box
    }
    load $cell
    select top cell
    lassign [lmap value [select bbox] {expr {round($value * 1000)}}] cx1 cy1 cx2 cy2

    # the ring: ptap under li under met1
    flatten ${cell}_flat
    load ${cell}_flat
    save [file join [pwd] ${cell}_flat]
    set shapes [nm_shapes [file join [pwd] ${cell}_flat.mag]]
    set tap [merged ${cell}_tap [rects_of $shapes $tap_types]]
    set li [merged ${cell}_tap_li [on_strips [rects_of $shapes $li_types] $tap]]
    set mask [merged ${cell}_ring [on_strips [rects_of $shapes $m1_types] $li]]
    if {[llength $mask] == 0} { error "no ptap under li and met1 in $cell" }

    set frame [list [expr {$cx1 - 1000}] [expr {$cy1 - 1000}] [expr {$cx2 + 1000}] [expr {$cy2 + 1000}]]
    set grid [grid_of $mask [dict values $boxes] $frame]
    set outside [lindex [fill $grid {0 0}] 0]
    dict for {device box} $boxes {
        set squares [box_cells $grid $box]
        foreach square $squares {
            if {[dict exists $outside [join $square ,]]} {
                error "$device is not enclosed by a closed ptap ring on li and met1"
            }
        }

        # the ring beside the region that holds the device
        set open {}
        foreach square $squares {
            if {![dict exists [lindex $grid 2] [join $square ,]]} { set open $square; break }
        }
        if {$open eq ""} { error "$device lies under the ring" }
        set walls [lindex [fill $grid $open] 1]
        set labels [net_labels $cell [centre $grid [lindex $walls 0]]]
        if {$net ni $labels} {
            error "the ring round $device is not tied to $net (its net carries [expr {[llength $labels] ? [join $labels {, }] : {no label}}])"
        }
    }
    return "[join $devices { and }] lie inside a closed ptap ring on li and met1, tied to $net"
}

if {[catch {check} message]} {
    puts "guard ring: fail, $message"
    exit 1
}
puts "guard ring: pass, $message"
exit 0
