# rectangles of a saved Magic cell by layer, in um
# Magic writes a cell without magscale, in units of 10 nm rather than 5 nm, when every
# edge lies on the 10 nm grid.
proc mag_shapes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set shapes {}
    set layer ""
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
