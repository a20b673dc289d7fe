package require Tcl 8.6
package require lansize::wiring 0.1
package provide lansize::parasitics 0.1

namespace eval lansize::parasitics {
    namespace export terminals capacitances resistance lump

    # Terminals of the lna cell in its extracted netlist. A transistor is told by its
    # model, its gate net and the nets of its drain and source, a two-terminal part by
    # its model and its two nets, and a port by its own name.
    variable terminals {
        cin_s    {model cap_mim_m3_* nets {in s} take s}
        cin_in   {model cap_mim_m3_* nets {in s} take in}
        in_port  {port IN}
        m1_s     {model nfet_01v8_lvt gate vb1 nets {s x} take s}
        m1_g     {model nfet_01v8_lvt gate vb1 nets {s x} take gate}
        m1_x     {model nfet_01v8_lvt gate vb1 nets {s x} take x}
        m2_g     {model nfet_01v8_lvt gate s nets {d2 vss} take gate}
        m2_vss   {model nfet_01v8_lvt gate s nets {d2 vss} take vss}
        m2c_g    {model nfet_01v8 gate vb1 nets {d2 out} take gate}
        m2c_out  {model nfet_01v8 gate vb1 nets {d2 out} take out}
        m3_out   {model nfet_01v8 gate g3 nets {out vss} take out}
        m3_vss   {model nfet_01v8 gate g3 nets {out vss} take vss}
        rb_s     {model res_high_po_* nets {s sb} take s}
        msf_s    {model nfet_01v8 gate en nets {f s} take s}
        rl_out   {model res_high_po_* nets {out vdd} take out}
        rf_out   {model res_high_po_* nets {f out} take out}
        cb1_vb1  {model cap_mim_m3_* nets {vb1 vss} take vb1}
        out_port {port OUT}
        vss_port {port VSS}
    }

    # series paths of the signal nets, each from its feed to the terminals that it
    # loads, the loads taken as equal sinks
    variable paths {
        s_m1     {net s from cin_s to m1_s}
        s_m2     {net s from cin_s to m2_g}
        s_rb     {net s from cin_s to {rb_s msf_s}}
        in_cin   {net in from in_port to cin_in}
        vb1_m1   {net vb1 from cb1_vb1 to m1_g}
        vb1_m2c  {net vb1 from cb1_vb1 to m2c_g}
        out_dev  {net out from out_port to {m2c_out m3_out}}
        out_res  {net out from out_port to {rl_out rf_out}}
        vss_m2   {net vss from vss_port to m2_vss}
        vss_m3   {net vss from vss_port to m3_vss}
    }

    # the solution of a net's resistor network stops here
    variable passes 20000
    variable tolerance 1e-10
}

# pieces of every terminal kind, each a list of node names
proc lansize::parasitics::terminals {netlist} {
    variable terminals
    set found [dict create]
    dict for {kind rule} $terminals {
        dict set found $kind {}
    }
    set ports [dict get $netlist ports]
    foreach entry [dict get $netlist entries] {
        if {[dict get $entry kind] ne "element" || [dict get $entry wiring]} continue
        set nodes [dict get $entry nodes]
        set model [regsub {^sky130_fd_pr__} [lindex [dict get $entry rest] 0] ""]
        set nets [lmap node $nodes {string tolower [lansize::wiring::net $node]}]
        dict for {kind rule} $terminals {
            if {[dict exists $rule port]} continue
            if {![string match [dict get $rule model] $model]} continue
            set take [dict get $rule take]
            if {[dict exists $rule gate]} {
                if {[llength $nodes] != 4 || [lindex $nets 1] ne [dict get $rule gate]} continue
                set main [list [lindex $nets 0] [lindex $nets 2]]
                set pieces [list [lindex $nodes 0] [lindex $nodes 2]]
            } else {
                if {[string match nfet* $model] || [string match pfet* $model]} continue
                set main [lrange $nets 0 1]
                set pieces [lrange $nodes 0 1]
            }
            if {[lsort $main] ne [lsort [dict get $rule nets]]} continue
            if {$take eq "gate"} {
                dict lappend found $kind [lindex $nodes 1]
            } else {
                dict lappend found $kind [lindex $pieces [lsearch -exact $main $take]]
            }
        }
    }
    dict for {kind rule} $terminals {
        if {![dict exists $rule port]} continue
        set name [dict get $rule port]
        if {$name ni $ports} {
            error "the extracted cell has no port $name, where its paths are fed"
        }
        dict set found $kind [list $name]
    }
    return $found
}

