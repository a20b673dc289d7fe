# stands in for a point of doc/study.tcl, its output chosen by the load
lassign $argv nf load

if {[info exists env(STUDY_CHILD_LOG)]} {
    set channel [open $env(STUDY_CHILD_LOG) a]
    puts $channel "start [pid]"
    close $channel
    after 400
    set channel [open $env(STUDY_CHILD_LOG) a]
    puts $channel "end [pid]"
    close $channel
}

switch -- $load {
    1 {puts "hello"}
    2 {}
    3 {exec kill -KILL [pid]}
    4 {puts [list study-point $nf $load refused area {row area: 21000 um2 (at most 20000 um2)}]}
    5 {puts [list study-point $nf $load sized 144 {tt_hot {nf_db 4.20 idd_ma 5.00} ff_hot {nf_db 4.30 idd_ma 5.25}}]}
    6 {
        puts stderr "sizing M2 at 128 fingers"
        puts stderr "study: ss_hot: no table of nfet_01v8_lvt"
        exit 1
    }
    7 {puts [list study-point 5.5 $load refused nf {row nf: at most 5.2 dB}]}
    8 {
        puts [list study-point $nf $load refused nf {row nf: at most 5.2 dB}]
        puts [list study-point $nf $load refused nf {row nf: at most 5.2 dB}]
    }
    9 {puts [list study-point $nf $load sized 144 {tt_hot {nf_db 4.20 idd_ma 5.00} ff_hot {nf_db 4.30}}]}
}
