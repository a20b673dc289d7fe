#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lansize::reading 0.1
package require lansize::stability 0.1
package require lansize::svg 0.1

set corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot ss_hot_passives_low ff_cold_passives_high}
set colours {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #bcbd22 #17becf}
set header {frequency_hz k delta mu mu_prime ga_db nf_db nm_db}

# the stability factors, each stable above 1
set titles {k K mu mu mu_prime {mu prime}}
set limit 1.0
set lowest 1e6
set highest 20e9

proc usage {} {
    puts stderr "usage: tclsh doc/plot.tcl FOLDER OUTPUT.svg ?-key [join [dict keys $::titles] |]?"
    exit 2
}

# rows of one stability.txt, each a dict of the header's columns
proc readTable {path} {
    set text [lansize::stability::fileText $path]

    set lines [split [string trimright $text \n] \n]
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $::header} {
        error "$path line 1 is not the header '$::header': [lindex $lines 0]"
    }

    # the noise measure is left blank where the available gain is under 1
    set rows {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 7} {
            lappend fields ""
        }
        if {[llength $fields] != 8} {
            error "$path line $index has [llength $fields] fields, not 7 or 8: $line"
        }

        # a run without noise parameters, as a mismatch sample's, has - in both noise columns
        set quiet [expr {[lrange $fields 6 7] eq {- -}}]
        if {$quiet} {
            set fields [lreplace $fields 6 7 "" ""]
        }
        set row [dict create]
        foreach name $::header field $fields {
            set value [lansize::reading::number $field]
            if {$value eq "" && !($name in {nf_db nm_db} && $field eq "" && ($quiet || $name eq "nm_db"))} {
                error "$path line $index holds '$field' under $name, which is not a number: $line"
            }
            dict set row $name $value
        }

        # the measure is written exactly where Ga is above 0 dB, which also shows up a field lost before it
        set gain [dict get $row ga_db]
        set measure [dict get $row nm_db]
        if {!$quiet && $gain > 0 && $measure eq ""} {
            error "$path line $index leaves nm_db blank with ga_db at $gain dB, so a field is missing: $line"
        }
        if {$gain < 0 && $measure ne ""} {
            error "$path line $index gives nm_db with ga_db at $gain dB, where it must be blank: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds its header and no frequency"
    }
    return $rows
}

proc frequencies {rows} {
    lmap row $rows {dict get $row frequency_hz}
}

# every run must sweep the axis, and at the frequencies of the first one
proc checkSweep {path rows reference} {
    set last -Inf
    foreach frequency [frequencies $rows] {
        if {$frequency <= $last} {
            error "$path does not rise in frequency at [format %g $frequency] Hz"
        }
        set last $frequency
    }
    set first [dict get [lindex $rows 0] frequency_hz]
    if {abs($first - $::lowest) > 1e-6 * $::lowest || abs($last - $::highest) > 1e-6 * $::highest} {
        error "$path runs from [format %g $first] to [format %g $last] Hz, not from 1 MHz to 20 GHz"
    }
    if {$reference eq ""} {
        return
    }
    set expected [frequencies $reference]
    if {[llength $rows] != [llength $expected]} {
        error "$path holds [llength $rows] frequencies, where the first corner holds [llength $expected]"
    }
    foreach frequency [frequencies $rows] other $expected {
        if {abs($frequency - $other) > 1e-6 * $other} {
            error "$path has [format %g $frequency] Hz where the first corner has [format %g $other] Hz"
        }
    }
}

# the named corners in their order, then the mismatch samples by corner and number
proc readFolder {folder} {
    if {![file isdirectory $folder]} {
        error "$folder is not a folder"
    }
    set runs {}
    set reference ""
    foreach corner $::corners {
        set path [file join $folder $corner stability.txt]
        set rows [readTable $path]
        checkSweep $path $rows $reference
        if {$reference eq ""} {
            set reference $rows
        }
        dict set runs $corner $rows
    }

    # mismatch samples are named after their corner, as tt_sample_12
    set samples {}
    foreach path [glob -nocomplain -types d -directory $folder *_sample_*] {
        if {[regexp {^(.+)_sample_(\d+)$} [file tail $path] -> corner number] && $corner in $::corners} {
            lappend samples [list [lsearch -exact $::corners $corner] $number [file tail $path]]
        }
    }
    set sampled {}
    foreach sample [lsort -integer -index 0 [lsort -integer -index 1 $samples]] {
        set path [file join $folder [lindex $sample 2] stability.txt]
        set rows [readTable $path]
        checkSweep $path $rows $reference
        dict set sampled [lindex $sample 2] $rows
    }
    list $runs $sampled
}

