package require Tcl 8.6
package require lansize::reading 0.1
package require lansize::spec 0.1
package provide lansize::tables 0.1

namespace eval lansize::tables {
    namespace export device at vgs ron resistor mim corner

    variable folder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tables]
    variable cache [dict create]

    # fields of a device table and the units they are written in
    variable fields {id uA gm uS gds uS gmbs uS cgg fF cgd fF cgs fF cdd fF cdb fF}
    variable scales {uA 1e-6 uS 1e-6 fF 1e-15}

    # fields interpolated in their logarithm along Vgs
    variable logarithmic {id gm gds gmbs}

    # names of the bias axes, a pfet's being magnitudes
    variable biases {nmos {Vgs Vds Vsb} pmos {Vsg Vsd Vbs}}

    # a bias or length this close to a grid edge is on it
    variable edge 1e-9
}

# reading

proc lansize::tables::Folder {folder} {
    if {$folder eq ""} {
        return $lansize::tables::folder
    }
    return $folder
}

proc lansize::tables::Read {path} {
    if {![file exists $path]} {
        error "$path: no such table"
    }
    set data [lansize::spec::evaluate $path]
    if {[catch {dict size $data}]} {
        error "$path: the result is not a dict"
    }
    return $data
}

proc lansize::tables::Field {path data field} {
    if {![dict exists $data $field]} {
        error "$path: field $field is missing"
    }
    dict get $data $field
}

proc lansize::tables::Number {path what text} {
    set value [lansize::reading::number $text]
    if {$value eq ""} {
        error "$path: $what: '$text' is not a number"
    }
    return $value
}

proc lansize::tables::Numbers {path what text {count ""}} {
    if {[catch {llength $text} length]} {
        error "$path: $what is not a list"
    }
    if {$count ne "" && $length != $count} {
        error "$path: $what holds $length values, not $count"
    }
    set values {}
    foreach item $text {
        lappend values [Number $path $what $item]
    }
    return $values
}

proc lansize::tables::Axis {path name text {least 2}} {
    set values [Numbers $path $name $text]
    if {[llength $values] < $least} {
        error "$path: $name holds [llength $values] values, fewer than $least"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$high <= $low} {
            error "$path: $name does not rise ($low then $high)"
        }
    }
    return $values
}

# rows of a field, one per Vsb and Vds, as one flat list
proc lansize::tables::Grid {path field text rows columns} {
    if {[catch {llength $text} length]} {
        error "$path: field $field is not a list"
    }
    if {$length != $rows} {
        error "$path: field $field holds $length rows, not $rows"
    }
    set values {}
    set row 0
    foreach line $text {
        incr row
        lappend values {*}[Numbers $path "field $field row $row" $line $columns]
    }
    return $values
}

