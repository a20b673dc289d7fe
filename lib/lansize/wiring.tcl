package require Tcl 8.6
package require lansize::reading 0.1
package provide lansize::wiring 0.1

namespace eval lansize::wiring {
    namespace export net parse unwire unwireFile totals summary corners printed runFigures reproduced costs missed report study

    variable nets {IN S X G3 D2 OUT VB1 VB3 VDD VSS P Q F SB}
    variable benches {noise {nf_db} ac {gain_min_db s11_max_db}}

    # a rerun of signoff's own deck must land this close to the figure it printed, dB
    variable reproduction 0.01
    variable limit 0.3

    # lines of an ngspice log that void its figures, as signoff reads them, and a .nodeset or .ic
    # whose node a joined net has lost
    variable trouble [join {
        {^\s*((error|fatal)\y(?!\s*=)|error:)}
        {simulation\(s\) aborted} {interrupted due to error} {timestep too small} {no such command}
        {is not a valid .* line, ignored} {^\s*undefined parameter} {unable to open}
        {message: .*(failed to|cannot open|mismatched)} {^\s*too (few|many) parameters for subcircuit}
        {warning from checkvalid} {failed!$} {on non-existent node}
    } |]
}

# netlist

# the net of a piece, the part of its name before the first double underscore
proc lansize::wiring::net {node} {
    if {[regexp {^(.+?)__} $node -> name]} {
        return $name
    }
    return $node
}

# logical lines with the number of their first line, continuations joined
proc lansize::wiring::Lines {text what} {
    set lines {}
    set number 0
    set open -1
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {$open < 0} {
                error "$what line $number: a continuation with no line to continue: $trimmed"
            }
            lset lines $open 1 "[lindex $lines $open 1] [string trim [string range $trimmed 1 end]]"
            continue
        }
        lappend lines [list $number $line]
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set open [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# a SPICE value, with a scale and a unit allowed after the number
proc lansize::wiring::Readable {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-df-zA-DF-Z][a-zA-Z]*)?$} $text
}

proc lansize::wiring::Element {line where} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string trim $line] =]]
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    switch -- $kind {
        x {
            set first [lsearch -glob $words *=*]
            if {$first < 0} {
                set first [llength $words]
            }
            if {$first < 3 || [lsearch -not -glob [lrange $words $first end] *=*] >= 0} {
                error "$where: garbled element line: [string trim $line]"
            }
            set nodes [lrange $words 1 $first-2]
            set rest [lrange $words $first-1 end]
        }
        r - c {
            if {[llength $words] < 4 || [lsearch -not -glob [lrange $words 4 end] *=*] >= 0} {
                error "$where: garbled element line: [string trim $line]"
            }
            set value [lindex $words 3]
            if {![Readable $value]} {
                set noun [dict get {r resistor c capacitor} $kind]
                error "$where: $noun $name has the unreadable value '$value'"
            }
            set nodes [lrange $words 1 2]
            set rest [lrange $words 3 end]
        }
        default {
            error "$where: garbled element line, which is not an X, R or C element: [string trim $line]"
        }
    }
    dict create kind element type $kind name $name nodes $nodes rest $rest text $line \
        wiring [regexp -nocase {^[rc]w} $name]
}

# the one subcircuit of an extracted netlist, its ports and every line
proc lansize::wiring::parse {text {what netlist}} {
    set entries {}
    set ports {}
    set state before
    foreach item [Lines $text $what] {
        lassign $item number line
        set where "$what line $number"
        set trimmed [string trim $line]
        set keyword [string tolower [lindex [regexp -inline {^\S*} $trimmed] 0]]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend entries [dict create kind text text $line]
            continue
        }

        if {$keyword eq ".subckt"} {
            if {$state ne "before"} {
                error "$where: a second .subckt, where one cell is expected"
            }
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $trimmed =]]
            if {[llength $words] < 2} {
                error "$where: a .subckt with no name"
            }
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend ports $word
            }
            set state inside
        } elseif {$keyword eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: an .ends with no .subckt open"
            }
            set state after
        } elseif {[string index $keyword 0] ne "."} {
            if {$state ne "inside"} {
                error "$where: element [lindex [regexp -inline {^\S+} $trimmed] 0] lies outside the .subckt"
            }
            lappend entries [Element $line $where]
            continue
        }
        lappend entries [dict create kind text text $line]
    }
    if {$state eq "before"} {
        error "$what holds no .subckt"
    }
    if {$state eq "inside"} {
        error "$what: the .subckt has no .ends"
    }
    dict create ports $ports entries $entries
}

