package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# runs a Magic script in a folder of its own with the GUARD_ variables given
proc magicRun {folder script environment} {
    set saved [array get ::env GUARD_*]
    array unset ::env GUARD_*
    array set ::env $environment
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null 2>@1} output options]
        if {$status} {
            # exec adds its own line after the output of a command that exits non-zero
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error $output }
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    } finally {
        cd $here
        array unset ::env GUARD_*
        array set ::env $saved
    }
    return [list $status $output]
}

# runs the check on a layout and returns its exit status and last line
proc guardCheck {layout args} {
    lassign [magicRun [makeDirectory guard-run-[incr ::runs]] [file join $::root layout guard_check.tcl] \
        [list GUARD_LAYOUT $layout {*}$args]] status output
    return [list $status [lindex [split [string trimright $output] \n] end]]
}

# draws a case of tests/cases/guard_draw.tcl and returns its layout
proc guardCase {name} {
    set folder [makeDirectory guard-case-$name]
    lassign [magicRun $folder [file join $::root tests cases guard_draw.tcl] [list GUARD_CASE $name]] status output
    if {$status || ![file exists [file join $folder guard.gds]]} {
        error "case $name was not drawn: $output"
    }
    return [file join $folder guard.gds]
}

set runs 0
set pass {0 {guard ring: pass, XM1 and XM2 lie inside a closed ptap ring on li and met1, tied to VSS}}

test guard-1.1 {a closed ring tied to VSS round both devices} -body {
    guardCheck [guardCase drawn]
} -result $pass

test guard-1.2 {the ring removed} -body {
    guardCheck [guardCase no_ring]
} -result {1 {guard ring: fail, no ptap under li and met1 in guard}}

test guard-1.3 {one gap in the met1 of the ring} -body {
    guardCheck [guardCase met1_gap]
} -result {1 {guard ring: fail, XM1 is not enclosed by a closed ptap ring on li and met1}}

test guard-1.3a {a 10 nm slit in the met1 of the ring} -body {
    guardCheck [guardCase met1_slit]
} -result {1 {guard ring: fail, XM1 is not enclosed by a closed ptap ring on li and met1}}

test guard-1.4 {one gap in the li of the ring} -body {
    guardCheck [guardCase li_gap]
} -result {1 {guard ring: fail, XM1 is not enclosed by a closed ptap ring on li and met1}}

test guard-1.5 {one gap in the tap of the ring} -body {
    guardCheck [guardCase tap_gap]
} -result {1 {guard ring: fail, XM1 is not enclosed by a closed ptap ring on li and met1}}

test guard-1.6 {a ring round M1 but not M2} -body {
    guardCheck [guardCase m2_outside]
} -result {1 {guard ring: fail, XM2 is not enclosed by a closed ptap ring on li and met1}}

test guard-1.6a {a ring round M2 but not M1} -body {
    guardCheck [guardCase m1_outside]
} -result {1 {guard ring: fail, XM1 is not enclosed by a closed ptap ring on li and met1}}

test guard-1.7 {a closed ring on another net} -body {
    guardCheck [guardCase other_net]
} -result {1 {guard ring: fail, the ring round XM1 is not tied to VSS (its net carries VDD)}}

test guard-1.7a {a ring tied to VSS only through the p-well} -body {
    guardCheck [guardCase substrate]
} -result {1 {guard ring: fail, the ring round XM1 is not tied to VSS (its net carries no label)}}

test guard-1.8 {a device that the layout does not hold} -body {
    guardCheck [guardCase drawn] GUARD_DEVICES {XM1 XM9}
} -result {1 {guard ring: fail, guard has no use XM9}}

test guard-2.1 {a missing layout file} -body {
    guardCheck [file join [temporaryDirectory] none.gds]
} -match glob -result {1 {guard ring: fail, no layout at '*none.gds'}}

test guard-2.2 {a garbled layout file} -setup {
    set garbled [makeFile "not a stream file\n" garbled.gds]
} -body {
    guardCheck $garbled
} -match glob -result {1 {guard ring: fail, *garbled.gds holds no cell garbled}}

# make layout draws it before the tests run
test guard-3.1 {the drawn lna cell} -body {
    set layout [file join $root build layout lna.gds]
    if {![file exists $layout]} { error "build/layout/lna.gds is missing: run make layout first" }
    guardCheck $layout
} -result $pass

cleanupTests
