# magic -dnull -noconsole -rcfile <kit magicrc> tests/cases/guard_draw.tcl
# Draws guard.gds in the current folder: two small nfets XM1 and XM2 in a
# ptap ring on li and met1 labelled VSS, or the case that GUARD_CASE names.
# The cell is a test input for layout/guard_check.tcl and is not DRC clean.

set case [expr {[info exists env(GUARD_CASE)] ? $env(GUARD_CASE) : "drawn"}]
set cases {drawn no_ring met1_gap met1_slit li_gap tap_gap m1_outside m2_outside other_net substrate}
if {$case ni $cases} {
    puts "guard_draw: unknown case $case"
    exit 1
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# device
cellname create device
load device
rect ndiff 0 0 1.0 0.6
rect poly 0.4 -0.2 0.6 0.8
save device

cellname create guard
load guard
box values 0 0 0 0
getcell device child 0 0 parent [expr {$case eq "m1_outside" ? 20 : 4}]um 4um
identify XM1
box values 0 0 0 0
getcell device child 0 0 parent [expr {$case eq "m2_outside" ? 20 : 8}]um 4um
identify XM2

# ring from 2 to 12 um by 2 to 8 um, 0.5 um wide, with the east side open for
# 1 um on the layer of a gap case, and for 10 nm in met1 for a slit
if {$case ne "no_ring"} {
    foreach layer {psubdiff locali metal1} gap {tap_gap li_gap met1_gap} {
        rect $layer 2 2 12 2.5
        rect $layer 2 7.5 12 8
        rect $layer 2 2 2.5 8
        if {$case eq $gap} {
            rect $layer 11.5 2 12 4.5
            rect $layer 11.5 5.5 12 8
        } elseif {$case eq "met1_slit" && $layer eq "metal1"} {
            rect $layer 11.5 2 12 5.0
            rect $layer 11.5 5.01 12 8
        } else {
            rect $layer 11.5 2 12 8
        }
    }
    rect psubdiffcont 3 2 3.5 2.5
    rect viali 4 2 4.5 2.5
    if {$case ne "substrate"} {
        box values 2um 2um 2.5um 2.5um
        label [expr {$case eq "other_net" ? "VDD" : "VSS"}] c metal1
    }
}
# a ring with no label, in a p-well with a ptap of VSS outside it
if {$case eq "substrate"} {
    rect pwell 0 0 16 10
    rect psubdiff 14 1 15 2
    rect psubdiffcont 14.2 1.2 14.8 1.8
    rect locali 14 1 15 2
    box values 14um 1um 15um 2um
    label VSS c locali
}

gds write guard
quit -noprompt
