package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lansize::cascade 0.1
namespace import lansize::cascade::*

package require lansize::spec 0.1
set reference [lansize::spec::evaluate [file join $root tests fixtures reference_budgets.tcl]]

# the three-stage table also prints each factor and contribution, which are results
dict set reference friis_inputs [lmap stage [dict get $reference friis_stages] {
    dict filter $stage key name nf_db gain_db
}]

# a figure rounded to as many places as the reference printed it
proc printed {value text} {
    set places 0
    regexp {\.(\d+)$} $text -> fraction
    if {[info exists fraction]} {
        set places [string length $fraction]
    }
    digits $value $places
}

proc column {rows key} {
    set values {}
    foreach row $rows {
        lappend values [dict get $row $key]
    }
    return $values
}

proc sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

proc swapped {stages first second} {
    set names [column $stages name]
    set from [lsearch -exact $names $first]
    set to [lsearch -exact $names $second]
    set moved [lreplace $stages $from $from [lindex $stages $to]]
    lreplace $moved $to $to [lindex $stages $from]
}

# section 1, three stages
test cascade-1.1 {three-stage noise factor and figure as printed} -body {
    set result [budget [dict get $reference friis_inputs]]
    list [printed [dict get $result f] [dict get $reference friis_f]] \
        [printed [dict get $result nf_db] [dict get $reference friis_nf_db]]
} -result [list [dict get $reference friis_f] [dict get $reference friis_nf_db]]

test cascade-1.2 {three-stage factors and contributions as printed} -body {
    set rows [dict get [budget [dict get $reference friis_inputs]] stages]
    set found {}
    foreach row $rows expected [dict get $reference friis_stages] {
        lappend found [printed [dict get $row factor] [dict get $expected factor]] \
            [printed [dict get $row added] [dict get $expected contribution]]
    }
    return $found
} -result [concat {*}[lmap row [dict get $reference friis_stages] \
    {list [dict get $row factor] [dict get $row contribution]}]]

test cascade-1.3 {noise temperatures of 1.2, 0.5 and 0.3 dB} -body {
    lmap row [dict get $reference temperatures] {
        printed [temperature [dict get $row nf_db]] [dict get $row kelvin]
    }
} -result [column [dict get $reference temperatures] kelvin]

test cascade-1.4 {thermal floor without the chain} -body {
    lmap row [dict get $reference floor_rows] {
        printed [floor [dict get $row bandwidth_hz]] [dict get $row floor_dbm]
    }
} -result [column [dict get $reference floor_rows] floor_dbm]

test cascade-1.5 {thermal floor with the printed figure and with the chain's own} -body {
    set chain [dict get [budget [dict get $reference friis_inputs]] nf_db]
    set found {}
    foreach row [dict get $reference floor_rows] {
        set expected [dict get $row with_nf_dbm]
        lappend found [printed [floor [dict get $row bandwidth_hz] \
            [dict get $reference floor_nf_db]] $expected] \
            [printed [floor [dict get $row bandwidth_hz] $chain] $expected]
    }
    return $found
} -result [concat {*}[lmap row [dict get $reference floor_rows] \
    {list [dict get $row with_nf_dbm] [dict get $row with_nf_dbm]}]]

# the copy lost the printed sensitivity, so its own floor table is the check
test cascade-1.6 {sensitivity of the 20 MHz channel at 10 dB SNR} -body {
    set case [dict get $reference sensitivity]
    set row [lsearch -inline -index 1 [dict get $reference floor_rows] [dict get $case bandwidth_hz]]
    set expected [expr {[dict get $row with_nf_dbm] + [dict get $case snr_db]}]
    list [dict get $case dbm] \
        [digits [sensitivity [dict get $case bandwidth_hz] [dict get $case chain_nf_db] \
            [dict get $case snr_db]] 1] [digits $expected 1]
} -result {{} -89.2 -89.2}

# section 9, seven stages
test cascade-2.1 {budget gain, noise figure, IIP3 and OIP3 as printed} -body {
    set result [budget [dict get $reference budget_stages]]
    lmap key {gain_db nf_db iip3_dbm oip3_dbm} {
        printed [dict get $result $key] [dict get $reference budget_$key]
    }
} -result [lmap key {gain_db nf_db iip3_dbm oip3_dbm} {dict get $reference budget_$key}]

test cascade-2.2 {each stage's share of the excess noise factor} -body {
    set rows [dict get [budget [dict get $reference budget_stages]] stages]
    set found {}
    foreach row $rows expected [dict get $reference budget_shares] {
        lappend found [dict get $row name] \
            [printed [expr {100 * [dict get $row share]}] [dict get $expected percent]]
    }
    return $found
} -result [concat {*}[lmap row [dict get $reference budget_shares] \
    {list [dict get $row name] [dict get $row percent]}]]