# Every net keyed by its name in lower case, since ngspice reads names without case. A port keeps
# the port's spelling, and an inner net takes its own name, which only its own pieces can carry,
# so that a bench's .nodeset on the net still applies.
proc lansize::wiring::Nets {netlist} {
    set nets [dict create]
    foreach port [dict get $netlist ports] {
        set key [string tolower $port]
        dict set nets $key name $port
        dict set nets $key pieces $key 1
    }
    foreach entry [dict get $netlist entries] {
        if {[dict get $entry kind] ne "element"} continue
        foreach node [dict get $entry nodes] {
            set name [net $node]
            set key [string tolower $name]
            if {![dict exists $nets $key]} {
                dict set nets $key name $name
            }
            if {[string tolower $node] eq $key && ![dict exists $nets $key pieces $key]} {
                dict set nets $key name $node
            }
            dict set nets $key pieces [string tolower $node] 1
        }
    }
    return $nets
}

# a copy with the wiring of some nets taken out, and what was removed from each
proc lansize::wiring::unwire {text names {resistance 1} {capacitance 1} {what netlist}} {
    foreach {option value} [list -resistance $resistance -capacitance $capacitance] {
        if {$value ni {0 1}} {
            error "$option must be 0 or 1, not '$value'"
        }
    }
    if {[llength $names] == 0} {
        error "no net is named"
    }
    set netlist [parse $text $what]
    set nets [Nets $netlist]

    set chosen {}
    foreach name $names {
        set key [string tolower $name]
        if {$key eq "all"} continue
        if {![dict exists $nets $key]} {
            error "net $name does not occur in $what"
        }
        if {$key ni $chosen} {
            lappend chosen $key
        }
    }
    if {"all" in [string tolower $names]} {
        set chosen [dict keys $nets]
    }
    set removed [dict create]
    foreach key $chosen {
        dict set removed $key [dict create name [dict get $nets $key name] \
            pieces [dict size [dict get $nets $key pieces]] resistors 0 capacitors 0]
    }

    set lines {}
    foreach entry [dict get $netlist entries] {
        if {[dict get $entry kind] ne "element"} {
            lappend lines [dict get $entry text]
            continue
        }
        set nodes [dict get $entry nodes]
        set keys [lmap node $nodes {string tolower [net $node]}]
        set touched [lmap key $keys {if {![dict exists $removed $key]} continue; set key}]

        # a wiring resistor inside one net, and a wiring capacitor on any chosen net
        if {[dict get $entry wiring]} {
            set type [dict get $entry type]
            if {$type eq "r" && $resistance && [llength $touched] == 2 && [lindex $keys 0] eq [lindex $keys 1]} {
                Count removed [lindex $keys 0] resistors
                continue
            }
            if {$type eq "c" && $capacitance && [llength $touched] > 0} {
                Count removed [lindex $touched 0] capacitors
                continue
            }
        }

        if {!$resistance || [llength $touched] == 0} {
            lappend lines [dict get $entry text]
            continue
        }
        set renamed [lmap node $nodes key $keys {
            if {[dict exists $removed $key]} {
                dict get $removed $key name
            } else {
                set node
            }
        }]
        lappend lines [join [list [dict get $entry name] {*}$renamed {*}[dict get $entry rest]]]
    }
    dict create text [join $lines \n] removed $removed resistance $resistance capacitance $capacitance
}

proc lansize::wiring::Count {dictionary key field} {
    upvar 1 $dictionary removed
    dict set removed $key $field [expr {[dict get $removed $key $field] + 1}]
}

# resistors and capacitors removed from each net and in all
proc lansize::wiring::totals {removed} {
    set resistors 0
    set capacitors 0
    dict for {key counts} $removed {
        incr resistors [dict get $counts resistors]
        incr capacitors [dict get $counts capacitors]
    }
    list $resistors $capacitors
}

proc lansize::wiring::summary {result} {
    set parts {}
    dict for {key counts} [dict get $result removed] {
        set part "[dict get $counts name]: resistors [dict get $counts resistors], capacitors [dict get $counts capacitors]"
        if {[dict get $result resistance]} {
            append part ", pieces joined [dict get $counts pieces]"
        }
        lappend parts $part
    }
    lassign [totals [dict get $result removed]] resistors capacitors
    lappend parts "removed in all: resistors $resistors, capacitors $capacitors"
    join $parts "; "
}

