# The layout script's own short check and its placement of the facing Q2 rows, outside Magic
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Magic's painting commands, as no-ops, so the shared procedures load in tclsh
proc box {args} {}
proc paint {args} {}
source [file join $root layout cells.tcl]

proc shapes_of {wires} {
    set ::shapes {}
    foreach entry $wires {
        wire {*}$entry
    }
    return $::shapes
}

# Short check

test layout-short-found {two nets overlapping on one layer are a short} -body {
    shapes_of {{m3 outp {0 0 1 10}} {m3 b2p {-1 4 2 5}}}
    check_shorts
} -returnCodes error -match glob -result {1 wires of different nets*}

test layout-short-reversed {a wire given from its far end to its near end is checked as any other} -body {
    shapes_of {{m3 outp {0 10 1 0}} {m3 b2p {-1 4 2 5}}}
    check_shorts
} -returnCodes error -match glob -result {1 wires of different nets*}

test layout-short-reversed-other {the same with the other wire reversed and the order turned} -body {
    shapes_of {{m3 b2p {2 5 -1 4}} {m3 outp {0 0 1 10}}}
    check_shorts
} -returnCodes error -match glob -result {1 wires of different nets*}

test layout-short-same-net {one net's wires may overlap} -body {
    shapes_of {{m3 outp {0 10 1 0}} {m3 outp {-1 4 2 5}}}
    check_shorts
} -result {}

test layout-short-other-layer {wires on different layers do not touch} -body {
    shapes_of {{m3 outp {0 10 1 0}} {m2 b2p {-1 4 2 5}}}
    check_shorts
} -result {}

test layout-short-at-spacing {wires exactly the check's spacing apart pass} -body {
    shapes_of [list {m2 outp {0 0 1 1}} [list m2 b2p [list [expr {1 + $spacing_check}] 0 3 1]]]
    check_shorts
} -result {}

test layout-short-inside-spacing {wires just inside the check's spacing fail} -body {
    shapes_of [list {m2 outp {0 0 1 1}} [list m2 b2p [list [expr {1 + $spacing_check - 0.01}] 0 3 1]]]
    check_shorts
} -returnCodes error -match glob -result {1 wires of different nets*}

test layout-short-via {a via counts on both of its metals} -body {
    shapes_of {{via2 outp {0 0 1 1}} {m3 b2p {0.5 0.5 2 2}}}
    check_shorts
} -returnCodes error -match glob -result {1 wires of different nets*}

# Facing rows

set npn_geometry [dict create 5 {cell npn13g2_nx5 outline {-3.150 -3.130 10.550 3.580} bbox {-3.350 -3.330 10.750 3.780} c {-0.925 1.020 8.325 1.460} b {-0.975 -1.260 8.375 -1.020} e {-0.745 -0.785 8.145 0.770}}]

proc facing_terminals {second} {
    set template [npn_facing_template 5 2.0 $second]
    set found {}
    dict for {key term} [dict get $template terminals] {
        dict set found $key [dict get $term rect]
    }
    return [list $found [dict get $template strap]]
}

test layout-facing-apart {the risers and base stubs of the two rows stand apart at one x} -body {
    lassign [facing_terminals 0] first first_strap
    lassign [facing_terminals 1] second second_strap
    set clashes {}
    foreach key {c_left c_right b} {
        foreach other {c_left c_right b} {
            set layer_a [expr {$key eq "b" ? "m1" : "m3"}]
            set layer_b [expr {$other eq "b" ? "m1" : "m3"}]
            lassign [dict get $first $key] ax1 - ax2 -
            lassign [dict get $second $other] bx1 - bx2 -
            if {$layer_a eq $layer_b && ![apart [list $layer_a a $ax1 0 $ax2 1] [list $layer_b b $bx1 0 $bx2 1]]} {
                lappend clashes $key/$other
            }
        }
    }
    set clashes
} -result {}

test layout-facing-strap {the emitter strap keeps clear of the collector risers in both rows} -body {
    set result {}
    foreach second {0 1} {
        lassign [facing_terminals $second] terms strap
        lassign $strap left right
        lappend result [expr {$left - [lindex [dict get $terms c_left] 2] >= $riser_clearance - 1e-9 &&
                              [lindex [dict get $terms c_right] 0] - $right >= $riser_clearance - 1e-9 && $right > $left}]
    }
    set result
} -result {1 1}

test layout-facing-unknown {a cell of an emitter count that was not written is refused} -body {
    npn_facing_template 7 2.0 0
} -returnCodes error -result {no npn13G2 cell with Nx=7 was written}

test layout-turn-half {a half turn sends a point through the origin} -body {
    turn_point 180 2.0 -3.0
} -result {-2.0 3.0}

# Channels beside a row, past a tie strip

set plan {{channel upper} {tie lower} {row lower} {channel below} {row last}}

test layout-channel-past-tie {the channel above a row is found past the tie strip between them} -body {
    list [channel_beside lower top] [channel_beside lower bottom]
} -result {upper below}

test layout-neighbour-both-ways {a tie strip is passed over downwards and upwards, and a step with none beside it gets the next one} -body {
    list [plan_neighbour 0 1] [plan_neighbour 2 -1] [plan_neighbour 3 -1]
} -result {{row lower} {channel upper} {row lower}}

test layout-channel-missing {a row with nothing below it has no channel there} -body {
    channel_beside last bottom
} -returnCodes error -result {row last has no channel on its bottom side}

cleanupTests