# the copy adds the shares as printed, while their unrounded sum is 42.8 percent
test cascade-2.3 {loss and share of the three passives ahead of the LNA} -body {
    set rows [lrange [dict get [budget [dict get $reference budget_stages]] stages] 0 2]
    set passive [dict get $reference passive]
    set shares [lmap row $rows {digits [expr {100 * [dict get $row share]}] 1}]
    list [printed [expr {-[dict get [lindex $rows end] total_gain_db]}] [dict get $passive loss_db]] \
        [printed [sum $shares] [dict get $passive percent]] \
        [digits [expr {100 * [sum [column $rows share]]}] 1]
} -result [list [dict get $reference passive loss_db] [dict get $reference passive percent] 42.8]

test cascade-2.4 {the LNA moved behind the image filter} -body {
    set swap [dict get $reference swap]
    set stages [dict get $reference budget_stages]
    set result [budget [swapped $stages [dict get $swap moved] [dict get $swap behind]]]
    set before [dict get [budget $stages] nf_db]
    list [printed [dict get $result nf_db] [dict get $swap nf_db]] \
        [printed [expr {[dict get $result nf_db] - $before}] [dict get $swap worse_db]] \
        [printed [dict get $result iip3_dbm] [dict get $swap iip3_dbm]]
} -result [lmap key {nf_db worse_db iip3_dbm} {dict get $reference swap $key}]

# the copy says a few tenths of noise figure and most of 6 dB of IIP3, which its own table does not give
test cascade-2.5 {LNA gain dropped to 12 dB, against a hand calculation} -body {
    set stages [dict get $reference budget_stages]
    set index [lsearch -exact [column $stages name] LNA]
    set result [budget [lreplace $stages $index $index [dict replace [lindex $stages $index] gain_db 12]]]

    # gains ahead of each stage: 1, -0.8, -2.3, -2.9, 9.1, 7.1 and 0.1 dB
    set ahead {0 -0.8 -2.3 -2.9 9.1 7.1 0.1}
    set factor 0.0
    set inverse 0.0
    foreach stage $stages gain $ahead {
        set f [expr {10 ** ([dict get $stage nf_db] / 10.0)}]
        set g [expr {10 ** ($gain / 10.0)}]
        set factor [expr {$factor + ($factor == 0 ? $f : ($f - 1) / $g)}]
        if {[dict exists $stage iip3_dbm]} {
            set inverse [expr {$inverse + $g / 10 ** ([dict get $stage iip3_dbm] / 10.0)}]
        }
    }
    list [digits [dict get $result nf_db] 2] [digits [expr {10 * log10($factor)}] 2] \
        [digits [dict get $result iip3_dbm] 2] [digits [expr {-10 * log10($inverse)}] 2]
} -result {7.12 7.12 -6.95 -6.95}

# rounding edges
set edge 1e-6
test cascade-3.1 {noise factor just either side of 1.5225} -body {
    lmap factor [list [expr {1.5225 - $edge}] [expr {1.5225 + $edge}]] {
        digits [dict get [budget [list [list name A nf_db [expr {10 * log10($factor)}] gain_db 0]]] f] 3
    }
} -result {1.522 1.523}

test cascade-3.2 {noise figure just either side of 5.075 dB} -body {
    lmap figure [list [expr {5.075 - $edge}] [expr {5.075 + $edge}]] {
        digits [dict get [budget [list [list name A nf_db $figure gain_db 0]]] nf_db] 2
    }
} -result {5.07 5.08}

test cascade-3.3 {gain just either side of 31.05 dB over two stages} -body {
    lmap gain [list [expr {31.05 - $edge}] [expr {31.05 + $edge}]] {
        digits [dict get [budget [list {name A nf_db 1 gain_db 6.05} \
            [list name B nf_db 1 gain_db [expr {$gain - 6.05}]]]] gain_db] 1
    }
} -result {31.0 31.1}

test cascade-3.4 {IIP3 just either side of -9.95 dBm} -body {
    lmap iip3 [list [expr {-9.95 - $edge}] [expr {-9.95 + $edge}]] {
        digits [dict get [budget [list [list name A nf_db 1 gain_db 10 iip3_dbm $iip3]]] iip3_dbm] 1
    }
} -result {-10.0 -9.9}

test cascade-3.5 {noise temperature just either side of 91.5 K} -body {
    lmap kelvin {91.49999 91.50001} {
        digits [temperature [figure_from_temperature $kelvin]] 0
    }
} -result {91 92}

