package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
file mkdir [file join $root build tests]
tcltest::configure -tmpdir [file join $root build tests] {*}$argv
lappend auto_path [file join $root lib]
package require lansize::spec 0.1
namespace import lansize::spec::validate lansize::spec::limits lansize::spec::disagreements

set defaultPath [file join $root specs lna.tcl]
set limitsPath [file join $root signoff lna.limits.toml]
catch {lansize::spec::read $defaultPath} default
catch {limits $limitsPath} locked

proc beyond {kind edge direction} {
    if {$kind eq "integer"} {
        return [expr {$edge + $direction}]
    }
    if {$edge == 0} {
        return [expr {$direction * 1e-18}]
    }
    return [expr {$edge + $direction * 1e-6 * abs($edge)}]
}

proc changeRow {limits name field value} {
    set rows [lmap row [dict get $limits spec] {
        if {[dict get $row name] eq $name} {
            dict set row $field $value
        }
        set row
    }]
    dict replace $limits spec $rows
}

proc dropRow {limits name} {
    set rows [lmap row [dict get $limits spec] {
        if {[dict get $row name] eq $name} continue
        set row
    }]
    dict replace $limits spec $rows
}

# defaults
test spec-1.1 {the default spec reads clean} -body {
    dict get [lansize::spec::read $defaultPath] mc_samples
} -result 40

test spec-1.2 {the default spec and the locked limits agree} -body {
    disagreements $default $locked
} -result {}

test spec-1.3 {numbers are normalised} -body {
    list [dict get $default band] [dict get $default idd_max] [dict get $default mc_seed]
} -result {{300000000.0 1000000000.0} 0.006 1}

# range edges
# key, value around the edge, kind, lower and upper edge
set edges {
    band         {%s 1.0e9} double  10e6  {}
    band         {0.3e9 %s} double  {}    6e9
    source_ohm   %s         double  10    1000
    vdd          %s         double  1.62  1.98
    idd_max      %s         double  1e-4  50e-3
    load_farad   %s         double  0     10e-12
    mc_seed      %s         integer 0     2147483647
    mc_samples   %s         integer 1     10000
    gain_min_db  %s         double  0     40
    nf_max_db    %s         double  0.5   20
    nf_hz        %s         double  0.3e9 1.0e9
    s11_max_db   %s         double  -40   -3
    area_max_um2 %s         double  1000  1e6
}
set number 0
foreach {key form kind low high} $edges {
    foreach {edge direction} [list $low -1 $high 1] {
        if {$edge eq ""} continue
        set inside [format $form $edge]
        set outside [format $form [beyond $kind $edge $direction]]

        test spec-2.[incr number] "$key at '$inside'" -body {
            dict size [validate [dict replace $default $key $inside]]
        } -result 14

        test spec-2.[incr number] "$key at '$outside'" -body {
            validate [dict replace $default $key $outside]
        } -returnCodes error -match glob -result "key $key: *"
    }
}

# values that are not read
set number 0
foreach {key value} {
    vdd        1.8V
    vdd        abc
    vdd        nan
    idd_max    inf
    source_ohm 0x10
    nf_max_db  {}
    mc_seed    0x10
    mc_samples 1.5
    mc_samples 1e3
    band       {0.3e9 0.6e9 1.0e9}
    band       {0.3e9 1GHz}
} {
    test spec-3.[incr number] "$key '$value'" -body {
        validate [dict replace $default $key $value]
    } -returnCodes error -match glob -result "key $key: *"
}

# keys and shapes
test spec-4.1 {missing key} -body {
    validate [dict remove $default vdd]
} -returnCodes error -result {key vdd: missing}

test spec-4.2 {unknown key} -body {
    validate [dict replace $default vdd_max 1.8]
} -returnCodes error -result {key vdd_max: unknown}

test spec-4.3 {band edges swapped} -body {
    validate [dict replace $default band {1.0e9 0.3e9}]
} -returnCodes error -result {key band: the edges are swapped (1.0e9 0.3e9)}

test spec-4.4 {band edges equal} -body {
    validate [dict replace $default band {0.5e9 0.5e9}]
} -returnCodes error -result {key band: the edges are equal (0.5e9 0.5e9)}

test spec-4.5 {noise frequency above the band} -body {
    validate [dict replace $default nf_hz 1.5e9]
} -returnCodes error -result {key nf_hz: 1500000000.0 is outside the band (300000000.0 1000000000.0)}

test spec-4.6 {corner name that does not parse} -body {
    validate [dict replace $default corners {tt tt_warm}]
} -returnCodes error -result {key corners: 'tt_warm' is not a corner name}

test spec-4.7 {corner given twice} -body {
    validate [dict replace $default corners {tt ss_hot tt}]
} -returnCodes error -result {key corners: tt is given twice}

test spec-4.8 {corners without tt} -body {
    validate [dict replace $default corners {ss_hot ff_cold}]
} -returnCodes error -match glob -result {key corners: tt is missing*}

test spec-4.9 {no corner} -body {
    validate [dict replace $default corners {}]
} -returnCodes error -result {key corners: no corner is given}

test spec-4.10 {an odd-length list is not a spec} -body {
    validate {kit sky130A vdd}
} -returnCodes error -result {the spec is not a dict}

# kits
test spec-5.1 {kit that is not installed} -body {
    validate [dict replace $default kit nokit]
} -returnCodes error -result {key kit: nokit is not a kit under PDK_ROOT}

test spec-5.2 {kit that is installed but has no device tables} -body {
    validate [dict replace $default kit ihp-sg13g2]
} -returnCodes error -result {key kit: ihp-sg13g2 is present, but lansize has device tables for sky130A only}

