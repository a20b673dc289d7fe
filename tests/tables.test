package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]
package require lansize::tables 0.1
namespace import lansize::tables::*

# the generator's deck writer and readers, for the runs of the arrangement itself
source [file join $root tables generate.tcl]

set tables [file join $root tables]
set small [file join $cases tables_small]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# a value of a table file, read apart from the package
proc written {path field row column} {
    lindex [dict get [lansize::spec::evaluate $path] $field] $row $column
}

# a copy of one table of tt with some of its text replaced, in a folder of its own
proc altered {from file map} {
    set text [readFile [file join $from tt $file]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "$file holds none of {[dict keys $map]}"
    }
    set folder [tcltest::makeDirectory altered[incr ::alterations]-[pid]]
    file mkdir [file join $folder tt]
    set channel [open [file join $folder tt $file] w]
    puts -nonewline $channel $changed
    close $channel
    return $folder
}

# a case deck on the kit's tt section, run in a folder of its own
proc runCase {name {raw ""}} {
    set marker "* the kit's tt section is put here by the test"
    set text [readCase $name]
    if {[string first $marker $text] < 0} {
        error "$name has no line for the kit's section"
    }
    set folder [tcltest::makeDirectory [file rootname $name]-[pid]]
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel [string map [list $marker ".lib \"[modelLibrary]\" tt"] $text]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $name 2>@1]
        checkRun $output
        set plot {}
        if {$raw ne ""} {
            set plot [generate::raw [file join $folder $raw]]
        }
    } finally {
        cd $here
        tcltest::removeDirectory [file tail $folder]
    }
    list $output $plot
}

# a job of the generator, run and read the way the generator does
proc runJob {job} {
    set folder [tcltest::makeDirectory [dict get $job name]-[pid]]
    set name [dict get $job name]
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $name.sp 2>@1]
        checkRun $output
        set results [generate::finish $job $folder $output]
    } finally {
        cd $here
        tcltest::removeDirectory [file tail $folder]
    }
    return $results
}

# a corners.tcl of the given corners, alone in a folder of its own
proc cornersCase {corners} {
    set folder [tcltest::makeDirectory corners[incr ::alterations]-[pid]]
    set channel [open [file join $folder corners.tcl] w]
    puts $channel "dict create {*}{$corners}"
    close $channel
    return $folder
}