proc lansize::wiring::unwireFile {input output names {resistance 1} {capacitance 1}} {
    if {![file isfile $input]} {
        error "$input is missing"
    }
    set channel [open $input]
    set text [read $channel]
    close $channel
    set result [unwire $text $names $resistance $capacitance $input]
    set channel [open $output w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    return $result
}

# study

# corner names of a signoff configuration, its include's first
proc lansize::wiring::corners {root config} {
    set names {}
    lassign [CornerTables [file join $root $config]] found include
    if {$include ne ""} {
        set names [lindex [CornerTables [file join $root $include]] 0]
    }
    lappend names {*}$found
    if {[llength $names] == 0} {
        error "$config and its include name no corner"
    }
    foreach name $names {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            error "corner $name is given twice in $config and its include"
        }
    }
    return $names
}

# the names of a TOML file's [[corner]] tables and its top-level include
proc lansize::wiring::CornerTables {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set names {}
    set include ""
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?$} $line -> open name]} {
            if {$table eq {[[corner]]} && !$named} {
                error "$path line $start: a corner with no name"
            }
            set table "$open$name[string map {\[ \]} $open]"
            set start $number
            set named 0
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*?)\s*$} $line -> key value]} continue
        set quoted [regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> text]
        if {$table eq "" && $key eq "include"} {
            if {!$quoted} {
                error "$path line $number: include must be one quoted path"
            }
            set include $text
        }
        if {$table eq {[[corner]]} && $key eq "name"} {
            if {!$quoted || ![regexp {^[A-Za-z0-9_]+$} $text]} {
                error "$path line $number: a corner name must be quoted letters, digits and underscores"
            }
            lappend names $text
            set named 1
        }
    }
    if {$table eq {[[corner]]} && !$named} {
        error "$path line $start: a corner with no name"
    }
    list $names $include
}

# the figures that signoff sim printed for a bench at a corner ("ac tt: gain_min_db=18.9, ...")
proc lansize::wiring::printed {text bench corner} {
    foreach line [split $text \n] {
        if {![regexp {^(\S+) (\S+): (.*)$} [string trim $line] -> where at list]} continue
        if {$where ne $bench || $at ne $corner} continue
        set figures [dict create]
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name text]} {
                error "signoff sim printed a garbled figure of $bench at $corner: [string trim $pair]"
            }
            set value [lansize::reading::number $text]
            if {$value eq ""} {
                error "signoff sim printed $name of $bench at $corner as '$text', which is not a number"
            }
            dict set figures $name $value
        }
        return $figures
    }
    error "signoff sim printed no figure of $bench at $corner"
}