# wiring capacitance between each pair of nets, keyed by the two net names in
# lower case and in order, a net's capacitance to itself left out
proc lansize::parasitics::capacitances {netlist} {
    set totals [dict create]
    foreach entry [dict get $netlist entries] {
        if {[dict get $entry kind] ne "element" || ![dict get $entry wiring]} continue
        if {[dict get $entry type] ne "c"} continue
        lassign [lmap node [dict get $entry nodes] {string tolower [lansize::wiring::net $node]}] a b
        if {$a eq $b} continue
        set value [Value [dict get $entry rest] [dict get $entry name]]
        set key [lsort [list $a $b]]
        dict set totals $key [expr {[Get $totals $key] + $value}]
    }
    return $totals
}

proc lansize::parasitics::Get {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return 0.0
}

# a wiring element's value, in ohm or farad
proc lansize::parasitics::Value {rest name} {
    set text [lindex $rest 0]
    if {![string is double -strict $text] || $text < 0} {
        error "wiring element $name has the value '$text', which is not a plain non-negative number"
    }
    return $text
}

# The resistance of a path through the wiring resistors of one net: the feeding
# pieces are held at 0 V, an equal current is drawn from each load piece, and the
# mean voltage of the loads over the whole current is taken. A line fed from one end
# and loaded evenly along its length gives a third of its resistance, as a lumped
# RC line does.
proc lansize::parasitics::resistance {netlist net feeds loads} {
    variable passes
    variable tolerance
    set net [string tolower $net]
    if {[llength $feeds] == 0 || [llength $loads] == 0} {
        error "net $net: a path needs a feed and a load"
    }

    # pieces and conductances of the net
    set index [dict create]
    set edges {}
    foreach entry [dict get $netlist entries] {
        if {[dict get $entry kind] ne "element" || ![dict get $entry wiring]} continue
        if {[dict get $entry type] ne "r"} continue
        lassign [dict get $entry nodes] a b
        set netA [string tolower [lansize::wiring::net $a]]
        set netB [string tolower [lansize::wiring::net $b]]
        if {$netA ne $net && $netB ne $net} continue
        if {$netA ne $netB} {
            error "wiring resistor [dict get $entry name] joins nets $netA and $netB"
        }
        set value [Value [dict get $entry rest] [dict get $entry name]]
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
        if {$a eq $b} continue
        set conductance [expr {$value > 0 ? 1.0 / $value : 1e6}]
        lappend edges [dict get $index $a] [dict get $index $b] $conductance
    }
    foreach node [concat $feeds $loads] {
        if {[string tolower [lansize::wiring::net $node]] ne $net} {
            error "piece $node is not on net $net"
        }
        if {![dict exists $index $node]} {
            dict set index $node [dict size $index]
        }
    }
    set count [dict size $index]

    # held pieces and the current drawn from each load
    set held [lrepeat $count 0]
    foreach node $feeds {
        lset held [dict get $index $node] 1
    }
    set drawn [lrepeat $count 0.0]
    set share [expr {1.0 / [llength $loads]}]
    foreach node $loads {
        set i [dict get $index $node]
        lset drawn $i [expr {[lindex $drawn $i] + $share}]
    }
    set diagonal [lrepeat $count 0.0]
    foreach {a b g} $edges {
        lset diagonal $a [expr {[lindex $diagonal $a] + $g}]
        lset diagonal $b [expr {[lindex $diagonal $b] + $g}]
    }

    # every free piece must reach a feed, or the network has no solution
    set neighbours [lrepeat $count {}]
    foreach {a b g} $edges {
        lset neighbours $a [linsert [lindex $neighbours $a] end $b]
        lset neighbours $b [linsert [lindex $neighbours $b] end $a]
    }
    set reached $held
    set queue {}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $held $i]} {
            lappend queue $i
        }
    }
    while {[llength $queue]} {
        set next {}
        foreach i $queue {
            foreach j [lindex $neighbours $i] {
                if {![lindex $reached $j]} {
                    lset reached $j 1
                    lappend next $j
                }
            }
        }
        set queue $next
    }
    foreach node $loads {
        if {![lindex $reached [dict get $index $node]]} {
            error "net $net: load piece $node has no wiring path to the feed"
        }
    }

    # conjugate gradients on the free pieces, with the diagonal as preconditioner;
    # pieces that no path joins to a feed carry no load and stay at 0 V
    set free {}
    for {set i 0} {$i < $count} {incr i} {
        lappend free [expr {![lindex $held $i] && [lindex $reached $i]}]
    }
    set voltage [lrepeat $count 0.0]
    set residual [lmap f $free d $drawn { expr {$f ? $d : 0.0} }]
    set scale [expr {sqrt([Dot $residual $residual])}]
    set z [lmap r $residual d $diagonal f $free { expr {$f ? $r / $d : 0.0} }]
    set direction $z
    set rz [Dot $residual $z]
    set pass 0
    while {sqrt([Dot $residual $residual]) > $tolerance * $scale} {
        if {[incr pass] > $passes} {
            error "net $net: the resistor network did not settle in $passes passes"
        }
        set product [lrepeat $count 0.0]
        foreach {a b g} $edges {
            set flow [expr {$g * ([lindex $direction $a] - [lindex $direction $b])}]
            lset product $a [expr {[lindex $product $a] + $flow}]
            lset product $b [expr {[lindex $product $b] - $flow}]
        }
        set product [lmap p $product f $free { expr {$f ? $p : 0.0} }]
        set step [expr {$rz / [Dot $direction $product]}]
        set voltage [lmap v $voltage p $direction { expr {$v + $step * $p} }]
        set residual [lmap r $residual q $product { expr {$r - $step * $q} }]
        set z [lmap r $residual d $diagonal f $free { expr {$f ? $r / $d : 0.0} }]
        set next [Dot $residual $z]
        set direction [lmap zz $z p $direction { expr {$zz + $next / $rz * $p} }]
        set rz $next
    }

    set sum 0.0
    foreach node $loads {
        set sum [expr {$sum + [lindex $voltage [dict get $index $node]]}]
    }
    expr {$sum / [llength $loads]}
}

proc lansize::parasitics::Dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# The lumped wiring of an extracted lna netlist: the capacitance between each pair of
# nets, and the resistance of each series path. A path whose feed or loads are not
# found is an error, because a missing terminal would read as a path of no resistance.
proc lansize::parasitics::lump {text {what netlist}} {
    variable paths
    set netlist [lansize::wiring::parse $text $what]
    set found [terminals $netlist]
    set resistances [dict create]
    dict for {name path} $paths {
        set pieces {}
        foreach side {from to} {
            set list {}
            foreach kind [dict get $path $side] {
                set these [dict get $found $kind]
                if {[llength $these] == 0} {
                    error "$what: no terminal $kind for the path $name"
                }
                lappend list {*}$these
            }
            lappend pieces $list
        }
        dict set resistances $name [resistance $netlist [dict get $path net] {*}$pieces]
    }
    set counts [dict map {kind pieces} $found {llength $pieces}]
    dict create capacitances [capacitances $netlist] resistances $resistances terminals $counts
}
