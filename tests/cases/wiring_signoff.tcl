# Stands in for signoff sim in the wiring study's tests. It leaves the runs of the divider's two
# benches where signoff leaves its own and prints their figures in signoff's form.
set here [file dirname [file normalize [info script]]]
set arguments [lassign $argv command config]
set options [dict create --corner "" --out "" --samples "" -j ""]
foreach {name value} [lrange $arguments 2 end] {
    dict set options $name $value
}
set corner [dict get $options --corner]
set out [dict get $options --out]
if {$command ne "sim" || [lrange $arguments 0 1] ne {noise ac} || $corner eq "" || $out eq ""} {
    puts stderr "wiring_signoff: unexpected arguments: $argv"
    exit 2
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file delete -force $out
file mkdir [file join $out spice]
writeFile [file join $out spice .spiceinit] "set num_threads=1\n"
set ::env(SPICE_USERINIT_DIR) [file normalize [file join $out spice]]

# the corner's temperature goes in after the title line
set temperatures {tt 27 ss_hot 100}
set status 0
foreach {bench names} {noise nf_db ac {gain_min_db s11_max_db}} {
    set folder [file join $out spec $bench $corner]
    file mkdir $folder
    set deck [readFile [file join $here wiring_study_$bench.sp]]
    set title [string range $deck 0 [string first \n $deck]]
    writeFile [file join $folder run.sp] "$title.temp [dict get $temperatures $corner]\n[string range $deck [string length $title] end]"
    file copy -force [file join $here wiring_divider.spice] [file join $folder cells.spice]

    set previous [pwd]
    cd $folder
    set log [exec ngspice -b run.sp 2>@1]
    cd $previous
    writeFile [file join $folder run.log] $log

    # a shift of the printed noise figure, for a rerun that must fail to reproduce it
    set figures {}
    foreach name $names {
        regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value
        if {$name eq "nf_db" && [info exists ::env(WIRING_SIGNOFF_SHIFT)]} {
            set value [expr {$value + $::env(WIRING_SIGNOFF_SHIFT)}]
        }
        lappend figures $name=[format %.5g $value]
    }
    puts "$bench $corner: [join $figures {, }]"
}

# signoff sim exits with 1 when a row misses its limit
exit 1
