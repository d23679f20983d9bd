# Wire resistance of an extracted netlist, from each net's main node to each instance's terminals
namespace eval ::lewtrim::wires {
    variable supplies {vdd vss}
}

# Net of a piece. Magic names the pieces of a net NET__something and keeps NET for the main node.
proc ::lewtrim::wires::net {piece} {
    set name [string tolower $piece]
    set split [string first __ $name]
    if {$split > 0} {
        return [string range $name 0 [expr {$split - 1}]]
    }
    return $name
}

# Devices, resistors and capacitors of the block's subcircuit, every node in lower case:
# {devices {{name model nodes} ...} resistors {{a b ohm} ...} capacitors {{a b farad} ...}}
proc ::lewtrim::wires::read {path block} {
    if {![file readable $path]} {
        error "missing parasitics netlist: $path"
    }

    if {[catch {::lewtrim::spice::devices [::lewtrim::run::read_file $path] $block} devices]} {
        error "$path $devices"
    }
    set result [dict create devices {} resistors {} capacitors {}]
    foreach device $devices {
        set line [dict get $device text]
        set number [dict get $device line]
        set nodes [lmap node [dict get $device nodes] {string tolower $node}]
        switch -- [dict get $device letter] {
            x {
                if {[llength $nodes] < 1} {
                    error "$path line $number: unparsed device '$line'"
                }
                dict lappend result devices [list [dict get $device name] [string tolower [dict get $device model]] $nodes]
            }
            r - c {
                set kind [dict get {r resistor c capacitor} [dict get $device letter]]
                if {[llength $nodes] != 2 || [llength [dict get $device parameters]] > 0
                    || [catch {::lewtrim::spice::number [dict get $device value]} value]
                    || !($value >= 0) || ($kind eq "resistor" && $value == 0)} {
                    error "$path line $number: unparsed $kind '$line'"
                }
                dict lappend result ${kind}s [list {*}$nodes $value]
            }
            default {
                error "$path line $number: unparsed line '$line'"
            }
        }
    }
    return $result
}

# Conductance graph of each net from the resistors that join two pieces of it:
# net -> piece -> neighbour -> siemens. Resistors between two nets, such as the 1e15 ohm ties of
# floating pieces to ground, belong to no net.
proc ::lewtrim::wires::networks {resistors} {
    set graphs {}
    foreach resistor $resistors {
        lassign $resistor first second ohm
        set name [net $first]
        if {[net $second] ne $name || $first eq $second} {
            continue
        }
        foreach {from to} [list $first $second $second $first] {
            set siemens 0.0
            if {[dict exists $graphs $name $from $to]} {
                set siemens [dict get $graphs $name $from $to]
            }
            dict set graphs $name $from $to [expr {$siemens + 1.0 / $ohm}]
        }
    }
    return $graphs
}

# Pieces shorted into one node of a conductance graph
proc ::lewtrim::wires::merge {graph pieces node} {
    dict set graph $node {}
    foreach piece $pieces {
        if {![dict exists $graph $piece]} {
            continue
        }
        dict for {neighbour siemens} [dict get $graph $piece] {
            if {$neighbour in $pieces} {
                continue
            }
            dict unset graph $neighbour $piece
            set sum $siemens
            if {[dict exists $graph $node $neighbour]} {
                set sum [expr {$sum + [dict get $graph $node $neighbour]}]
            }
            dict set graph $node $neighbour $sum
            dict set graph $neighbour $node $sum
        }
        dict unset graph $piece
    }
    return $graph
}

# Resistance between two sets of pieces, each shorted together, or "" when they have no path
proc ::lewtrim::wires::series {graph from to} {
    foreach piece $from {
        if {$piece in $to} {
            return 0.0
        }
    }
    set left [reduce $graph [dict create from $from to $to]]
    if {![dict exists $left from to]} {
        return ""
    }
    return [expr {1.0 / [dict get $left from to]}]
}