test spec-5.3 {PDK_ROOT unset} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    validate $default
} -cleanup {
    array set env $saved
} -returnCodes error -result {key kit: PDK_ROOT is not set, so the kit cannot be checked}

test spec-5.4 {PDK_ROOT without the kit} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [makeDirectory empty-pdk-[pid]]
} -body {
    validate $default
} -cleanup {
    array set env $saved
    removeDirectory empty-pdk-[pid]
} -returnCodes error -result {key kit: sky130A is not a kit under PDK_ROOT}

# spec files that cannot be read
test spec-6.1 {missing file} -body {
    lansize::spec::read [file join $cases spec_none.tcl]
} -returnCodes error -match glob -result {*spec_none.tcl: cannot be read:*}

test spec-6.2 {script error} -body {
    lansize::spec::read [file join $cases spec_error.tcl]
} -returnCodes error -match glob -result {*spec_error.tcl: script error: wrong # args*}

test spec-6.3 {exec is not available to a spec} -body {
    lansize::spec::read [file join $cases spec_exec.tcl]
} -returnCodes error -match glob -result {*spec_exec.tcl: script error: invalid command name "exec"}

test spec-6.4 {odd-length result} -body {
    lansize::spec::read [file join $cases spec_odd.tcl]
} -returnCodes error -match glob -result {*spec_odd.tcl: the result is not a dict}

test spec-6.5 {a spec that never ends is stopped by a command count} -body {
    lansize::spec::read [file join $cases spec_endless.tcl]
} -returnCodes error -match glob -result {*spec_endless.tcl: script error: command count limit exceeded}

# disagreements
test spec-7.1 {supply current changed} -body {
    join [disagreements [dict replace $default idd_max 7e-3] $locked] \n
} -result {idd_max: spec 7 mA against 6 mA in row idd}

test spec-7.1.1 {one of the two current rows changed, in each of them} -body {
    list [disagreements $default [changeRow $locked idd max 5]] \
        [disagreements $default [changeRow $locked idd_mc max 5]]
} -result {{{idd_max: spec 6 mA against 5 mA in row idd}} {{idd_max: spec 6 mA against 5 mA in row idd_mc}}}

test spec-7.1.2 {noise row changed in the mismatch row only} -body {
    disagreements $default [changeRow $locked nf_mc max 4.5]
} -result {{nf_max_db: spec 5 dB against 4.5 dB in row nf_mc}}

test spec-7.1.3 {limits of another kit on this machine} -body {
    disagreements $default [dict replace $locked top [dict replace [dict get $locked top] kit ihp-sg13g2]]
} -result {{kit: spec sky130A does not begin with ihp-sg13g2 from the limits}}

test spec-7.2 {corner missing} -body {
    join [disagreements [dict replace $default corners {tt tt_cold ss_cold ss_hot ff_cold ff_hot}] $locked] \n
} -match glob -result {corners: spec {tt tt_cold ss_cold ss_hot ff_cold ff_hot} against *}

test spec-7.3 {corner order swapped} -body {
    join [disagreements [dict replace $default corners {tt_cold tt tt_hot ss_cold ss_hot ff_cold ff_hot}] $locked] \n
} -match glob -result {corners: spec {tt_cold tt *} against {tt tt_cold *} in the corner tables}

test spec-7.4 {mismatch samples changed} -body {
    set found [disagreements [dict replace $default mc_samples 41] $locked]
    list [llength $found] [lindex $found 0]
} -result {5 {mc_samples: spec 41 against 40 in row gain_mc}}

test spec-7.5 {band changed in one about text} -body {
    set about "input reflection against 50 ohm with the 200 fF load fitted, greatest value over 0.3 to 1.2 GHz"
    join [disagreements $default [changeRow $locked s11 about $about]] \n
} -result {band: spec 0.3 to 1 GHz against 0.3 to 1.2 GHz in row s11}

test spec-7.6 {row the comparison needs is missing} -body {
    join [disagreements $default [dropRow $locked idd_mc]] \n
} -result {idd_max: the limits have no row idd_mc}

test spec-7.7 {about text without the band} -body {
    set found [disagreements $default [limits [file join $cases limits_noband.toml]]]
    join [lsearch -all -inline -glob $found {band: *row gain*}] \n
} -result {band: the about text of row gain has no 'X to Y GHz'}

# limits reader
test spec-8.1 {locked limits} -body {
    list [dict get $locked top] [lindex [dict get $locked corner] 0] [llength [dict get $locked spec]]
} -result {{kind analog kit sky130} {name tt process tt vdd 1.8 temp 27} 17}

test spec-8.2 {comments, escapes, signs and booleans} -body {
    set subset [limits [file join $cases limits_subset.toml]]
    list [dict get $subset top] [dict get $subset spec]
} -result {{kind analog slope -0.0015 temp -40 stretch true} {{name {say "hi" \ # inside} max 5.0}}}

test spec-8.3 {unparsed line} -body {
    limits [file join $cases limits_unparsed.toml]
} -returnCodes error -match glob -result {*limits_unparsed.toml line 4: cannot be parsed: *}

test spec-8.4 {unterminated string} -body {
    limits [file join $cases limits_unterminated.toml]
} -returnCodes error -match glob -result {*limits_unterminated.toml line 5: unterminated string}

test spec-8.5 {duplicate key in one table} -body {
    limits [file join $cases limits_duplicate.toml]
} -returnCodes error -match glob -result {*limits_duplicate.toml line 6: duplicate key min}

test spec-8.6 {missing file} -body {
    limits [file join $cases limits_none.toml]
} -returnCodes error -match glob -result {*limits_none.toml: cannot be read:*}

cleanupTests
