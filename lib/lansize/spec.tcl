package require Tcl 8.6
package require lansize::reading 0.1
package provide lansize::spec 0.1

namespace eval lansize::spec {
    namespace export read evaluate validate limits disagreements

    # key, kind, lower and upper edge, unit
    variable keys {
        kit          kit     {}    {}         {}
        band         band    10e6  6e9        Hz
        source_ohm   double  10    1000       ohm
        vdd          double  1.62  1.98       V
        idd_max      double  1e-4  50e-3      A
        load_farad   double  0     10e-12     F
        corners      corners {}    {}         {}
        mc_seed      integer 0     2147483647 {}
        mc_samples   integer 1     10000      {}
        gain_min_db  double  0     40         dB
        nf_max_db    double  0.5   20         dB
        nf_hz        inband  {}    {}         Hz
        s11_max_db   double  -40   -3         dB
        area_max_um2 double  1000  1e6        um2
    }

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# spec files

proc lansize::spec::Contents {path} {
    if {[catch {
        set channel [open $path]
        try {::read $channel} finally {close $channel}
    } text]} {
        error "$path: cannot be read: $text"
    }
    return $text
}

# result of a Tcl data script, such as a spec or a stage list
proc lansize::spec::evaluate {path} {
    set text [Contents $path]

    # a count of commands, not seconds, stops a script that never ends
    set child [interp create -safe]
    interp limit $child command -value 100000
    try {
        return [$child eval $text]
    } on error message {
        error "$path: script error: $message"
    } finally {
        interp delete $child
    }
}

proc lansize::spec::read {path} {
    set spec [evaluate $path]
    if {[catch {llength $spec} count] || $count % 2 != 0} {
        error "$path: the result is not a dict"
    }
    if {[catch {validate $spec} checked]} {
        error "$path: $checked"
    }
    return $checked
}

proc lansize::spec::validate {spec} {
    variable keys
    if {[catch {llength $spec} count] || $count % 2 != 0} {
        error "the spec is not a dict"
    }

    # names
    set names {}
    foreach {key kind low high unit} $keys {
        lappend names $key
    }
    set given {}
    foreach {key value} $spec {
        lappend given $key
    }
    foreach key [lsort -unique $given] {
        if {$key ni $names} {
            error "key $key: unknown"
        }
    }
    foreach key $names {
        set count [llength [lsearch -all -exact $given $key]]
        if {$count == 0} {
            error "key $key: missing"
        }
        if {$count > 1} {
            error "key $key: given $count times"
        }
    }

    # values
    set checked [dict create]
    foreach {key kind low high unit} $keys {
        set value [dict get $spec $key]
        switch -- $kind {
            kit {
                Kit $value
            }
            band {
                set value [Band $value $low $high]
            }
            double {
                set value [Double $key $value]
                Range $key $value $low $high $unit
            }
            integer {
                set value [Integer $key $value]
                Range $key $value $low $high $unit
            }
            corners {
                set value [Corners $value]
            }
            inband {
                set value [Double $key $value]
                lassign [dict get $checked band] low high
                if {$value < $low || $value > $high} {
                    error "key $key: $value is outside the band ([dict get $spec band])"
                }
            }
        }
        dict set checked $key $value
    }
    return $checked
}

proc lansize::spec::Double {key text} {
    set value [lansize::reading::number $text]
    if {$value eq ""} {
        error "key $key: '$text' is not a number"
    }
    return $value
}

# decimal only, because expr reads 010 as octal and 0x10 as hex
proc lansize::spec::Integer {key text} {
    if {![regexp {^[-+]?[0-9]+$} $text]} {
        error "key $key: '$text' is not an integer"
    }
    scan $text %lld value
    return $value
}

proc lansize::spec::Range {key value low high unit} {
    if {$value < $low || $value > $high} {
        error [string trim "key $key: $value is outside $low to $high $unit"]
    }
}

proc lansize::spec::Band {text low high} {
    if {[catch {llength $text} count] || $count != 2} {
        error "key band: '$text' is not two edges"
    }
    set edges {}
    foreach edge $text {
        set edge [Double band $edge]
        Range band $edge $low $high Hz
        lappend edges $edge
    }
    lassign $edges lower upper
    if {$lower > $upper} {
        error "key band: the edges are swapped ($text)"
    }
    if {$lower == $upper} {
        error "key band: the edges are equal ($text)"
    }
    return $edges
}

proc lansize::spec::Corners {text} {
    if {[catch {llength $text} count]} {
        error "key corners: '$text' is not a list"
    }
    if {$count == 0} {
        error "key corners: no corner is given"
    }
    set names {}
    foreach name $text {
        if {![regexp {^(tt|ss|ff|sf|fs)(_cold|_hot)?$} $name]} {
            error "key corners: '$name' is not a corner name"
        }
        if {$name in $names} {
            error "key corners: $name is given twice"
        }
        lappend names $name
    }
    if {"tt" ni $names} {
        error "key corners: tt is missing, and the mismatch samples run there"
    }
    return $names
}

proc lansize::spec::Kit {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "key kit: PDK_ROOT is not set, so the kit cannot be checked"
    }
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $kit]} {
        error "key kit: '$kit' is not a kit name"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit libs.tech ngspice]]} {
        error "key kit: $kit is not a kit under PDK_ROOT"
    }
    if {$kit ne "sky130A"} {
        error "key kit: $kit is present, but lansize has device tables for sky130A only"
    }
}