# a bench's figures from an ngspice log that holds no error
proc lansize::wiring::runFigures {bench log} {
    variable benches
    variable trouble
    foreach line [split $log \n] {
        if {[regexp -nocase $trouble [string trim $line]]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    lansize::reading::figures $log [dict get $benches $bench]
}

# the rerun of signoff's unchanged deck against the figures signoff printed
proc lansize::wiring::reproduced {bench corner printed rerun} {
    variable benches
    variable reproduction
    foreach name [dict get $benches $bench] {
        if {![dict exists $printed $name]} {
            error "signoff sim printed no $name of $bench at $corner"
        }
        set difference [expr {[dict get $rerun $name] - [dict get $printed $name]}]
        if {abs($difference) > $reproduction} {
            error "the rerun of $bench at $corner gives $name [format %.4f [dict get $rerun $name]],\
                not signoff's [dict get $printed $name] (off by [format %.4f $difference], more than $reproduction)"
        }
    }
    return 1
}

# Each net's greatest cost over the corners, as the figure of the extracted cell less that of the
# stripped one, so that wiring that adds noise or loses gain or match costs a positive amount.
proc lansize::wiring::costs {rows} {
    set signs {nf_db 1 gain_min_db -1 s11_max_db 1}
    set base [dict create]
    foreach row $rows {
        if {[dict get $row net] eq "extracted"} {
            dict set base [dict get $row corner] $row
        }
    }
    set worst [dict create]
    foreach row $rows {
        set name [dict get $row net]
        set corner [dict get $row corner]
        if {$name eq "extracted"} continue
        if {![dict exists $base $corner]} {
            error "no extracted row at $corner for net $name"
        }
        dict for {figure sign} $signs {
            set cost [expr {$sign * ([dict get $base $corner $figure] - [dict get $row $figure])}]
            if {![dict exists $worst $name $figure] || $cost > [dict get $worst $name $figure cost]} {
                dict set worst $name $figure [dict create cost $cost corner $corner]
            }
        }
    }
    return $worst
}

# A cost is judged with a margin of 1e-6 dB, because a difference of two figures that is exactly
# the limit in decimals can land a hair above it in binary.
proc lansize::wiring::Met {cost} {
    variable limit
    expr {$cost <= $limit + 1e-6}
}

# the nets whose wiring costs more noise figure than the limit, each with its cost and corner
proc lansize::wiring::missed {rows} {
    set found {}
    dict for {name worst} [costs $rows] {
        set cost [dict get $worst nf_db cost]
        if {![Met $cost]} {
            lappend found $name $cost [dict get $worst nf_db corner]
        }
    }
    return $found
}

proc lansize::wiring::report {config rows} {
    variable limit
    set lines [list "wiring of each net of the extracted lna cell, from signoff sim $config" ""]
    set format "%-24s %-10s %10s %10s %9s %9s %12s %9s %11s %9s"
    lappend lines [format $format corner net resistors capacitors nf_db change gain_min_db change s11_max_db change]
    set worst [costs $rows]
    set base [dict create]
    foreach row $rows {
        if {[dict get $row net] eq "extracted"} {
            dict set base [dict get $row corner] $row
        }
    }
    foreach row $rows {
        set corner [dict get $row corner]
        set cells [list $corner [dict get $row net] [dict get $row resistors] [dict get $row capacitors]]
        foreach figure {nf_db gain_min_db s11_max_db} {
            set value [dict get $row $figure]
            lappend cells [format %.3f $value]
            if {[dict get $row net] eq "extracted"} {
                lappend cells -
            } else {
                lappend cells [format %+.3f [expr {$value - [dict get $base $corner $figure]}]]
            }
        }
        lappend lines [format $format {*}$cells]
    }

    lappend lines "" "greatest cost of each net's wiring over the corners, dB, with the noise figure's at most $limit dB"
    set format "%-10s %8s %-24s %-6s %8s %-24s %8s %-24s"
    lappend lines [format $format net nf_db corner "" gain_db corner s11_db corner]
    dict for {name figures} $worst {
        set nf [dict get $figures nf_db cost]
        set verdict [expr {[Met $nf] ? "met" : "missed"}]
        lappend lines [format $format $name [format %.3f $nf] [dict get $figures nf_db corner] $verdict \
            [format %.3f [dict get $figures gain_min_db cost]] [dict get $figures gain_min_db corner] \
            [format %.3f [dict get $figures s11_max_db cost]] [dict get $figures s11_max_db corner]]
    }
    join [lmap line $lines {string trimright $line}] \n
}

# runs of the study

proc lansize::wiring::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc lansize::wiring::Launch {} {
    variable state
    while {[dict get $state failed] eq "" && [dict get $state running] < [dict get $state workers]
            && [llength [dict get $state queue]] > 0} {
        set job [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        if {[catch {Start $job} message]} {
            dict set state failed "[dict get $job label]: $message"
        }
    }
}

proc lansize::wiring::Start {job} {
    variable state
    variable logs
    set folder [dict get $job folder]
    if {[dict get $job kind] eq "rerun"} {
        file delete -force $folder
        file mkdir [file dirname $folder]
        file copy [dict get $job from] $folder
        file delete [file join $folder run.log] [file join $folder run.log.cmd]
        set cells [file join $folder cells.spice]
        if {[dict get $job net] ne "extracted"} {
            set result [unwireFile $cells $cells [dict get $job net]]
            dict set job removed [dict get $result removed]
        }
        set command [list env SPICE_USERINIT_DIR=[dict get $job init] stdbuf -oL ngspice -b run.sp]
    } else {
        file mkdir $folder
        set command [list signoff sim [dict get $state config] noise ac --corner [dict get $job corner] \
            --samples 0 --out [dict get $job out] -j 1]
    }

    set here [pwd]
    cd $folder
    try {
        set channel [open [list |[lindex $command 0] {*}[lrange $command 1 end] 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict incr state running
    set logs($channel) ""
    fileevent $channel readable [list [namespace current]::Collect $channel $job]
}

proc lansize::wiring::Collect {channel job} {
    variable state
    variable logs
    append logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status -1
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] end]
        }
    }
    set log $logs($channel)
    unset logs($channel)

    # signoff sim exits with 1 when a row misses its limit, which is no reason to stop, and a run
    # that failed leaves no figures for Finish to read
    set allowed 0
    if {[dict get $job kind] eq "signoff"} {
        set allowed 1
    }
    set name [dict get $job label]
    if {[catch {
        Write [file join [dict get $job folder] [dict get $job log]] $log
        if {$status != 0 && $status != $allowed} {
            error "failed with status $status: [lindex [split [string trim $log] \n] end]"
        }
        Finish $job $log
    } message]} {
        dict set state failed "$name: $message"
    } else {
        dict incr state done
        set progress [dict get $state progress]
        puts $progress "[dict get $state done] of [dict get $state count] $name"
        flush $progress
    }
    dict incr state running -1
    Launch
}

proc lansize::wiring::Finish {job log} {
    variable state
    variable benches
    set corner [dict get $job corner]
    if {[dict get $job kind] eq "signoff"} {
        set out [file join [dict get $state root] [dict get $job out]]
        set init [file join $out spice]
        if {![file isfile [file join $init .spiceinit]]} {
            error "signoff sim left no [file join [dict get $job out] spice .spiceinit]"
        }
        set runs {}
        foreach bench [dict keys $benches] {
            set from [file join $out spec $bench $corner]
            foreach file {run.sp cells.spice} {
                if {![file isfile [file join $from $file]]} {
                    error "signoff sim left no [file join [dict get $job out] spec $bench $corner $file]"
                }
            }
            dict set state printed $corner $bench [printed $log $bench $corner]
            lappend runs [Rerun $corner $bench extracted $from $init]
        }
        dict set state queue [concat $runs [dict get $state queue]]
        return
    }

    set bench [dict get $job bench]
    set net [dict get $job net]
    set figures [runFigures $bench $log]
    if {$net eq "extracted"} {
        reproduced $bench $corner [dict get $state printed $corner $bench] $figures
        foreach name [dict get $state nets] {
            dict lappend state queue [Rerun $corner $bench $name [dict get $job from] [dict get $job init]]
        }
    }
    dict set state results $corner $net $bench $figures

    # the counts are the noise run's, whose netlist comes from the same extraction as the ac run's
    if {$bench eq "noise"} {
        set counts {- -}
        if {$net ne "extracted"} {
            set counts [totals [dict get $job removed]]
        }
        dict set state results $corner $net counts $counts
    }
}

proc lansize::wiring::Rerun {corner bench net from init} {
    variable state
    set folder [file join [dict get $state root] build wiring $corner $bench $net]
    dict create kind rerun label "$bench $corner $net" corner $corner bench $bench net $net \
        from $from init $init folder $folder log run.log
}

# signoff sim at each corner, an unchanged rerun of each bench, then one rerun for each net
proc lansize::wiring::study {root config corners names workers {progress stdout}} {
    variable state
    variable benches
    set known [corners $root $config]
    foreach corner $corners {
        if {$corner ni $known} {
            error "corner $corner is not a corner of $config or its include"
        }
    }
    if {[llength $corners] == 0} {
        set corners $known
    }
    if {[llength $names] == 0} {
        error "no net is named"
    }

    # each net once, since two runs of one net would share a folder
    set unique {}
    foreach name [concat $names all] {
        if {[string tolower $name] ni [lmap kept $unique {string tolower $kept}]} {
            lappend unique $name
        }
    }
    set names $unique

    set folder [file join $root build wiring]
    file delete -force $folder
    file mkdir $folder
    set jobs [lmap corner $corners {
        set out [file join build wiring $corner signoff]
        dict create kind signoff label "signoff sim at $corner" corner $corner \
            folder $root out $out log [file join $out sim.log]
    }]
    file mkdir {*}[lmap corner $corners {file join $folder $corner signoff}]
    set count [expr {[llength $corners] * (1 + [dict size $benches] * (1 + [llength $names]))}]
    set state [dict create root $root config $config nets $names workers $workers queue $jobs \
        running 0 done 0 count $count failed "" printed {} results {} progress $progress]

    Launch
    while {[dict get $state running] > 0} {
        vwait [namespace current]::state
    }
    if {[dict get $state failed] ne ""} {
        error "the study stopped: [dict get $state failed]"
    }
    if {[dict get $state done] != $count} {
        error "the study ran [dict get $state done] of its $count runs"
    }

    set rows {}
    foreach corner $corners {
        foreach name [list extracted {*}$names] {
            set results [dict get $state results $corner $name]
            set row [dict create corner $corner net $name]
            lassign [dict get $results counts] resistors capacitors
            dict set row resistors $resistors
            dict set row capacitors $capacitors
            foreach bench [dict keys $benches] {
                set row [dict merge $row [dict get $results $bench]]
            }
            lappend rows $row
        }
    }
    set text [report $config $rows]
    Write [file join $folder report.txt] $text\n
    dict create text $text missed [missed $rows]
}