# the least value over runs, the first of equal ones
proc least {runs key} {
    set best ""
    dict for {name rows} $runs {
        foreach row $rows {
            set value [dict get $row $key]
            if {$best eq "" || $value < [lindex $best 0]} {
                set best [list $value $name [dict get $row frequency_hz]]
            }
        }
    }
    return $best
}

# rounded ticks that cover low to high, with the limit off the ends of the axis
proc ticks {low high limit} {
    lansize::svg::ticks $low $high 6 $limit
}

proc hertz {frequency} {
    if {$frequency >= 1e9} {
        return "[format %.4g [expr {$frequency / 1e9}]] GHz"
    }
    return "[format %.4g [expr {$frequency / 1e6}]] MHz"
}

interp alias {} coordinate {} lansize::svg::coordinate

# the folder as written in the plot, relative to the root of the work tree that holds it
proc origin {folder} {
    set folder [file normalize $folder]
    set parts [file split $folder]
    for {set count [llength $parts]} {$count > 1} {incr count -1} {
        set top [file join {*}[lrange $parts 0 [expr {$count - 1}]]]
        if {[file exists [file join $top .git]]} {
            if {$count == [llength $parts]} {
                return .
            }
            return [file join {*}[lrange $parts $count end]]
        }
    }
    error "$folder lies in no git work tree, so it cannot be named relative to one"
}