test cascade-3.6 {floor just either side of -101.05 dBm} -body {
    lmap bandwidth [list [expr {10 ** ((174 - 101.05) / 10) * (1 - $edge)}] \
        [expr {10 ** ((174 - 101.05) / 10) * (1 + $edge)}]] {
        digits [floor $bandwidth] 1
    }
} -result {-101.1 -101.0}

test cascade-3.7 {a small negative figure prints without its sign} -body {
    list [digits -0.04 1] [digits -0.06 1] [digits -0.4 0]
} -result {0.0 -0.1 0}

# a greatest share in both orders
test cascade-4.1 {greatest noise share, quiet high-gain stage first} -body {
    set result [budget {{name quiet nf_db 1 gain_db 20} {name loud nf_db 10 gain_db 0}}]
    list [dict get $result noise_stage] [digits [sum [column [dict get $result stages] share]] 6]
} -result {quiet 1.000000}

test cascade-4.2 {greatest noise share, loud stage first} -body {
    dict get [budget {{name loud nf_db 10 gain_db 0} {name quiet nf_db 1 gain_db 20}}] noise_stage
} -result loud

test cascade-4.3 {least IIP3, weak stage ahead of gain} -body {
    dict get [budget {{name weak nf_db 1 gain_db 20 iip3_dbm 0} {name strong nf_db 1 gain_db 0 iip3_dbm 10}}] \
        linearity_stage
} -result strong

test cascade-4.4 {least IIP3, strong stage first} -body {
    dict get [budget {{name strong nf_db 1 gain_db 0 iip3_dbm 10} {name weak nf_db 1 gain_db 20 iip3_dbm 0}}] \
        linearity_stage
} -result weak

test cascade-4.5 {a chain without an IIP3 has none} -body {
    set result [budget {{name A nf_db 1 gain_db 10}}]
    list [dict exists $result iip3_dbm] [dict get $result linearity_stage] \
        [string match "*no stage has an IIP3*" [table {{name A nf_db 1 gain_db 10}}]]
} -result {0 {} 1}

# input that must fail
test cascade-5.1 {empty stage list} -body {
    budget {}
} -returnCodes error -result {stage list is empty}

test cascade-5.1.1 {a stage list that is not a Tcl list} -body {
    budget "\{name A nf_db 1 gain_db 10"
} -returnCodes error -result {stage list is not a Tcl list}

test cascade-5.2 {garbled noise figure} -body {
    budget {{name A nf_db 1.2dB gain_db 10}}
} -returnCodes error -result {stage 1 (A): key nf_db is not a number: 1.2dB}

test cascade-5.3 {garbled gain and IIP3} -body {
    list [catch {budget {{name A nf_db 1 gain_db nan}}} message] $message \
        [catch {budget {{name A nf_db 1 gain_db 1} {name B nf_db 1 gain_db 1 iip3_dbm {}}}} message] $message
} -result {1 {stage 1 (A): key gain_db is not a number: nan} 1 {stage 2 (B): key iip3_dbm is not a number: }}

test cascade-5.4 {missing and unknown keys} -body {
    list [catch {budget {{name A gain_db 1}}} message] $message \
        [catch {budget {{name A nf_db 1 gain_db 1 loss_db 2}}} message] $message
} -result {1 {stage 1 (A): key nf_db is missing} 1 {stage 1 (A): key loss_db is unknown}}

test cascade-5.5 {a stage that is not a dict} -body {
    budget {{name A nf_db}}
} -returnCodes error -result {stage 1 is not a dict of key and value}

test cascade-5.6 {noise figure below 0 dB} -body {
    budget {{name A nf_db -0.1 gain_db 1}}
} -returnCodes error -result {stage 1 (A): key nf_db is below 0 dB: -0.1}

test cascade-5.7 {temperature, floor and sensitivity of garbled or impossible input} -body {
    lmap script {{temperature x} {temperature -0.1} {figure_from_temperature -1}
            {floor 0} {floor 1e6 x} {sensitivity 1e6 1 {}}} {
        list [catch $script message] $message
    }
} -result {{1 {noise figure is not a number: x}} {1 {noise figure is below 0 dB: -0.1}}\
    {1 {noise temperature is below 0 K: -1.0}} {1 {bandwidth is not above 0 Hz: 0.0}}\
    {1 {noise figure is not a number: x}} {1 {signal-to-noise ratio is not a number: }}}

test cascade-5.8 {a signal-to-noise ratio without a bandwidth} -body {
    table {{name A nf_db 1 gain_db 10}} {} 10
} -returnCodes error -result {a signal-to-noise ratio needs a bandwidth}

cleanupTests