proc cornerOf {name} {
    foreach corner [generate::corners $generate::limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "signoff/lna.limits.toml has no corner $name"
}

proc kT {temp} {
    expr {$generate::boltzmann * ($temp + $generate::kelvin)}
}

# the fresh run of 20 fingers, once for every test that reads it
proc fingers20 {} {
    global fingers20
    if {![info exists fingers20]} {
        lassign [runCase tables_m20_tt.sp tables_m20_tt.noise.raw] output plot
        if {[dict get $plot name] ne "Noise Spectral Density Curves"} {
            error "the noise raw file holds [dict get $plot name]"
        }
        set values [figures $output {id_a id_low_a id_high_a}]
        set index [lsearch -exact [lmap frequency [generate::vector $plot frequency] {
            expr {abs($frequency - 0.9e9) < 1}
        }] 1]
        set total [expr {[lindex [generate::vector $plot onoise_spectrum] $index] ** 2}]
        set flicker [expr {[lindex [generate::vector $plot onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf] $index] ** 2}]
        set gm [expr {([dict get $values id_high_a] - [dict get $values id_low_a]) / 0.002}]
        set fingers20 [dict create id [dict get $values id_a] gm $gm \
            gamma [expr {($total - $flicker) / (4 * [kT 27] * $gm)}] \
            flicker [expr {$flicker / ($total - $flicker)}]]
    }
    return $fingers20
}

set nfet [device nfet_01v8 5 0.15 tt]
set path [file join $tables tt nfet_01v8_w5_l0.15.tcl]
set perFinger {id gm gds gmbs cgg cgd cgs cdd cdb}

# lookups on the grid
test tables-1.1 {a grid point returns the written values} -body {
    set found [at $nfet 0.85 0.6 0.35]
    set scales {id 1e-6 gm 1e-6 gds 1e-6 gmbs 1e-6 cgg 1e-15 cgd 1e-15 cgs 1e-15 cdd 1e-15 cdb 1e-15 gamma 1}
    # row 6 is Vsb 0.35 V and Vds 0.6 V, column 13 is Vgs 0.85 V
    lmap {field scale} $scales {
        if {[near [dict get $found $field] [expr {[written $path $field 6 13] * $scale}] 1e-12]} continue
        set field
    }
} -result {}

test tables-1.2 {a grid point at Vsb 0 returns the written flicker parts} -body {
    set flicker [dict get [at $nfet 0.85 0.6 0] flicker]
    set table [dict get [lansize::spec::evaluate $path] flicker]
    lmap {written frequency} {0.3e9 300000000.0 0.5e9 500000000.0 0.9e9 900000000.0 1.0e9 1000000000.0} {
        if {[near [dict get $flicker $frequency] [lindex [dict get $table $written] 1 13] 1e-12]} continue
        set written
    }
} -result {}

test tables-1.3 {a point inside a cell lies between its eight neighbours} -body {
    set found [at $nfet 0.825 0.75 0.525]
    set corners {}
    foreach gate {0.8 0.85} {
        foreach drain {0.6 0.9} {
            foreach body {0.35 0.7} {
                lappend corners [at $nfet $gate $drain $body]
            }
        }
    }
    lmap field [concat $perFinger gamma] {
        set values [lmap corner $corners {dict get $corner $field}]
        set value [dict get $found $field]
        if {$value >= [tcl::mathfunc::min {*}$values] && $value <= [tcl::mathfunc::max {*}$values]} continue
        set field
    }
} -result {}

test tables-1.4 {a flicker part inside a cell at Vsb 0 lies between its neighbours} -body {
    set found [dict get [at $nfet 0.825 0.75 0] flicker]
    set corners [lmap {gate drain} {0.8 0.6 0.8 0.9 0.85 0.6 0.85 0.9} {dict get [at $nfet $gate $drain 0] flicker}]
    lmap frequency [dict keys $found] {
        set values [lmap corner $corners {dict get $corner $frequency}]
        set value [dict get $found $frequency]
        if {$value >= [tcl::mathfunc::min {*}$values] && $value <= [tcl::mathfunc::max {*}$values]} continue
        set frequency
    }
} -result {}

# id and gm take the geometric mean along Vgs, cgg the arithmetic
test tables-1.5 {the centre of a cell of the small case} -body {
    set found [at [device nfet_01v8 5 0.15 tt $small] 0.3 0.45 0.175]
    set id [expr {(sqrt(0.1 * 10) + sqrt(0.2 * 12) + sqrt(0.05 * 5) + sqrt(0.1 * 6)) / 4 * 1e-6}]
    set gm [expr {(sqrt(2 * 200) + sqrt(3 * 220) + sqrt(1 * 100) + sqrt(2 * 120)) / 4 * 1e-6}]
    list [near [dict get $found id] $id 1e-12] [near [dict get $found gm] $gm 1e-12] \
        [near [dict get $found cgg] 4.425e-15 1e-12] \
        [near [dict get $found ft] [expr {$gm / (2 * acos(-1) * 4.425e-15)}] 1e-12]
} -result {1 1 1 1}

test tables-1.6 {fT is gm over 2 pi cgg} -body {
    set found [at $nfet 0.82 0.5 0.66]
    near [dict get $found ft] [expr {[dict get $found gm] / (2 * acos(-1) * [dict get $found cgg])}] 1e-12
} -result 1

test tables-1.7 {every field of the lookup} -body {
    lsort [dict keys [at $nfet 0.82 0.5 0.66]]
} -result {cdb cdd cgd cgg cgs flicker ft gamma gds gm gmbs id}

test tables-1.8 {a grid point at Vsb 1.05 V returns the written values} -body {
    set found [at $nfet 0.85 0.6 1.05]
    set scales {id 1e-6 gm 1e-6 gds 1e-6 gmbs 1e-6 cgg 1e-15 cdb 1e-15 gamma 1}
    # row 16 is Vsb 1.05 V and Vds 0.6 V
    lmap {field scale} $scales {
        if {[near [dict get $found $field] [expr {[written $path $field 16 13] * $scale}] 1e-12]} continue
        set field
    }
} -result {}

test tables-1.9 {halfway along Vgs in one row, id is the geometric mean} -body {
    set found [at [device nfet_01v8 5 0.15 tt $small] 0.3 0.3 0]
    list [near [dict get $found id] 1e-6 1e-12] [near [dict get $found gds] 1e-6 1e-12] \
        [near [dict get $found cgs] 2.15e-15 1e-12]
} -result {1 1 1}

test tables-1.10 {a cell with a value that is not positive is interpolated linearly} -body {
    set folder [altered $small nfet_01v8_w5_l0.15.tcl {{0.5 40 200} {-0.5 40 200}}]
    set table [device nfet_01v8 5 0.15 tt $folder]
    list [near [dict get [at $table 0.3 0.3 0] gmbs] 19.75e-6 1e-12] \
        [near [dict get [at $table 0.3 0.6 0] gmbs] [expr {sqrt(0.6 * 44) * 1e-6}] 1e-12] \
        [near [dict get [at $table 0.5 0.3 0] gmbs] [expr {sqrt(40 * 200) * 1e-6}] 1e-12]
} -result {1 1 1}

test tables-1.11 {a point between grid values lies between its neighbours in every row} -body {
    set found [at $nfet 0.3125 0.45 0.875]
    set corners [lmap {gate drain body} {
        0.30 0.3 0.7 0.30 0.3 1.05 0.30 0.6 0.7 0.30 0.6 1.05
        0.35 0.3 0.7 0.35 0.3 1.05 0.35 0.6 0.7 0.35 0.6 1.05
    } {at $nfet $gate $drain $body}]
    lmap field $perFinger {
        set values [lmap corner $corners {dict get $corner $field}]
        set value [dict get $found $field]
        if {$value >= [tcl::mathfunc::min {*}$values] && $value <= [tcl::mathfunc::max {*}$values]} continue
        set field
    }
} -result {}

# grid edges
set number 0
foreach {name edge direction} {Vgs 0.2 -1 Vgs 1.3 1 Vds 0.3 -1 Vds 1.5 1 Vsb 0 -1 Vsb 1.05 1} {
    set bias {0.8 0.6 0.35}
    set index [lsearch {Vgs Vds Vsb} $name]
    set inside [lreplace $bias $index $index $edge]
    set outside [lreplace $bias $index $index [expr {$edge + $direction * 1e-6}]]

    test tables-2.[incr number] "$name on the edge at $edge V" -body {
        dict size [at $nfet {*}$inside]
    } -result 12

    test tables-2.[incr number] "$name just past the edge at $edge V" -body {
        at $nfet {*}$outside
    } -returnCodes error -match glob -result "$name * V is outside the table's * V"
}

foreach {edge direction} {0.5 -1 16 1} {
    test tables-2.[incr number] "resistor on the edge at L $edge um" -body {
        expr {[resistor res_high_po_2p85 $edge tt] > 0}
    } -result 1

    test tables-2.[incr number] "resistor just past the edge at L $edge um" -body {
        resistor res_high_po_2p85 [expr {$edge + $direction * 1e-6}] tt
    } -returnCodes error -match glob -result "L * um is outside the table's 0.5 to 16 um"
}

foreach {edge direction} {10 -1 30 1} {
    test tables-2.[incr number] "MIM plate just past the edge at $edge um" -body {
        set side [expr {$edge + $direction * 1e-6}]
        mim cap_mim_m3_1 $side $side tt
    } -returnCodes error -match glob -result "side * um is outside the table's 10 to 30 um"

    test tables-2.[incr number] "cap_mim_m3_2 plate on the edge at $edge um" -body {
        expr {[mim cap_mim_m3_2 $edge $edge tt] > 0}
    } -result 1

    test tables-2.[incr number] "cap_mim_m3_2 plate just past the edge at $edge um" -body {
        set side [expr {$edge + $direction * 1e-6}]
        mim cap_mim_m3_2 $side $side tt
    } -returnCodes error -match glob -result "side * um is outside the table's 10 to 30 um"
}

test tables-2.[incr number] {a MIM plate that is not square} -body {
    mim cap_mim_m3_1 20 30 tt
} -returnCodes error -result {MIM plates are tabled square only, not W 20 um by L 30 um}

# the Vgs of a current
test tables-3.1 {a current just below the range} -body {
    set first [dict get [at $nfet 0.2 0.6 0.35] id]
    vgs $nfet [expr {$first * (1 - 1e-6)}] 0.6 0.35
} -returnCodes error -match glob -result {drain current * A is outside the table's * A at Vds 0.6 V, Vsb 0.35 V}

test tables-3.2 {a current just above the range} -body {
    set last [dict get [at $nfet 1.3 0.6 0.35] id]
    vgs $nfet [expr {$last * (1 + 1e-6)}] 0.6 0.35
} -returnCodes error -match glob -result {drain current * A is outside the table's * A at Vds 0.6 V, Vsb 0.35 V}

test tables-3.3 {the ends of the range} -body {
    list [vgs $nfet [dict get [at $nfet 0.2 0.6 0.35] id] 0.6 0.35] \
        [vgs $nfet [dict get [at $nfet 1.3 0.6 0.35] id] 0.6 0.35]
} -result {0.2 1.3}

test tables-3.4 {vgs then at returns the current} -body {
    lmap current {1e-6 2e-5 4e-4} {
        near [dict get [at $nfet [vgs $nfet $current 0.5 0.66] 0.5 0.66] id] $current 1e-9
    }
} -result {1 1 1}

test tables-3.5 {at then vgs returns the Vgs} -body {
    near [vgs $nfet [dict get [at $nfet 0.82 0.5 0.66] id] 0.5 0.66] 0.82 1e-9
} -result 1

test tables-3.6 {vgs then at returns the current, below threshold and at Vsb 1.05 V} -body {
    list {*}[lmap current {1e-11 1e-9 3e-8} {
        near [dict get [at $nfet [vgs $nfet $current 0.5 0.66] 0.5 0.66] id] $current 1e-9
    }] {*}[lmap current {1e-9 1e-6 2e-4} {
        near [dict get [at $nfet [vgs $nfet $current 1.3 1.05] 1.3 1.05] id] $current 1e-9
    }]
} -result {1 1 1 1 1 1}

test tables-3.7 {at then vgs returns the Vgs along a whole row} -body {
    lmap gate {0.21 0.333 0.47 0.6125 0.79 0.99 1.2875} {
        if {[near [vgs $nfet [dict get [at $nfet $gate 1.05 0.9] id] 1.05 0.9] $gate 1e-9]} continue
        set gate
    }
} -result {}

test tables-3.8 {vgs on the small case, where id is exponential along Vgs} -body {
    # id goes from 0.1 to 10 uA between Vgs 0.2 and 0.4 V at Vds 0.3 V and Vsb 0
    near [vgs [device nfet_01v8 5 0.15 tt $small] 1e-6 0.3 0] 0.3 1e-12
} -result 1

# passives and corners
# the small case's cap_mim_m3_2 holds 3.0 fF/um2 at 10 um and 2.5 fF/um2 at 20 um
test tables-4.1 {resistors and MIM plates of the small case} -body {
    list [near [resistor res_high_po_2p85 3 tt $small] 485 1e-12] [near [mim cap_mim_m3_1 15 15 tt $small] 450e-15 1e-12] \
        [near [mim cap_mim_m3_2 15 15 tt $small] 618.75e-15 1e-12]
} -result {1 1 1}

test tables-4.2 {a written resistance and plate of each kind} -body {
    set file [file join $tables tt passives.tcl]
    set data [lansize::spec::evaluate $file]
    list [near [resistor res_high_po_2p85 4 tt] [lindex [dict get $data resistors res_high_po_2p85] 3] 1e-12] \
        [near [mim cap_mim_m3_1 30 30 tt] [expr {[lindex [dict get $data capacitors cap_mim_m3_1] 3] * 1e-15}] 1e-12] \
        [near [mim cap_mim_m3_2 16 16 tt] [expr {[lindex [dict get $data capacitors cap_mim_m3_2] 1] * 1e-15}] 1e-12]
} -result {1 1 1}

test tables-4.3 {a corner as recorded in the tables} -body {
    list [corner tt] [corner ss_hot]
} -result {{process tt temp 27.0 res nom cap nom devices tt} {process ss temp 100.0 res high cap high devices ss_hot}}

test tables-4.4 {the tables hold every corner of the limits as written there} -body {
    lmap expected [generate::corners $generate::limits] {
        set found [corner [dict get $expected name]]
        if {[dict get $found process] eq [dict get $expected process]
            && [dict get $found temp] == [dict get $expected temp]
            && [dict get $found res] eq [dict get $expected res]
            && [dict get $found cap] eq [dict get $expected cap]} continue
        dict get $expected name
    }
} -result {}

test tables-4.4a {the tables hold every crossing of passives against transistors} -body {
    lmap expected [generate::crossings [generate::corners $generate::limits]] {
        set found [corner [dict get $expected name]]
        list [dict get $expected name] [dict get $found res] [dict get $found devices] \
            [expr {[dict get $found temp] == [dict get $expected temp]}]
    }
} -result {{ss_cold_passives_low low ss_cold 1} {ss_hot_passives_low low ss_hot 1} {ff_cold_passives_high high ff_cold 1} {ff_hot_passives_high high ff_hot 1}}

test tables-4.4b {a crossing reads the device and switch tables of the corner that it names} -body {
    list [expr {[device nfet_01v8_lvt 5 0.15 ff_hot_passives_high] eq [device nfet_01v8_lvt 5 0.15 ff_hot]}] \
        [expr {[ron nfet_01v8 5 0.15 ff_hot_passives_high 1.8 0] == [ron nfet_01v8 5 0.15 ff_hot 1.8 0]}]
} -result {1 1}

# Each ss or ff corner meets the opposite process at its own temperature only, whatever the
# order in which the corners come.
test tables-4.4c {crossings pair opposite processes at one temperature, in either order} -body {
    set corners {}
    foreach {name process temp res} {a ff 100 low b tt 100 nom c ss 100 high d ss -40 high} {
        lappend corners [dict create name $name process $process temp $temp res $res cap $res]
    }
    list [lmap crossing [generate::crossings $corners] {dict get $crossing name}] \
        [lmap crossing [generate::crossings [lreverse $corners]] {dict get $crossing name}]
} -result {{a_passives_high c_passives_low} {c_passives_low a_passives_high}}

test tables-4.5 {every table file says it is generated} -body {
    set files [concat [glob -directory $tables corners.tcl] [glob -directory $tables */*.tcl]]
    set marked [lmap file $files {
        set channel [open $file]
        set line [gets $channel]
        close $channel
        if {$line ne $generate::marker} {
            file tail $file
        }
    }]
    list [llength $files] [lsearch -all -inline -not $marked {}]
} -result {75 {}}

test tables-4.6 {the tables stay under 2.3 MB} -body {
    set bytes 0
    foreach file [glob -directory $tables * */*] {
        if {[file isfile $file]} {
            incr bytes [file size $file]
        }
    }
    expr {$bytes < 2.3e6}
} -result 1

# tables that cannot be read
test tables-5.1 {a kind with no table} -body {
    device nfet_01v8 5 0.3 tt
} -returnCodes error -result {no table of nfet_01v8 W=5 L=0.3 at corner tt}

test tables-5.2 {a corner with no tables} -body {
    device nfet_01v8 5 0.15 sf
} -returnCodes error -result {no tables at corner sf}

test tables-5.3 {a resistor with no table} -body {
    resistor res_high_po_1p00 2 tt
} -returnCodes error -result {no table of res_high_po_1p00 at corner tt}

test tables-5.4 {a corner that the tables do not record} -body {
    corner sf
} -returnCodes error -result {no corner sf in the tables}

test tables-5.5 {the small case reads clean} -body {
    dict get [device nfet_01v8 5 0.15 tt $small] vgs
} -result {0.2 0.4 0.6}

test tables-5.6 {a garbled number in a device table} -body {
    device nfet_01v8 5 0.15 tt [file join $cases tables_garbled]
} -returnCodes error -match glob -result {*tables_garbled/tt/nfet_01v8_w5_l0.15.tcl: field gm row 2: '2.2.0' is not a number}

test tables-5.7 {a missing field in a device table} -body {
    device nfet_01v8 5 0.15 tt [file join $cases tables_nofield]
} -returnCodes error -match glob -result {*tables_nofield/tt/nfet_01v8_w5_l0.15.tcl: field cdb is missing}

test tables-5.8 {a garbled number in a passive table} -body {
    resistor res_high_po_2p85 2 tt [file join $cases tables_garbled]
} -returnCodes error -match glob -result {*tables_garbled/tt/passives.tcl: resistors res_high_po_2p85: '6OO' is not a number}

test tables-5.9 {a missing field in a passive table} -body {
    mim cap_mim_m3_1 10 10 tt [file join $cases tables_nofield]
} -returnCodes error -match glob -result {*tables_nofield/tt/passives.tcl: field sides is missing}

test tables-5.14 {a kind of MIM plate with no table} -body {
    mim cap_mim_m4_2 30 30 tt
} -returnCodes error -result {no table of cap_mim_m4_2 at corner tt}

test tables-5.15 {a passive table without its cap_mim_m3_2 plates} -body {
    mim cap_mim_m3_2 15 15 tt [altered $small passives.tcl [list "        cap_mim_m3_2 {300 1000}\n" ""]]
} -returnCodes error -result {no table of cap_mim_m3_2 at corner tt}

test tables-5.16 {a garbled cap_mim_m3_2 plate} -body {
    mim cap_mim_m3_2 15 15 tt [altered $small passives.tcl {{300 1000} {300 1OOO}}]
} -returnCodes error -match glob -result {*/tt/passives.tcl: capacitors cap_mim_m3_2: '1OOO' is not a number}

test tables-5.17 {a cap_mim_m3_2 row shorter than the sides} -body {
    mim cap_mim_m3_2 15 15 tt [altered $small passives.tcl {{300 1000} {300}}]
} -returnCodes error -match glob -result {*/tt/passives.tcl: capacitors cap_mim_m3_2 holds 1 values, not 2}

test tables-5.18 {capacitors written as a list rather than by kind} -body {
    mim cap_mim_m3_1 15 15 tt [altered $small passives.tcl [list "cap_mim_m3_1 {200 800}\n        cap_mim_m3_2 {300 1000}" "200 800 300"]]
} -returnCodes error -match glob -result {*/tt/passives.tcl: field capacitors is not a dict}

test tables-5.19 {a crossing whose devices name no corner} -body {
    corner ff_hot_passives_high [cornersCase {ff_hot_passives_high {process ff temp 100 res high cap high devices ff_warm}}]
} -returnCodes error -match glob -result {*/corners.tcl: corner ff_hot_passives_high takes its devices from ff_warm, which is no corner with devices of its own}

test tables-5.20 {a crossing whose devices name another crossing} -body {
    corner b [cornersCase {
        ff_hot {process ff temp 100 res low cap low}
        a {process ff temp 100 res high cap high devices ff_hot}
        b {process ff temp 100 res high cap high devices a}
    }]
} -returnCodes error -match glob -result {*/corners.tcl: corner b takes its devices from a, which is no corner with devices of its own}

test tables-5.21 {a crossing at another temperature than its devices' corner} -body {
    corner a [cornersCase {
        ff_hot {process ff temp 100 res low cap low}
        a {process ff temp -40 res high cap high devices ff_hot}
    }]
} -returnCodes error -match glob -result {*/corners.tcl: corner a has temp -40, its devices' corner ff_hot 100}

test tables-5.22 {a crossing of another process than its devices' corner} -body {
    corner a [cornersCase {
        ff_hot {process ff temp 100 res low cap low}
        a {process ss temp 100 res high cap high devices ff_hot}
    }]
} -returnCodes error -match glob -result {*/corners.tcl: corner a has process ss, its devices' corner ff_hot ff}

test tables-5.10 {a Vsb axis longer than the rows} -body {
    device nfet_01v8 5 0.15 tt [altered $tables nfet_01v8_w5_l0.15.tcl {{vsb {0 0.35 0.7 1.05}} {vsb {0 0.35 0.7 1.05 1.4}}}]
} -returnCodes error -match glob -result {*/tt/nfet_01v8_w5_l0.15.tcl: field id holds 20 rows, not 25}

test tables-5.11 {a Vsb axis that does not rise} -body {
    device nfet_01v8 5 0.15 tt [altered $tables nfet_01v8_w5_l0.15.tcl {{vsb {0 0.35 0.7 1.05}} {vsb {0 0.35 1.05 0.7}}}]
} -returnCodes error -match glob -result {*/tt/nfet_01v8_w5_l0.15.tcl: vsb does not rise (1.05 then 0.7)}

test tables-5.12 {an id that falls along Vgs} -body {
    device nfet_01v8 5 0.15 tt [altered $small nfet_01v8_w5_l0.15.tcl {{0.1 6 90} {0.1 6 5.5}}]
} -returnCodes error -match glob -result {*/tt/nfet_01v8_w5_l0.15.tcl: id does not rise with Vgs at Vds 0.6 V, Vsb 0.35 V}

test tables-5.13 {a device table without its polarity} -body {
    device nfet_01v8 5 0.15 tt [altered $small nfet_01v8_w5_l0.15.tcl [list "    polarity nmos \\\n" ""]]
} -returnCodes error -match glob -result {*/tt/nfet_01v8_w5_l0.15.tcl: field polarity is missing}

# ngspice output that the generator must refuse
set log "\nCircuit: lansize table\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
append log "No. of Data Rows : 1\nASCII raw file \"a.op.raw\"\n"

test tables-6.1 {a clean log} -body {
    generate::checkLog $log 27 a.op.raw
} -result {}

test tables-6.2 {a log with an error line} -body {
    generate::checkLog "${log}Error: no such vector i(vd_3)\n" 27 a.op.raw
} -returnCodes error -result {log line 7 is not understood: Error: no such vector i(vd_3)}

test tables-6.3 {a log at another temperature than the corner's} -body {
    generate::checkLog $log 100 a.op.raw
} -returnCodes error -result {log line 4: the analysis ran at 27.000000 C, not at 100 C}

test tables-6.4 {a log without the raw file} -body {
    generate::checkLog $log 27 {a.op.raw a.g_low.raw}
} -returnCodes error -result {the log reports the raw files {a.op.raw}, not {a.op.raw a.g_low.raw}}

test tables-6.4a {the negative Pdibl2 warning of an ff bin at -40 C} -body {
    generate::checkLog "Warning: Pdibl2 = -0.000698486 is negative.\n$log" 27 a.op.raw
} -result {}

test tables-6.4b {a positive Pdibl2 in the same warning} -body {
    generate::checkLog "Warning: Pdibl2 = 0.000698486 is negative.\n$log" 27 a.op.raw
} -returnCodes error -result {log line 1 is not understood: Warning: Pdibl2 = 0.000698486 is negative.}

test tables-6.4c {a negative Pdibl1, which is not let through} -body {
    generate::checkLog "Warning: Pdibl1 = -0.000698486 is negative.\n$log" 27 a.op.raw
} -returnCodes error -result {log line 1 is not understood: Warning: Pdibl1 = -0.000698486 is negative.}

test tables-6.5 {a clean raw file} -body {
    dict get [generate::raw [file join $cases tables_op.raw]] values
} -result {v(a) 0.1 i(va) -0.00025 i(vb) 1e-12}

test tables-6.6 {a raw file with nan} -body {
    generate::raw [file join $cases tables_op_nan.raw]
} -returnCodes error -match glob -result {*tables_op_nan.raw line 14: 'nan' is not a finite number}

test tables-6.7 {a raw file with a value missing} -body {
    generate::raw [file join $cases tables_op_short.raw]
} -returnCodes error -match glob -result {*tables_op_short.raw line 15: '' is not a value of point 0}

test tables-6.8 {a raw file with a line after the last point} -body {
    generate::raw [file join $cases tables_op_unparsed.raw]
} -returnCodes error -match glob -result {*tables_op_unparsed.raw line 16: 'Error: unknown vector' follows the last point}

# second simulations
test tables-7.1 {a known resistor reads 4kT/R through the arrangement of the tables} -body {
    set corner [cornerOf tt]
    set points {{0.8 0.5 0} {0.8 0.9 0.35} {0.8 1.2 0.7}}
    set ohms {100 1000 10000}
    set instances [lmap r $ohms index {0 1 2} {string cat "Xm_$index d_$index g_$index s_$index b_$index known r=" $r}]
    set cells ".subckt known d g s b r=1k\nr1 d s {r}\n.ends known\n"
    set results [runJob [generate::deviceJob tables_known_tt $corner $points $instances $cells]]
    set found {}
    foreach result $results r $ohms {
        set expected [expr {4 * [kT 27] / $r}]
        lappend found [lmap density [dict get $result thermal] {near $density $expected 1e-4}] \
            [dict get $result flicker] [near [dict get $result gds] [expr {1.0 / $r}] 1e-6]
    }
    return $found
} -result {{1 1 1 1} {0.0 0.0 0.0 0.0} 1 {1 1 1 1} {0.0 0.0 0.0 0.0} 1 {1 1 1 1} {0.0 0.0 0.0 0.0} 1}

# The kit narrows its poly resistors with the poly CD of the transistors' process, so a
# narrow resistor at ff with res high lies above its value at ss_hot, where res is high too.
test tables-7.1a {a narrow resistor of the crossing ff_hot_passives_high against a deck of its own} -body {
    set folder [tcltest::makeDirectory crossing-[pid]]
    set kit [file dirname [modelLibrary]]
    set channel [open [file join $folder crossing.sp] w]
    puts -nonewline $channel [string map [list KIT $kit] [readCase tables_crossing_res.sp]]
    close $channel
    try {
        set simulated [dict get [figures [ngspiceIn $folder crossing.sp] r_ohm] r_ohm]
    } finally {
        tcltest::removeDirectory [file tail $folder]
    }
    set tabled [resistor res_high_po_0p35 8 ff_hot_passives_high]
    list [near $tabled $simulated 0.002] [expr {$tabled / [resistor res_high_po_0p35 8 ss_hot] > 1.05}]
} -result {1 1}

# Here the table puts id 0.9 percent high, the net of 1.7 percent low from the 50 mV Vgs steps and
# 3.3 percent high from the 0.35 V Vsb steps, so id is held to 2 percent.
test tables-7.2 {20 fingers between grid points, id and gm against a fresh op run} -body {
    set fresh [fingers20]
    set found [at $nfet 0.82 0.5 0.66]
    list [near [expr {20 * [dict get $found id]}] [dict get $fresh id] 0.02] \
        [near [expr {20 * [dict get $found gm]}] [dict get $fresh gm] 0.05]
} -result {1 1}

test tables-7.3 {20 fingers between grid points, gamma at 0.9 GHz against a fresh noise run} -body {
    near [dict get [at $nfet 0.82 0.5 0.66] gamma] [dict get [fingers20] gamma] 0.15
} -result 1

test tables-7.4 {20 fingers at Vsb 0.66 V, the flicker part at 0.9 GHz from Vsb 0} -body {
    near [dict get [at $nfet 0.82 0.5 0.66] flicker 900000000.0] [dict get [fingers20] flicker] 0.2
} -result 1

# The 25 um plates lie between the tabled sides, where the capacitance per area is
# interpolated and comes out 0.05 percent high.
test tables-7.7 {MIM plates of both kinds against a fresh ac run} -body {
    set values [figures [lindex [runCase tables_mim_tt.sp] 0] {m3_1_30_f m3_2_30_f m3_1_25_f m3_2_25_f}]
    list [near [mim cap_mim_m3_1 30 30 tt] [dict get $values m3_1_30_f] 1e-4] \
        [near [mim cap_mim_m3_2 30 30 tt] [dict get $values m3_2_30_f] 1e-4] \
        [near [mim cap_mim_m3_1 25 25 tt] [dict get $values m3_1_25_f] 1e-3] \
        [near [mim cap_mim_m3_2 25 25 tt] [dict get $values m3_2_25_f] 1e-3]
} -result {1 1 1 1}

# id and the slopes of one finger at a grid point, from a fresh op run with 1 mV steps
proc slopesAgainst {name gate drain body} {
    global nfet
    set values [figures [lindex [runCase $name] 0] \
        {id_a id_vg_low_a id_vg_high_a id_vd_low_a id_vd_high_a id_vb_low_a id_vb_high_a}]
    set found [at $nfet $gate $drain $body]
    set slopes [dict create \
        gm [expr {([dict get $values id_vg_high_a] - [dict get $values id_vg_low_a]) / 0.002}] \
        gds [expr {([dict get $values id_vd_high_a] - [dict get $values id_vd_low_a]) / 0.002}] \
        gmbs [expr {([dict get $values id_vb_high_a] - [dict get $values id_vb_low_a]) / 0.002}]]
    list [near [dict get $found id] [dict get $values id_a] 1e-4] \
        {*}[lmap field {gm gds gmbs} {near [dict get $found $field] [dict get $slopes $field] 0.01}]
}

test tables-7.5 {a grid point against the slopes of a fresh op run} -body {
    slopesAgainst tables_slopes_tt.sp 0.85 0.6 0.7
} -result {1 1 1 1}

test tables-7.6 {a grid point at Vsb 1.05 V against the slopes of a fresh op run} -body {
    slopesAgainst tables_slopes_high_vsb_tt.sp 0.85 0.6 1.05
} -result {1 1 1 1}

# the pfet of the bias mirror, in magnitudes
set pfet [device pfet_01v8_lvt 5 1 tt]
set pfetPath [file join $tables tt pfet_01v8_lvt_w5_l1.tcl]

test tables-8.1 {a pfet grid point returns the written magnitudes} -body {
    set found [at $pfet 0.8 0.5 0]
    set scales {id 1e-6 gm 1e-6 gds 1e-6 gmbs 1e-6 cgg 1e-15 cdd 1e-15 gamma 1}
    # row 4 is Vsd 0.5 V, column 12 is Vsg 0.8 V
    lmap {field scale} $scales {
        if {[near [dict get $found $field] [expr {[written $pfetPath $field 4 12] * $scale}] 1e-12]} continue
        set field
    }
} -result {}

test tables-8.2 {every field of a pfet lookup, each conductance and capacitance positive} -body {
    set found [at $pfet 0.77 0.77 0]
    list [lsort [dict keys $found]] [lmap field $perFinger {expr {[dict get $found $field] > 0}}]
} -result {{cdb cdd cgd cgg cgs flicker ft gamma gds gm gmbs id} {1 1 1 1 1 1 1 1 1}}

set number 2
foreach {name edge direction} {Vsg 0.2 -1 Vsg 1.4 1 Vsd 0.05 -1 Vsd 1.5 1} {
    set bias {0.8 0.5 0}
    set index [lsearch {Vsg Vsd} $name]
    set inside [lreplace $bias $index $index $edge]
    set outside [lreplace $bias $index $index [expr {$edge + $direction * 1e-6}]]

    test tables-8.[incr number] "pfet $name on the edge at $edge V" -body {
        dict size [at $pfet {*}$inside]
    } -result 12

    test tables-8.[incr number] "pfet $name just past the edge at $edge V" -body {
        at $pfet {*}$outside
    } -returnCodes error -match glob -result "$name * V is outside the table's * V"
}

test tables-8.[incr number] {a pfet with its bulk off the source} -body {
    at $pfet 0.8 0.5 0.001
} -returnCodes error -result {Vbs 0.001 V is off the table's only Vbs, 0 V}

test tables-8.[incr number] {a current above the pfet's range} -body {
    vgs $pfet 0.001 0.5 0
} -returnCodes error -match glob -result {drain current 0.001 A is outside the table's * A at Vsd 0.5 V, Vbs 0 V}

test tables-8.[incr number] {vsg then at returns the pfet current} -body {
    lmap current {1e-8 1e-7 3e-6 2e-5} {
        near [dict get [at $pfet [vgs $pfet $current 0.55 0] 0.55 0] id] $current 1e-9
    }
} -result {1 1 1 1}

test tables-8.[incr number] {at then vsg returns the Vsg of the pfet} -body {
    list [near [vgs $pfet [dict get [at $pfet 0.77 0.77 0] id] 0.77 0] 0.77 1e-9] \
        [near [vgs $pfet [dict get [at $pfet 0.77 0.3 0] id] 0.3 0] 0.77 1e-9]
} -result {1 1}

test tables-8.[incr number] {a pfet table written as an nfet} -body {
    device pfet_01v8_lvt 5 1 tt [altered $tables pfet_01v8_lvt_w5_l1.tcl {{polarity pmos} {polarity nmos}}]
} -returnCodes error -match glob -result {*/tt/pfet_01v8_lvt_w5_l1.tcl: polarity is nmos, not pmos}

test tables-8.[incr number] {a pfet table without its Vbs} -body {
    device pfet_01v8_lvt 5 1 tt [altered $tables pfet_01v8_lvt_w5_l1.tcl {{vsb {0}} {vsb {}}}]
} -returnCodes error -match glob -result {*/tt/pfet_01v8_lvt_w5_l1.tcl: vsb holds 0 values, fewer than 1}

test tables-8.[incr number] {a garbled Vsd in a pfet table} -body {
    device pfet_01v8_lvt 5 1 tt [altered $tables pfet_01v8_lvt_w5_l1.tcl [list "0.9 1.2 1.5\}" "0.9 1.2 1,5\}"]]
} -returnCodes error -match glob -result {*/tt/pfet_01v8_lvt_w5_l1.tcl: vds: '1,5' is not a number}

# The table is within 0.6 percent in id and gm here, and 2.4 percent in gds at Vsd 0.77 V, where
# gds is small.
test tables-8.[incr number] {4 pfet fingers at Vsg 0.77 V against a fresh op run} -body {
    set values [figures [lindex [runCase tables_pfet_tt.sp] 0] {
        id_sat_a id_sat_sg_low_a id_sat_sg_high_a id_sat_sd_low_a id_sat_sd_high_a
        id_low_a id_low_sd_low_a id_low_sd_high_a
    }]
    set saturated [at $pfet 0.77 0.77 0]
    set low [at $pfet 0.77 0.3 0]
    set slope {apply {{values high low} {
        expr {([dict get $values $high] - [dict get $values $low]) / 0.002 / 4}
    }}}
    list [near [dict get $saturated id] [expr {[dict get $values id_sat_a] / 4}] 0.01] \
        [near [dict get $saturated gm] [{*}$slope $values id_sat_sg_high_a id_sat_sg_low_a] 0.01] \
        [near [dict get $saturated gds] [{*}$slope $values id_sat_sd_high_a id_sat_sd_low_a] 0.04] \
        [near [dict get $low id] [expr {[dict get $values id_low_a] / 4}] 0.01] \
        [near [dict get $low gds] [{*}$slope $values id_low_sd_high_a id_low_sd_low_a] 0.02]
} -result {1 1 1 1 1}

# the enable switch in triode
set ronPath [file join $tables tt ron_nfet_01v8_w5_l0.15.tcl]

test tables-9.1 {grid points return the written on-resistance} -body {
    # row 2 is Vsb 0.7 V, column 3 is Vgs 1.1 V
    list [near [ron nfet_01v8 5 0.15 tt 1.8 0] [written $ronPath ron 0 10] 1e-12] \
        [near [ron nfet_01v8 5 0.15 tt 1.1 0.7] [written $ronPath ron 2 3] 1e-12]
} -result {1 1}

test tables-9.2 {the centre of a cell is the mean of its corners} -body {
    set corners [lmap {gate body} {1.1 0.35 1.2 0.35 1.1 0.7 1.2 0.7} {ron nfet_01v8 5 0.15 tt $gate $body}]
    near [ron nfet_01v8 5 0.15 tt 1.15 0.525] [expr {[tcl::mathop::+ {*}$corners] / 4}] 1e-12
} -result 1

set number 2
foreach {name edge direction} {Vgs 0.8 -1 Vgs 1.8 1 Vsb 0 -1 Vsb 1.05 1} {
    set bias {1.2 0.35}
    set index [lsearch {Vgs Vsb} $name]
    set inside [lreplace $bias $index $index $edge]
    set outside [lreplace $bias $index $index [expr {$edge + $direction * 1e-6}]]

    test tables-9.[incr number] "switch $name on the edge at $edge V" -body {
        expr {[ron nfet_01v8 5 0.15 tt {*}$inside] > 0}
    } -result 1

    test tables-9.[incr number] "switch $name just past the edge at $edge V" -body {
        ron nfet_01v8 5 0.15 tt {*}$outside
    } -returnCodes error -match glob -result "$name * V is outside the table's * V"
}

test tables-9.[incr number] {a switch with no on-resistance table} -body {
    ron nfet_01v8 5 0.25 tt 1.8 0
} -returnCodes error -result {no on-resistance table of nfet_01v8 W=5 L=0.25 at corner tt}

test tables-9.[incr number] {a switch at a corner with no tables} -body {
    ron nfet_01v8 5 0.15 sf 1.8 0
} -returnCodes error -result {no tables at corner sf}

test tables-9.[incr number] {a switch whose Vgs is not a number} -body {
    ron nfet_01v8 5 0.15 tt 1.8V 0
} -returnCodes error -result {Vgs '1.8V' is not a number}

test tables-9.[incr number] {a garbled Vgs in an on-resistance table} -body {
    ron nfet_01v8 5 0.15 tt 1.8 0 [altered $tables ron_nfet_01v8_w5_l0.15.tcl [list "vgs \{0.8 0.9" "vgs \{0.8 O.9"]]
} -returnCodes error -match glob -result {*/tt/ron_nfet_01v8_w5_l0.15.tcl: vgs: 'O.9' is not a number}

test tables-9.[incr number] {an on-resistance table without its Vds} -body {
    ron nfet_01v8 5 0.15 tt 1.8 0 [altered $tables ron_nfet_01v8_w5_l0.15.tcl [list "    vds 0.02 \\\n" ""]]
} -returnCodes error -match glob -result {*/tt/ron_nfet_01v8_w5_l0.15.tcl: field vds is missing}

test tables-9.[incr number] {an on-resistance table with a row too short} -body {
    set first [written $ronPath ron 0 0]
    ron nfet_01v8 5 0.15 tt 1.8 0 [altered $tables ron_nfet_01v8_w5_l0.15.tcl [list "\{$first " "\{"]]
} -returnCodes error -match glob -result {*/tt/ron_nfet_01v8_w5_l0.15.tcl: field ron row 1 holds 10 values, not 11}

test tables-9.[incr number] {an on-resistance that is not positive} -body {
    set first [written $ronPath ron 0 0]
    ron nfet_01v8 5 0.15 tt 1.8 0 [altered $tables ron_nfet_01v8_w5_l0.15.tcl [list "\{$first " "\{-$first "]]
} -returnCodes error -match glob -result {*/tt/ron_nfet_01v8_w5_l0.15.tcl: ron holds -*, which is not positive}

test tables-9.[incr number] {known resistors read back through the arrangement of the switch table} -body {
    set points {{1.8 0} {1.0 0.35} {0.8 1.05}}
    set ohms {100 1000 10000}
    set instances [lmap r $ohms index {0 1 2} {string cat "Xm_$index d_$index g_$index s_$index b_$index known r=" $r}]
    set cells ".subckt known d g s b r=1k\nr1 d s {r}\n.ends known\n"
    set results [runJob [generate::switchJob tables_known_switch_tt [cornerOf tt] $points $instances $cells]]
    lmap result $results r $ohms {near $result $r 1e-9}
} -result {1 1 1}

test tables-9.[incr number] {a fresh switch job of the generator reads back as the table} -body {
    set points {{1.8 0} {1.1 0.7} {0.8 1.05}}
    set instances [lmap point $points index {0 1 2} {generate::instance nfet_01v8 5 0.15 $index}]
    set results [runJob [generate::switchJob tables_switch_tt [cornerOf tt] $points $instances]]
    lmap result $results point $points {near [ron nfet_01v8 5 0.15 tt {*}$point] $result 1e-4}
} -result {1 1 1}

# Between grid points the linear table puts ron 2.3 percent high at Vgs 1.14 V and Vsb 0.66 V.
test tables-9.[incr number] {switches of 8 and 4 fingers against a fresh op run} -body {
    set values [figures [lindex [runCase tables_switch_tt.sp] 0] {ron_8_ohm ron_4_ohm}]
    list [near [expr {[ron nfet_01v8 5 0.15 tt 1.8 0] / 8}] [dict get $values ron_8_ohm] 1e-3] \
        [near [expr {[ron nfet_01v8 5 0.15 tt 1.14 0.66] / 4}] [dict get $values ron_4_ohm] 0.04]
} -result {1 1}

cleanupTests