# Conductances left between sets of pieces, each set shorted into one node: {label label} ->
# siemens, in both orders, for each pair still joined. The sets must not share a piece. Pieces cut
# off from the first set are dropped, and every other piece is eliminated by the star-mesh
# transform, least connected first, which leaves the network exactly as the sets see it.
proc ::lewtrim::wires::reduce {graph sets} {
    # Shorted sets, named so that no SPICE node can clash with them
    set kept {}
    dict for {label pieces} $sets {
        set graph [merge $graph $pieces " $label"]
        lappend kept " $label"
    }

    # Part connected to the first set
    set reached [dict create [lindex $kept 0] 1]
    set front [list [lindex $kept 0]]
    while {[llength $front] > 0} {
        set next {}
        foreach node $front {
            foreach neighbour [dict keys [dict get $graph $node]] {
                if {![dict exists $reached $neighbour]} {
                    dict set reached $neighbour 1
                    lappend next $neighbour
                }
            }
        }
        set front $next
    }

    # Star-mesh elimination
    set remaining [dict remove $reached {*}$kept]
    while {[dict size $remaining] > 0} {
        set least Inf
        foreach node [dict keys $remaining] {
            set degree [dict size [dict get $graph $node]]
            if {$degree < $least} {
                set least $degree
                set star $node
            }
        }
        set arms [dict get $graph $star]
        dict unset graph $star
        dict unset remaining $star
        set total 0.0
        dict for {neighbour siemens} $arms {
            dict unset graph $neighbour $star
            set total [expr {$total + $siemens}]
        }
        set names [dict keys $arms]
        for {set i 0} {$i < [llength $names]} {incr i} {
            set first [lindex $names $i]
            for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
                set second [lindex $names $j]
                set sum [expr {[dict get $arms $first] * [dict get $arms $second] / $total}]
                if {[dict exists $graph $first $second]} {
                    set sum [expr {$sum + [dict get $graph $first $second]}]
                }
                dict set graph $first $second $sum
                dict set graph $second $first $sum
            }
        }
    }

    set result {}
    foreach first $kept {
        if {![dict exists $reached $first]} {
            continue
        }
        foreach second $kept {
            if {$first ne $second && [dict exists $graph $first $second]} {
                dict set result [string range $first 1 end] [string range $second 1 end] [dict get $graph $first $second]
            }
        }
    }
    return $result
}

# Nodes that carry a device's current: an rppd's third node is its body, whose piece lies
# elsewhere on the ground net and must not be shorted to the terminal
proc ::lewtrim::wires::conducting {model nodes} {
    if {[string tolower $model] eq "rppd"} {
        return [lrange $nodes 0 1]
    }
    return $nodes
}

# Model and sorted nets of an instance or extracted device, as a key to match them by
proc ::lewtrim::wires::signature {model nodes} {
    return [list [string tolower $model] [lsort -unique [lmap node $nodes {net $node}]]]
}

# True when some resistor joins two pieces of one net, which a C-only extraction never has
proc ::lewtrim::wires::resistive {extracted} {
    return [expr {[dict size [networks [dict get $extracted resistors]]] > 0}]
}

# Series wire resistance of every terminal of the block's instances, one record a net of each
# instance: {instance model net ohm main exact label mesh}, with main 1 when the terminal is the main node.
# The value is from the main node, which is exact when at most one terminal of the net is off
# it. A net of exactly three terminals with no port and no npn13G2 is a star of three arms
# whatever its wiring, so there each terminal gets its arm and is exact too. On other nets the
# paths between the terminals off the main node do not pass it, so series resistors from the
# main node would misstate them, and exact is 0. Such a net's records carry its mesh: each
# terminal's label (main, or the first instance of its group) and the conductances between the
# labels once the rest of the net is eliminated.
# Extracted devices are matched to instances by model and nets, so the segments of one resistor
# are one terminal. Instances alike in model and nets are in parallel and matched as one group,
# whose resistance times the group's size is given to each of them.
proc ::lewtrim::wires::terminals {extracted netlist} {
    variable supplies
    set groups {}
    foreach instance [::lewtrim::write::instances $netlist] {
        set key [signature [dict get $instance model] [conducting [dict get $instance model] [dict get $instance nodes]]]
        dict lappend groups $key [dict get $instance name]
    }
    set nets {}
    foreach key [dict keys $groups] {
        foreach name [lindex $key 1] {
            dict set nets $name 1
        }
    }
    set ports [lmap port [::lewtrim::write::ports $netlist] {string tolower $port}]

    # Matching
    set matched {}
    foreach device [dict get $extracted devices] {
        lassign $device name model nodes
        set nodes [conducting $model $nodes]
        set key [signature $model $nodes]
        if {[dict exists $groups $key]} {
            dict lappend matched $key $nodes
            continue
        }
        foreach piece $nodes {
            set owner [net $piece]
            if {[dict exists $nets $owner] && $owner ni $supplies} {
                error "extracted device $name ($model on [join [lindex $key 1] {, }]) matches no instance of the block"
            }
        }
    }

    # Terminals of each net
    set terminals {}
    dict for {key names} $groups {
        lassign $key model group_nets
        if {![dict exists $matched $key]} {
            error "no extracted device matches [join $names {, }] ($model on [join $group_nets {, }])"
        }
        foreach name $group_nets {
            set pieces {}
            foreach nodes [dict get $matched $key] {
                foreach piece $nodes {
                    if {[net $piece] eq $name} {
                        lappend pieces $piece
                    }
                }
            }
            dict lappend terminals $name [list $names $model [lsort -unique $pieces]]
        }
    }

    # Reduction
    set graphs [networks [dict get $extracted resistors]]
    set result {}
    dict for {name list} $terminals {
        set graph {}
        if {[dict exists $graphs $name]} {
            set graph [dict get $graphs $name]
        }
        set values {}
        set off 0
        foreach terminal $list {
            lassign $terminal names model pieces
            set ohm [series $graph [list $name] $pieces]
            if {$ohm eq ""} {
                error "net $name: the terminal of [join $names {, }] on [join $pieces {, }] has no path to the main node $name"
            }
            lappend values $ohm
            incr off [expr {$name ni $pieces}]
        }
        set exact [expr {$off <= 1}]
        if {!$exact && [llength $list] == 3 && $name ni $ports && "npn13g2" ni [lmap terminal $list {lindex $terminal 1}]} {
            set values [arms $graph [lmap terminal $list {lindex $terminal 2}]]
            set exact 1
        }
        set labels {}
        set mesh {}
        if {!$exact} {
            lassign [mesh $graph $name [lmap terminal $list {lindex $terminal 2}] \
                [lmap terminal $list {lindex $terminal 0 0}]] labels mesh
        }
        foreach terminal $list ohm $values label $labels {
            lassign $terminal names model pieces
            foreach instance $names {
                lappend result [dict create instance $instance model $model net $name \
                    ohm [expr {$ohm * [llength $names]}] main [expr {$name in $pieces}] exact $exact \
                    label $label mesh $mesh]
            }
        }
    }
    return $result
}