proc lansize::tables::Same {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# The corner whose device tables serve a corner. A crossing of passives against
# transistors has passives of its own and the transistors of the corner it names, so
# corners.tcl is read only where the corner's folder lacks the table.
proc lansize::tables::Devices {corner folder name} {
    set own [file join $folder $corner]
    if {![file isdirectory $own] || [file exists [file join $own $name]]} {
        return $corner
    }
    dict get [corner $corner $folder] devices
}

# file of one kind at one corner
proc lansize::tables::Located {folder corner name what} {
    if {![file isdirectory [file join $folder $corner]]} {
        error "no tables at corner $corner"
    }
    set path [file join $folder $corner $name]
    if {![file exists $path]} {
        error "no $what at corner $corner"
    }
    return $path
}

# contents of a table whose header names the kind and corner asked for
proc lansize::tables::Identified {path model width length corner} {
    set data [Read $path]
    foreach {field expected} [list model $model width $width length $length corner $corner] {
        set found [Field $path $data $field]
        if {$found ne $expected && ![Same $found $expected]} {
            error "$path: $field is $found, not $expected"
        }
    }
    return $data
}

proc lansize::tables::device {model width length corner {folder ""}} {
    variable cache
    variable fields
    variable scales
    variable biases
    set folder [Folder $folder]
    foreach {name value} [list W $width L $length] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set kind "$model W=$width L=$length"
    set name [format %s_w%g_l%g.tcl $model $width $length]
    set corner [Devices $corner $folder $name]
    set path [Located $folder $corner $name "table of $kind"]
    set key [file normalize $path]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set data [Identified $path $model $width $length $corner]
    set polarity [Field $path $data polarity]
    set expected [expr {[string match pfet_* $model] ? "pmos" : "nmos"}]
    if {$polarity ne $expected} {
        error "$path: polarity is $polarity, not $expected"
    }
    if {[Field $path $data units] ne $fields} {
        error "$path: units are {[dict get $data units]}, not {$fields}"
    }

    set table [dict create path $path model $model width $width length $length corner $corner \
        polarity $polarity names [dict get $biases $polarity]]
    foreach axis {vgs vds vsb} least {2 2 1} {
        dict set table $axis [Axis $path $axis [Field $path $data $axis] $least]
    }
    set columns [llength [dict get $table vgs]]
    set rows [expr {[llength [dict get $table vds]] * [llength [dict get $table vsb]]}]
    foreach {field unit} $fields {
        set scale [dict get $scales $unit]
        set values [Grid $path $field [Field $path $data $field] $rows $columns]
        dict set table $field [lmap value $values {expr {$value * $scale}}]
    }
    dict set table gamma [Grid $path gamma [Field $path $data gamma] $rows $columns]

    # the search for a Vgs needs id to rise along every row
    lassign [dict get $table names] gateName drainName bodyName
    set values [dict get $table id]
    for {set row 0} {$row < $rows} {incr row} {
        set line [lrange $values [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        foreach low [lrange $line 0 end-1] high [lrange $line 1 end] {
            if {$high <= $low} {
                set drain [lindex [dict get $table vds] [expr {$row % [llength [dict get $table vds]]}]]
                set body [lindex [dict get $table vsb] [expr {$row / [llength [dict get $table vds]]}]]
                error "$path: id does not rise with $gateName at $drainName $drain V, $bodyName $body V"
            }
        }
    }

    # flicker parts at the first Vsb only
    set noise [Field $path $data noise]
    if {[catch {dict size $noise}]} {
        error "$path: field noise is not a dict"
    }
    set hz [Numbers $path "noise hz" [Field $path $noise hz]]
    set flicker [Field $path $data flicker]
    if {[catch {dict size $flicker}] || [dict size $flicker] != [llength $hz]} {
        error "$path: field flicker does not hold one grid for each of {[dict get $noise hz]}"
    }
    set parts [dict create]
    foreach written [dict get $noise hz] frequency $hz {
        if {![dict exists $flicker $written]} {
            error "$path: field flicker has no grid at $written Hz"
        }
        dict set parts $frequency [Grid $path "flicker $written" [dict get $flicker $written] \
            [llength [dict get $table vds]] $columns]
    }
    dict set table flicker $parts

    dict set cache $key $table
    return $table
}

# lookup

# index of the grid cell that holds a value, and the fraction across it
proc lansize::tables::Position {axis value name unit} {
    variable edge
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {[llength $axis] == 1} {
        if {abs($value - $first) > $edge} {
            error "$name $value $unit is off the table's only $name, [format %g $first] $unit"
        }
        return {0 0.0}
    }
    if {$value < $first - $edge || $value > $last + $edge} {
        error "$name $value $unit is outside the table's [format %g $first] to [format %g $last] $unit"
    }
    set index 0
    while {$index < [llength $axis] - 2 && $value > [lindex $axis $index+1]} {
        incr index
    }
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    set fraction [expr {($value - $low) / double($high - $low)}]
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

# weight and offset of each row that a point draws on, over every axis but the first of a flat grid
proc lansize::tables::Rows {sizes positions} {
    set rows {}
    set corners [expr {1 << [llength $positions]}]
    for {set corner 0} {$corner < $corners} {incr corner} {
        set weight 1.0
        set offset 0
        set stride [lindex $sizes 0]
        foreach size [lrange $sizes 1 end] position $positions bit [lsearch -all $positions *] {
            lassign $position index fraction
            if {($corner >> $bit) & 1} {
                set weight [expr {$weight * $fraction}]
                incr index
            } else {
                set weight [expr {$weight * (1 - $fraction)}]
            }
            if {$weight == 0} break
            incr offset [expr {$index * $stride}]
            set stride [expr {$stride * $size}]
        }
        if {$weight != 0} {
            lappend rows $weight $offset
        }
    }
    return $rows
}

# A logarithmic row falls back to linear in a cell where either neighbour is not positive.
proc lansize::tables::Along {low high fraction logarithmic} {
    if {$fraction == 0} {
        return $low
    }
    if {$fraction == 1} {
        return $high
    }
    if {$logarithmic && $low > 0 && $high > 0} {
        return [expr {$low * exp($fraction * log($high / $low))}]
    }
    expr {$low + $fraction * ($high - $low)}
}

# interpolation on a flat grid of rows along the first axis, linear in every other axis
proc lansize::tables::Blend {values sizes positions {logarithmic 0}} {
    lassign [lindex $positions 0] first fraction
    set total 0.0
    foreach {weight offset} [Rows $sizes [lrange $positions 1 end]] {
        set index [expr {$offset + $first}]
        set value [Along [lindex $values $index] [lindex $values $index+1] $fraction $logarithmic]
        set total [expr {$total + $weight * $value}]
    }
    return $total
}

proc lansize::tables::Positions {table gate drain body} {
    lassign [dict get $table names] gateName drainName bodyName
    list [Position [dict get $table vgs] $gate $gateName V] \
        [Position [dict get $table vds] $drain $drainName V] \
        [Position [dict get $table vsb] $body $bodyName V]
}

proc lansize::tables::Sizes {table} {
    lmap axis {vgs vds vsb} {llength [dict get $table $axis]}
}

# The flicker parts are tabled at the first Vsb only. At another Vsb the part is taken from the
# finger at the first Vsb with the same Vds and drain current, and from the lowest Vgs when the
# current lies below that finger's range.
proc lansize::tables::at {table gate drain body} {
    variable fields
    variable logarithmic
    set positions [Positions $table $gate $drain $body]
    set sizes [Sizes $table]
    set result [dict create]
    foreach {field unit} $fields {
        dict set result $field [Blend [dict get $table $field] $sizes $positions [expr {$field in $logarithmic}]]
    }
    dict set result ft [expr {[dict get $result gm] / (2 * acos(-1) * [dict get $result cgg])}]
    dict set result gamma [Blend [dict get $table gamma] $sizes $positions]

    set base [lindex [dict get $table vsb] 0]
    set current [dict get $result id]
    set lowest [Blend [dict get $table id] $sizes [list {0 0.0} [lindex $positions 1] {0 0.0}]]
    if {$current <= $lowest} {
        set matched [lindex [dict get $table vgs] 0]
    } else {
        set matched [vgs $table $current $drain $base]
    }
    set plane [list [Position [dict get $table vgs] $matched [lindex [dict get $table names] 0] V] \
        [lindex $positions 1]]
    set flicker [dict create]
    dict for {frequency values} [dict get $table flicker] {
        dict set flicker $frequency [Blend $values [lrange $sizes 0 1] $plane]
    }
    dict set result flicker $flicker
    return $result
}

# Vgs at which a finger carries a drain current, on the interpolated id
proc lansize::tables::vgs {table current drain body} {
    if {![string is double -strict $current]} {
        error "drain current '$current' is not a number"
    }
    lassign [dict get $table names] gateName drainName bodyName
    set axis [dict get $table vgs]
    set sizes [Sizes $table]
    set plane [lrange [Positions $table [lindex $axis 0] $drain $body] 1 2]
    set values [dict get $table id]
    set currents [dict create]
    foreach index [list 0 [expr {[llength $axis] - 1}]] {
        dict set currents $index [Blend $values $sizes [list [list $index 0.0] {*}$plane]]
    }
    set low 0
    set high [expr {[llength $axis] - 1}]
    set first [dict get $currents $low]
    set last [dict get $currents $high]
    if {$current < $first || $current > $last} {
        error "drain current $current A is outside the table's $first to $last A at $drainName $drain V, $bodyName $body V"
    }

    # every row rises with Vgs, so their blend does too
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        dict set currents $middle [Blend $values $sizes [list [list $middle 0.0] {*}$plane]]
        if {[dict get $currents $middle] <= $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set gate [lindex $axis $low]
    if {$current == [dict get $currents $low]} {
        return $gate
    }
    if {$current == [dict get $currents $high]} {
        return [lindex $axis $high]
    }

    # The current across the cell is a weighted sum of rising exponentials and lines, so it is
    # convex, and Newton steps from the upper end close on the root from above without overshoot.
    set ends {}
    foreach {weight offset} [Rows $sizes $plane] {
        lappend ends $weight [lindex $values $offset+$low] [lindex $values $offset+$high]
    }
    set fraction 1.0
    for {set step 0} {$step < 100} {incr step} {
        set sum 0.0
        set slope 0.0
        foreach {weight from to} $ends {
            if {$from > 0 && $to > 0} {
                set ratio [expr {log($to / $from)}]
                set value [expr {$from * exp($fraction * $ratio)}]
                set sum [expr {$sum + $weight * $value}]
                set slope [expr {$slope + $weight * $value * $ratio}]
            } else {
                set sum [expr {$sum + $weight * ($from + $fraction * ($to - $from))}]
                set slope [expr {$slope + $weight * ($to - $from)}]
            }
        }
        set next [expr {min(1.0, max(0.0, $fraction - ($sum - $current) / $slope))}]
        if {abs($next - $fraction) < 1e-13} {
            return [expr {$gate + $next * ([lindex $axis $high] - $gate)}]
        }
        set fraction $next
    }
    error "no $gateName found for $current A at $drainName $drain V, $bodyName $body V within 100 steps"
}

# enable switch

proc lansize::tables::Switch {model width length corner folder} {
    variable cache
    set folder [Folder $folder]
    foreach {name value} [list W $width L $length] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set name [format ron_%s_w%g_l%g.tcl $model $width $length]
    set corner [Devices $corner $folder $name]
    set path [Located $folder $corner $name "on-resistance table of $model W=$width L=$length"]
    set key [file normalize $path]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set data [Identified $path $model $width $length $corner]
    if {[Field $path $data units] ne {ron ohm}} {
        error "$path: units are {[dict get $data units]}, not {ron ohm}"
    }
    set table [dict create path $path vds [Number $path vds [Field $path $data vds]]]
    foreach axis {vgs vsb} {
        dict set table $axis [Axis $path $axis [Field $path $data $axis]]
    }
    set values [Grid $path ron [Field $path $data ron] [llength [dict get $table vsb]] \
        [llength [dict get $table vgs]]]
    foreach value $values {
        if {$value <= 0} {
            error "$path: ron holds $value, which is not positive"
        }
    }
    dict set table ron $values

    dict set cache $key $table
    return $table
}

proc lansize::tables::ron {model width length corner gate body {folder ""}} {
    set table [Switch $model $width $length $corner $folder]
    set positions [list [Position [dict get $table vgs] $gate Vgs V] [Position [dict get $table vsb] $body Vsb V]]
    set sizes [list [llength [dict get $table vgs]] [llength [dict get $table vsb]]]
    Blend [dict get $table ron] $sizes $positions
}

# passives

proc lansize::tables::Passives {corner folder} {
    variable cache
    set folder [Folder $folder]
    if {![file isdirectory [file join $folder $corner]]} {
        error "no tables at corner $corner"
    }
    set path [file join $folder $corner passives.tcl]
    set key [file normalize $path]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    set data [Read $path]
    if {[Field $path $data corner] ne $corner} {
        error "$path: corner is [dict get $data corner], not $corner"
    }
    if {[Field $path $data units] ne {resistors ohm capacitors fF}} {
        error "$path: units are {[dict get $data units]}, not {resistors ohm capacitors fF}"
    }
    set lengths [Axis $path lengths [Field $path $data lengths]]
    set sides [Axis $path sides [Field $path $data sides]]
    set resistors [Field $path $data resistors]
    if {[catch {dict size $resistors}]} {
        error "$path: field resistors is not a dict"
    }
    set ohms [dict create]
    dict for {model values} $resistors {
        dict set ohms $model [Numbers $path "resistors $model" $values [llength $lengths]]
    }
    set capacitors [Field $path $data capacitors]
    if {[catch {dict size $capacitors}]} {
        error "$path: field capacitors is not a dict"
    }
    set farads [dict create]
    dict for {model values} $capacitors {
        dict set farads $model [lmap value [Numbers $path "capacitors $model" $values [llength $sides]] {
            expr {$value * 1e-15}
        }]
    }

    set table [dict create path $path lengths $lengths resistors $ohms sides $sides capacitors $farads]
    dict set cache $key $table
    return $table
}

proc lansize::tables::resistor {model length corner {folder ""}} {
    set table [Passives $corner $folder]
    if {![dict exists $table resistors $model]} {
        error "no table of $model at corner $corner"
    }
    set position [Position [dict get $table lengths] $length L um]
    Blend [dict get $table resistors $model] [llength [dict get $table lengths]] [list $position]
}

# the capacitance per area is interpolated, which holds the area term exactly
proc lansize::tables::mim {model width length corner {folder ""}} {
    set table [Passives $corner $folder]
    if {![dict exists $table capacitors $model]} {
        error "no table of $model at corner $corner"
    }
    foreach {name value} [list W $width L $length] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {abs($width - $length) > 1e-9 * max(abs($width), abs($length))} {
        error "MIM plates are tabled square only, not W $width um by L $length um"
    }
    set sides [dict get $table sides]
    set position [Position $sides $width "side" um]
    set perArea [lmap farad [dict get $table capacitors $model] side $sides {expr {$farad / ($side * $side)}}]
    expr {[Blend $perArea [llength $sides] [list $position]] * $width * $length}
}

proc lansize::tables::corner {name {folder ""}} {
    variable cache
    set path [file join [Folder $folder] corners.tcl]
    set key [file normalize $path]
    if {![dict exists $cache $key]} {
        set data [Read $path]
        dict for {corner fields} $data {
            if {[catch {dict size $fields}]} {
                error "$path: corner $corner is not a dict"
            }
            foreach field {process temp res cap} {
                Field $path $fields $field
            }
            Number $path "corner $corner temp" [dict get $fields temp]
        }
        dict set cache $key $data
    }
    set corners [dict get $cache $key]
    if {![dict exists $corners $name]} {
        error "no corner $name in the tables"
    }
    set fields [dict get $corners $name]
    set devices $name
    if {[dict exists $fields devices]} {
        set devices [dict get $fields devices]
        if {![dict exists $corners $devices] || [dict exists $corners $devices devices]} {
            error "$path: corner $name takes its devices from $devices, which is no corner with devices of its own"
        }
        foreach field {process temp} {
            if {[dict get $corners $devices $field] != [dict get $fields $field]} {
                error "$path: corner $name has $field [dict get $fields $field], its devices' corner $devices\
                    [dict get $corners $devices $field]"
            }
        }
    }
    dict create process [dict get $fields process] temp [lansize::reading::number [dict get $fields temp]] \
        res [dict get $fields res] cap [dict get $fields cap] devices $devices
}