# limits files

proc lansize::spec::limits {path} {
    set content [Contents $path]

    set top [dict create]
    set tables [dict create corner {} spec {}]
    set table ""
    set line 0
    foreach text [split $content \n] {
        incr line
        if {[regexp {^\s*(#.*)?$} $text]} {
            continue
        }

        if {[regexp {^\s*\[\[\s*(corner|spec)\s*\]\]\s*(#.*)?$} $text -> name]} {
            if {$table ne ""} {
                dict lappend tables $table $fields
            }
            set table $name
            set fields [dict create]
            continue
        }

        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key rest]} {
            error "$path line $line: cannot be parsed: [string trim $text]"
        }
        if {[catch {Value $rest} value]} {
            error "$path line $line: $value"
        }
        if {$table eq ""} {
            if {[dict exists $top $key]} {
                error "$path line $line: duplicate key $key"
            }
            dict set top $key $value
        } else {
            if {[dict exists $fields $key]} {
                error "$path line $line: duplicate key $key"
            }
            dict set fields $key $value
        }
    }
    if {$table ne ""} {
        dict lappend tables $table $fields
    }

    return [dict create top $top corner [dict get $tables corner] spec [dict get $tables spec]]
}

proc lansize::spec::Value {text} {
    # basic string
    if {[string index $text 0] eq "\""} {
        set value ""
        set length [string length $text]
        for {set index 1} {$index < $length} {incr index} {
            set char [string index $text $index]
            if {$char eq "\""} {
                if {![regexp {^\s*(#.*)?$} [string range $text $index+1 end]]} {
                    error "cannot be parsed after the string: [string trim $text]"
                }
                return $value
            }
            if {$char eq "\\"} {
                set char [string index $text [incr index]]
                if {$char ni {\" \\}} {
                    error "unsupported escape \\$char"
                }
            }
            append value $char
        }
        error "unterminated string"
    }

    # no value other than a string can hold a hash
    set bare [string trim [lindex [split $text #] 0]]
    if {$bare in {true false}} {
        return $bare
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)$} $bare]} {
        scan $bare %lld value
        return $value
    }
    if {[regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $bare]} {
        return [lansize::reading::number $bare]
    }
    error "cannot be parsed: [string trim $text]"
}

# agreement of spec and limits

proc lansize::spec::disagreements {spec limits} {
    variable number
    set messages {}
    set corners [Table $limits corner]
    set rows [Table $limits spec]

    # corners
    Gather corners {
        set names [lmap corner $corners {Text corner $corner name}]
        set ours [lrange [dict get $spec corners] 0 end]
        if {$names ne $ours} {
            error "spec {$ours} against {$names} in the corner tables"
        }
    }
    foreach corner $corners {
        Gather vdd {
            set name [Text corner $corner name]
            Same [dict get $spec vdd] [Field corner $corner vdd] V "corner $name"
        }
    }

    # binding figures
    Gather idd_max {
        set ours [expr {[dict get $spec idd_max] * 1e3}]
        Each $rows max {idd idd_mc} $ours mA
    }
    Gather gain_min_db {
        Each $rows min {gain gain_mc} [dict get $spec gain_min_db] dB
    }
    Gather nf_max_db {
        Each $rows max {nf nf_mc} [dict get $spec nf_max_db] dB
    }
    Gather s11_max_db {
        Each $rows max {s11 s11_mc} [dict get $spec s11_max_db] dB
    }
    Gather area_max_um2 {
        Each $rows max area [dict get $spec area_max_um2] um2
    }

    # mismatch samples
    foreach row $rows {
        if {![dict exists $row samples]} continue
        Gather mc_samples {
            set name [Text row $row name]
            Same [dict get $spec mc_samples] [Field row $row samples] "" "row $name"
        }
    }

    # conditions in the about texts
    foreach name {gain s11} {
        Gather band {
            lassign [dict get $spec band] lower upper
            set lower [expr {$lower / 1e9}]
            set upper [expr {$upper / 1e9}]
            set pattern "(${number}) to (${number}) GHz"
            foreach {-> low high} [Mentions $rows $name $pattern "X to Y GHz"] {
                set low [lansize::reading::number $low]
                set high [lansize::reading::number $high]
                if {![Near $lower $low] || ![Near $upper $high]} {
                    error "spec [Show $lower] to [Show $upper] GHz against $low to $high GHz in row $name"
                }
            }
        }
        Gather load_farad {
            set ours [expr {[dict get $spec load_farad] * 1e15}]
            foreach {-> load} [Mentions $rows $name "(${number}) fF\\M" "N fF"] {
                Same $ours [lansize::reading::number $load] fF "row $name"
            }
        }
    }
    foreach name {nf s11} {
        Gather source_ohm {
            foreach {-> source} [Mentions $rows $name "(${number}) ohm\\M" "N ohm"] {
                Same [dict get $spec source_ohm] [lansize::reading::number $source] ohm "row $name"
            }
        }
    }
    Gather nf_hz {
        set ours [expr {[dict get $spec nf_hz] / 1e9}]
        foreach {-> frequency} [Mentions $rows nf "\\mat (${number}) GHz" "at X GHz"] {
            Same $ours [lansize::reading::number $frequency] GHz "row nf"
        }
    }

    # kit
    Gather kit {
        set ours [dict get $spec kit]
        set theirs [Text "the top of the limits" [Table $limits top] kit]
        if {$theirs eq "" || ![string equal -length [string length $theirs] $theirs $ours]} {
            error "spec $ours does not begin with $theirs from the limits"
        }
    }

    return $messages
}

# a failed comparison is caught and noted under its key
proc lansize::spec::Gather {key script} {
    upvar 1 messages messages
    try {
        uplevel 1 $script
    } on error message {
        lappend messages "$key: $message"
    }
}

proc lansize::spec::Table {limits name} {
    if {[dict exists $limits $name]} {
        return [dict get $limits $name]
    }
    return {}
}

proc lansize::spec::Row {rows name} {
    set found [lmap row $rows {
        if {![dict exists $row name] || [dict get $row name] ne $name} continue
        set row
    }]
    if {[llength $found] == 0} {
        error "the limits have no row $name"
    }
    if {[llength $found] > 1} {
        error "the limits have row $name more than once"
    }
    return [lindex $found 0]
}

proc lansize::spec::Label {what table} {
    if {[dict exists $table name]} {
        append what " [dict get $table name]"
    }
    return $what
}

proc lansize::spec::Text {what table field} {
    if {![dict exists $table $field]} {
        error "[Label $what $table] has no $field"
    }
    return [dict get $table $field]
}

proc lansize::spec::Field {what table field} {
    set text [Text $what $table $field]
    set value [lansize::reading::number $text]
    if {$value eq ""} {
        error "[Label $what $table] has $field '$text', which is not a number"
    }
    return $value
}

# every row that holds a limit must hold the spec's own value
proc lansize::spec::Each {rows field names ours unit} {
    foreach name $names {
        Same $ours [Field row [Row $rows $name] $field] $unit "row $name"
    }
}

proc lansize::spec::Mentions {rows name pattern form} {
    set about [Text row [Row $rows $name] about]
    set found [regexp -all -inline -- $pattern $about]
    if {[llength $found] == 0} {
        error "the about text of row $name has no '$form'"
    }
    return $found
}

proc lansize::spec::Near {ours theirs} {
    expr {abs($ours - $theirs) <= 1e-9 * max(abs($ours), abs($theirs))}
}

proc lansize::spec::Same {ours theirs unit where} {
    if {![Near $ours $theirs]} {
        set ours [string trim "[Show $ours] $unit"]
        set theirs [string trim "[Show $theirs] $unit"]
        error "spec $ours against $theirs in $where"
    }
}

proc lansize::spec::Show {value} {
    format %.10g $value
}