# Wiring of a net between its terminals, each a set of pieces named by the first instance of its
# group: {labels mesh}, with the label of each terminal in order and the conductances between the
# labels as reduce gives them. A terminal on the main node, as every npn13G2 is, is labelled main,
# and terminals that share a piece are one node under the first one's label.
proc ::lewtrim::wires::mesh {graph name pieces_list names} {
    set sets [dict create main [list $name]]
    set labels {}
    foreach pieces $pieces_list label $names {
        if {$name in $pieces} {
            set label main
        } else {
            dict for {other held} $sets {
                foreach piece $pieces {
                    if {$piece in $held} {
                        set label $other
                        break
                    }
                }
                if {$label eq $other} {
                    break
                }
            }
        }
        dict set sets $label [lsort -unique [concat [expr {[dict exists $sets $label] ? [dict get $sets $label] : {}}] $pieces]]
        lappend labels $label
    }
    return [list $labels [reduce $graph $sets]]
}

# Arms of the star equal to the wiring between three terminals, from the resistance between
# each pair with the third open
proc ::lewtrim::wires::arms {graph terminals} {
    lassign $terminals first second third
    set first_second [series $graph $first $second]
    set first_third [series $graph $first $third]
    set second_third [series $graph $second $third]
    return [list [expr {max(0.0, ($first_second + $first_third - $second_third) / 2)}] \
        [expr {max(0.0, ($first_second + $second_third - $first_third) / 2)}] \
        [expr {max(0.0, ($first_third + $second_third - $first_second) / 2)}]]
}

# Mirror of a table key in the other half (XREP_3.e2p_3 and XREN_3.e2n_3), or "" for a key of
# no half
proc ::lewtrim::wires::mirror {key} {
    if {![regexp {^(X\w+?)([PN])((?:_\d+)?)\.(\w+?)([pn])((?:_\d+)?)$} $key -> kind side unit name net_side net_unit]} {
        return ""
    }
    set other [string map {P N N P} $side]
    return "$kind$other$unit.$name[string map {p n n p} $net_side]$net_unit"
}

# Largest difference between the two halves over a table of resistances:
# {p_key p_ohm n_key n_ohm}, the first key in order on a tie, or "" when no key has its mirror in
# the table
proc ::lewtrim::wires::imbalance {table} {
    set largest ""
    set most -1.0
    foreach key [lsort -dictionary [dict keys $table]] {
        set ohm [dict get $table $key]
        set other [mirror $key]
        if {![regexp {^X\w+?P(_\d+)?\.} $key] || $other eq "" || ![dict exists $table $other]} {
            continue
        }
        set difference [expr {abs($ohm - [dict get $table $other])}]
        if {$difference > $most} {
            set most $difference
            set largest [list $key $ohm $other [dict get $table $other]]
        }
    }
    return $largest
}