# presentation attributes of each class, because several SVG renderers ignore a style sheet
set looks {
    grid {stroke #e4e4e4}
    tick {stroke #222}
    frame {fill none stroke #222}
    corner {fill none stroke-width 1.5 stroke-linejoin round}
    samples {fill none stroke #c4c4c4 stroke-width 0.6}
    limit {stroke #222 stroke-width 1.2 stroke-dasharray {6 4}}
    least {fill none stroke #000 stroke-width 1.5}
}

# an open tag without its closing bracket
proc tag {name class attributes} {
    string range [element $name $class $attributes] 0 end-2
}

proc element {name class attributes {content ""}} {
    if {$class ne ""} {
        set looks {}
        if {[dict exists $::looks $class]} {
            set looks [dict get $::looks $class]
        }
        set attributes [dict merge [list class $class] $looks $attributes]
    }
    lansize::svg::element $name $attributes $content
}

proc plot {folder key} {
    lassign [readFolder $folder] runs samples
    set title [dict get $::titles $key]

    # plot area
    set width 800
    set height 440
    set left 70
    set right 560
    set top 20
    set bottom 380
    set logLow [expr {log10($::lowest)}]
    set logHigh [expr {log10($::highest)}]

    set values [list $::limit]
    foreach rows [concat [dict values $runs] [dict values $samples]] {
        foreach row $rows {
            lappend values [dict get $row $key]
        }
    }
    set labels [ticks [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $::limit]
    set yLow [lindex $labels 0]
    set yHigh [lindex $labels end]
    set x [list apply {{left right low high frequency} {
        coordinate [expr {$left + ($right - $left) * (log10($frequency) - $low) / ($high - $low)}]
    }} $left $right $logLow $logHigh]
    set y [list apply {{top bottom low high value} {
        coordinate [expr {$bottom - ($bottom - $top) * double($value - $low) / ($high - $low)}]
    }} $top $bottom $yLow $yHigh]

    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- generated by doc/plot.tcl from [origin $folder], $key of every corner -->"
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<title>$title against frequency at every corner</title>"
    lappend lines [element rect "" [list width $width height $height fill #fff]]

    # frequency axis
    set xLabels {}
    for {set exponent 6} {$exponent <= 10} {incr exponent} {
        for {set multiple 1} {$multiple <= 9} {incr multiple} {
            set frequency [expr {$multiple * 10.0 ** $exponent}]
            if {$frequency > $::highest * (1 + 1e-9)} break
            set position [{*}$x $frequency]
            if {$multiple == 1} {
                lappend lines [element line grid [list x1 $position y1 $top x2 $position y2 $bottom]]
                lappend lines [element line tick [list x1 $position y1 $bottom x2 $position y2 [expr {$bottom + 6}]]]
                lappend xLabels [element text xtick [list x $position y [expr {$bottom + 20}] text-anchor middle] \
                    [hertz $frequency]]
            } else {
                lappend lines [element line tick [list x1 $position y1 $bottom x2 $position y2 [expr {$bottom + 3}]]]
            }
        }
    }

    # value axis
    set yLabels {}
    foreach label $labels {
        set position [{*}$y $label]
        lappend lines [element line grid [list x1 $left y1 $position x2 $right y2 $position]]
        lappend lines [element line tick [list x1 [expr {$left - 6}] y1 $position x2 $left y2 $position]]
        lappend yLabels [element text ytick [list x [expr {$left - 9}] y [coordinate [expr {$position + 4}]] \
            text-anchor end] $label]
    }

    # samples under the corners, then the limit
    if {[dict size $samples] > 0} {
        lappend lines "[tag g samples {}]>"
        dict for {sample rows} $samples {
            set points [lmap row $rows {string cat [{*}$x [dict get $row frequency_hz]] , [{*}$y [dict get $row $key]]}]
            lappend lines [element polyline sample [list points $points]]
        }
        lappend lines </g>
    }
    set position [{*}$y $::limit]
    lappend lines [element line limit [list x1 $left y1 $position x2 $right y2 $position]]

    foreach corner $::corners colour $::colours {
        set points [lmap row [dict get $runs $corner] {string cat [{*}$x [dict get $row frequency_hz]] , [{*}$y [dict get $row $key]]}]
        lappend lines [element polyline corner [list id $corner stroke $colour points $points]]
    }

    lassign [least $runs $key] leastValue leastCorner leastFrequency
    lappend lines [element circle least [list cx [{*}$x $leastFrequency] cy [{*}$y $leastValue] r 4.5]]

    # frame and titles
    lappend lines [element rect frame [list x $left y $top width [expr {$right - $left}] height [expr {$bottom - $top}]]]
    lappend lines {*}$xLabels {*}$yLabels
    lappend lines [element text "" [list x [expr {($left + $right) / 2}] y [expr {$bottom + 44}] text-anchor middle] frequency]
    set middle [expr {($top + $bottom) / 2}]
    lappend lines [element text "" [list x 20 y $middle text-anchor middle transform "rotate(-90 20 $middle)"] $title]

    # legend
    set swatch [expr {$right + 20}]
    set end [expr {$swatch + 24}]
    set text [expr {$swatch + 32}]
    set row [expr {$top + 10}]
    foreach corner $::corners colour $::colours {
        lappend lines [element line "" [list x1 $swatch y1 $row x2 $end y2 $row stroke $colour stroke-width 2]]
        lappend lines [element text "" [list x $text y [expr {$row + 4}]] $corner]
        incr row 18
    }
    if {[dict size $samples] > 0} {
        lappend lines [element line samples [list x1 $swatch y1 $row x2 $end y2 $row stroke-width 1]]
        set sampledCorners [lsort -unique [lmap sample [dict keys $samples] {regsub {_sample_\d+$} $sample ""}]]
        set label "[dict size $samples] mismatch samples"
        if {[llength $sampledCorners] == 1} {
            append label " at $sampledCorners"
        }
        lappend lines [element text "" [list x $text y [expr {$row + 4}]] $label]
        incr row 18
    }
    lappend lines [element line limit [list x1 $swatch y1 $row x2 $end y2 $row]]
    lappend lines [element text "" [list x $text y [expr {$row + 4}]] "limit [format %.1f $::limit]"]
    incr row 26
    lappend lines [element circle least [list cx [expr {$swatch + 12}] cy $row r 4.5]]
    lappend lines [element text leastvalue [list x $text y [expr {$row + 4}]] "least [format %.3f $leastValue]"]
    lappend lines [element text leastcorner [list x $text y [expr {$row + 20}]] $leastCorner]
    lappend lines [element text leastfrequency [list x $text y [expr {$row + 36}]] [hertz $leastFrequency]]
    if {[dict size $samples] > 0} {
        incr row 64
        lassign [least $samples $key] sampleValue sample sampleFrequency
        lappend lines [element text samplevalue [list x $swatch y [expr {$row + 4}]] \
            "least of the samples [format %.3f $sampleValue]"]
        lappend lines [element text samplename [list x $swatch y [expr {$row + 20}]] $sample]
        lappend lines [element text samplefrequency [list x $swatch y [expr {$row + 36}]] [hertz $sampleFrequency]]
    }

    lappend lines </svg>
    return [join $lines \n]\n
}

if {[llength $argv] ni {2 4}} {
    usage
}
lassign $argv folder output option key
if {[llength $argv] == 2} {
    set key mu
} elseif {$option ne "-key" || ![dict exists $titles $key]} {
    usage
}

# the whole plot is made before the output is opened, so a failed read writes nothing
if {[catch {
    set svg [plot $folder $key]
    set channel [open $output w]
    puts -nonewline $channel $svg
    close $channel
} message]} {
    puts stderr "plot: $message"
    exit 1
}
