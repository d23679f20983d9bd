# darlington_amp core layout of the tail form, sized from its schematic netlist at build time

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
set netlist_path "$root/design/darlington_amp/darlington_amp.spice"
set build_dir "$root/build/layout"
if {[info exists ::env(NETLIST)]} { set netlist_path [file normalize $::env(NETLIST)] }
if {[info exists ::env(BUILD_DIR)]} { set build_dir [file normalize $::env(BUILD_DIR)] }
set top_cell darlington_amp
set ground vss

source [file join $layout_dir cells.tcl]

# Units and reading the kit's npn13G2 cells
units microns
snap internal
drc off
gds readonly true
gds rescale false
source "$build_dir/npn13g2_cells.tcl"
dict for {count entry} $npn_geometry {
    gds read "$build_dir/[dict get $entry cell].gds"
}

# Netlist
set devices [read_subckt $netlist_path $top_cell]

# Rows of the core
foreach name [dict keys $devices] {
    set model [dict get [device $name] model]
    if {$model ni {npn13g2 rppd sg13_hv_nmos cap_cmim}} { error "$name is a $model, which the layout does not draw" }
}
if {[catch {units_of XMT} sinks]} { error "the netlist has no tail sink XMT_N: the layout draws the tail form" }

set rows [dict create]

dict set rows q1 [npn_row q1 q1_array 1 1.0]
# Q2 in two rows turned towards each other: bases and collectors share the channel between them,
# and each unit's emitter strap runs outwards to its own RE
lassign [npn_row_pair {q2a q2b} q2_array 2 2.0] row_a row_b
dict set rows q2a $row_a
dict set rows q2b $row_b

# RLA and RLB carry the whole half's current through their heads, which get two rows of Via1.
# Each RLB stands beside its own RLA, so that the tap between them stays short.
set heavy_resistors {XRLAP XRLBP XRLBN XRLAN}
dict set rows rl [lay_row rl rl_array [with_gap [list \
    [dummy_resistor DUMMY_RL_L XRLAP 1 ring] \
    [resistor_slot XRLAP 0 0 1] [resistor_slot XRLBP 1 0 1] [resistor_slot XRLBN 1 0 1] [resistor_slot XRLAN 0 0 1] \
    [dummy_resistor DUMMY_RL_R XRLAN 1 ring]] $device_gap]]

set rf_slots [with_gap [list \
    [dummy_resistor DUMMY_RF_L XRF1P 0 ring] \
    [resistor_slot XRF1P 1] [resistor_slot XRF2N 0] [resistor_slot XRF2P 0] [resistor_slot XRF1N 1] \
    [dummy_resistor DUMMY_RF_R XRF1N 0 ring]] $device_gap $group_gap]
set rf_slots [concat [with_gap [list [cap_slot XCBP 0]] $group_gap] $rf_slots [with_gap [list [cap_slot XCBN h]] $group_gap]]
dict set rows rf [lay_row rf rf_array $rf_slots]

dict set rows mb [lay_row mb mb_array [with_gap [list [nmos_slot XMBP 0] [nmos_slot XMREF 0] [nmos_slot XMBN h]] $group_gap]]
dict set rows mt [lay_row mt mt_array [with_gap [lmap sink $sinks {nmos_slot $sink 0}] $group_gap]]

# RE of each Q2 unit: parallel segments stacked under the unit, with the emitter strap on
# Metal3 and Metal1 bars down each side to the ring. The segments face each other in pairs, so
# emitter and ground contact rows alternate and each pair shares one via array.
set column_bar_gap 0.4
set column_bar_width 1.0
set tail_landing 4.0
set column_gap 1.0
set strap_neck 3.0

proc emitter_column {instance slot_width} {
    global column_bar_gap column_bar_width column_gap
    set resistor [emitter_resistor $instance]
    check_model $resistor rppd
    set width [microns [param $resistor w]]
    set length [microns [param $resistor l]]
    set widest [expr {$slot_width - 2.0 * ($column_bar_gap + $column_bar_width) - 0.36}]
    set count [expr {int(ceil($width / $widest - 1e-9))}]
    if {$count % 2} { incr count }
    set segment [on_grid [expr {$width / $count}]]
    set template [rppd_template $segment $length]
    lassign [dict get $template outline] x1 y1 x2 y2
    set pitch [expr {$y2 - $y1 + $column_gap}]
    set emitter [node $instance 2]
    set tail [node $resistor [expr {[node $resistor 0] eq $emitter ? 1 : 0}]]
    return [dict create resistor $resistor count $count template $template pitch $pitch \
        height [expr {$count * $pitch - $column_gap}] nets [dict create e $emitter s $tail]]
}

# Floorplan from top to bottom: regions in guard rings, rows between routing channels. The RE
# columns of each Q2 row lie on its outer side, between the row and a tail track. The middles of
# the tail sinks' long diffusions lie more than 20 um from their ring, so a tie strip runs across
# the core above them (LU.b: every part of N+ Activ within 20 um of a substrate tie).
set plan {
    {strap vdd}
    {ring_top resistor_core}
    {channel rl_top}
    {row rl}
    {channel rl_mid}
    {row rf}
    {channel rf_bottom}
    {ring_bottom resistor_core}
    {gap}
    {ring_top hbt_core}
    {channel hbt_top}
    {row q1}
    {channel hbt_mid}
    {channel tail_upper}
    {emitter_columns q2a}
    {row q2a}
    {channel hbt_q2}
    {row q2b}
    {emitter_columns q2b}
    {channel tail_lower}
    {ring_bottom hbt_core}
    {gap}
    {ring_top bias_core}
    {channel bias_top}
    {row mb}
    {channel bias_mid}
    {tie mt}
    {row mt}
    {channel bias_bottom}
    {ring_bottom bias_core}
    {strap vss}
}
set tail_net [node [lindex $sinks 0] 0]

# A tie strip is as wide as the ring, 0.5 um under the channel's last track and 1 um (the channel
# clearance) over its row. Its Metal1 keeps 0.3 um from each wire of another net that crosses it,
# and a Metal2 jumper lands 0.6 um onto the pieces at both sides of the crossing.
set tie_clearance 0.5
set tie_gap 0.3
set tie_landing 0.6

# Between the Q2 rows each base track lies beside the opposite half's collector track, where
# their coupling adds to the neutralisation, and the order turns into itself under a half turn
set first_p [lindex [units_of XQ2P] 0]
set first_n [lindex [units_of XQ2N] 0]
set q2_channel_order [list [node $first_p 1] [node $first_n 0] [node $first_p 0] [node $first_n 1]]
set tail_channels [dict create tail_upper $tail_net tail_lower $tail_net]

# Metal2 widths for the largest currents of any corner at 2 mA/um: the tail 20.7 mA, the tap
# 12.6 mA and b2 2.3 mA. The vss tracks are cut into one piece per transistor, the largest
# carrying one tail sink's 5.2 mA.
set tail_track_width 11.0
set tail_riser_width 11.0
set net_track_widths [dict create $tail_net $tail_track_width tp 6.6 tn 6.6 b2p 1.2 b2n 1.2 $ground 3.5]

# The output tracks and the tap tracks of the resistor rows run on TopMetal1, which carries
# 15 mA/um far above the substrate, so that they add little capacitance: the outputs above the
# resistor row over the RLA straps to vdd, and between the Q2 rows, where each unit's collector
# risers rise to them. TopVia1 under a 2 um track takes one row of cuts.
set top_tracks {{rl_top outp} {rl_top outn} {hbt_q2 outp} {hbt_q2 outn} {rl_mid tp} {rl_mid tn} {rf_bottom tp} {rf_bottom tn}}
set top_track_width 2.0
set top_track_overhang 0.5
set top_spine_gap 1.7

proc track_layer {channel net} {
    global top_tracks
    return [expr {[list $channel $net] in $top_tracks ? "m6" : "m2"}]
}

# Supply straps along the top and bottom edges on TopMetal1, and the legs at both sides that
# join the vss rails to the bottom one
set supply_strap_width 6.0
set supply_leg_width 6.0
set strap_gap 2.0

# Each piece of a vss track at least wide enough for a row of TopVia1 cuts
set piece_least 2.0

# Which side of the core each net leaves on: nets of one half on its side, shared nets on both

# The neutralisation capacitors join the two halves by design and leave the sides as they are
set net_sides [dict create]
dict for {name entry} $devices {
    if {[string match XCN* $name]} continue
    set half [half_of $name]
    foreach net [dict get $entry nodes] {
        if {![dict exists $net_sides $net]} {
            dict set net_sides $net $half
        } elseif {[dict get $net_sides $net] ne $half} {
            dict set net_sides $net S
        }
    }
}

# Channel tracks: nets of the row above first, shared ones next, the row below's last.
# Metal1 stubs from the two rows then overlap in height only on the shared nets.
set channel_nets [dict create]
for {set i 0} {$i < [llength $plan]} {incr i} {
    lassign [lindex $plan $i] kind name
    if {$kind ne "channel"} continue
    set above {}
    set below {}
    lassign [plan_neighbour $i -1] before_kind before_name
    lassign [plan_neighbour $i 1] after_kind after_name
    if {$before_kind eq "row"} {
        foreach found [row_terminals [dict get $rows $before_name]] {
            if {[dict get $found side] eq "bottom"} { lappend above [dict get $found net] }
        }
    }
    if {$after_kind eq "row"} {
        foreach found [row_terminals [dict get $rows $after_name]] {
            if {[dict get $found side] eq "top"} { lappend below [dict get $found net] }
        }
    }
    set above [lsort -unique $above]
    set below [lsort -unique $below]
    set order {}
    foreach net $above { if {$net ni $below} { lappend order $net } }
    foreach net $above { if {$net in $below} { lappend order $net } }
    foreach net $below { if {$net ni $above} { lappend order $net } }
    # RLA reach the vdd strap straight up, past the channel
    set order [lsearch -all -inline -not -exact $order vdd]
    if {[dict exists $tail_channels $name]} { set order [list [dict get $tail_channels $name]] }
    if {$name eq "hbt_q2"} { set order $q2_channel_order }
    dict set channel_nets $name $order
}

proc track_width_of {net channel} {
    global track_width net_track_widths top_track_width
    if {[track_layer $channel $net] eq "m6"} { return $top_track_width }
    if {[dict exists $net_track_widths $net]} { return [dict get $net_track_widths $net] }
    return $track_width
}

# Vertical positions
set widest 0
dict for {name row} $rows { set widest [expr {max($widest, [dict get $row width])}] }
set frame_right [on_grid [expr {$widest / 2.0 + $core_margin + $ring_width}]]
set frame_left [expr {-$frame_right}]

set y 0.0
set tracks {}
set region_top [dict create]
set region_bottom [dict create]
set tie_bands [dict create]
set row_y [dict create]
set column_spans [dict create]
set strap_bands [dict create]
foreach step $plan {
    lassign $step kind name
    switch -- $kind {
        ring_top {
            dict set region_top $name $y
            set y [expr {$y - $ring_width}]
        }
        ring_bottom {
            set y [expr {$y - $channel_clearance}]
            dict set region_bottom $name [expr {$y - $ring_width}]
            set y [expr {$y - $ring_width}]
        }
        gap {
            set y [expr {$y - $region_gap}]
        }
        tie {
            set y [expr {$y - $tie_clearance}]
            dict set tie_bands $name [list [expr {$y - $ring_width}] $y]
            set y [expr {$y - $ring_width}]
        }
        strap {
            if {$y < 0} { set y [expr {$y - $strap_gap}] }
            dict set strap_bands $name [list [expr {$y - $supply_strap_width}] $y]
            set y [expr {$y - $supply_strap_width - $strap_gap}]
        }
        channel {
            set y [expr {$y - $channel_clearance}]
            set previous ""
            foreach net [dict get $channel_nets $name] {
                # Two TopMetal1 tracks side by side keep its 1.64 um spacing (TM1.b)
                if {$previous ne "" && [track_layer $name $previous] eq "m6" && [track_layer $name $net] eq "m6"} {
                    set y [expr {$y - $top_spine_gap + $track_gap}]
                }
                set width [track_width_of $net $name]
                lappend tracks [dict create channel $name net $net y1 [on_grid [expr {$y - $width}]] y2 [on_grid $y]]
                set y [expr {$y - $width - $track_gap}]
                set previous $net
            }
            if {[llength [dict get $channel_nets $name]] > 0} { set y [expr {$y + $track_gap}] }
        }
        emitter_columns {
            set y [expr {$y - $channel_clearance}]
            set column_height 0.0
            foreach slot [dict get $rows $name slots] {
                if {[string match DUMMY* [dict get $slot instance]]} continue
                set column [emitter_column [dict get $slot instance] [slot_width $slot]]
                set column_height [expr {max($column_height, [dict get $column height])}]
            }
            dict set column_spans $name [list [expr {$y - $column_height}] $y]
            set y [expr {$y - $column_height}]
        }
        row {
            set y [expr {$y - $channel_clearance}]
            set row [dict get $rows $name]
            set origin [on_grid [expr {$y - [dict get $row top]}]]
            dict set row_y $name $origin
            set y [expr {$origin + [dict get $row bottom]}]
        }
    }
}

# Device placement
dict for {name row} $rows {
    place_row $row [dict get $row_y $name]
}

# RE segments of each Q2 unit, centred on its emitter and stacked away from its row
set columns {}
load re_array -silent
foreach name {q2a q2b} sign {1 -1} {
    lassign [dict get $column_spans $name] low high
    set start [expr {$sign > 0 ? $low : $high}]
    foreach slot [dict get $rows $name slots] {
        set instance [dict get $slot instance]
        if {[string match DUMMY* $instance]} continue
        set column [emitter_column $instance [slot_width $slot]]
        lassign [place_rect [dict get $slot template plate] [dict get $slot orient] [dict get $slot x] [dict get $row_y $name]] px1 py1 px2 py2
        lassign [place_rect [list [lindex [dict get $slot template strap] 0] 0 [lindex [dict get $slot template strap] 1] 0] \
            [dict get $slot orient] [dict get $slot x] 0] sx1 - sx2 -
        set centre [on_grid [expr {($px1 + $px2) / 2.0}]]
        lassign [dict get $column template outline] ox1 oy1 ox2 oy2
        set centres {}
        for {set i 0} {$i < [dict get $column count]} {incr i} {
            set middle [on_grid [expr {$start + $sign * ($oy2 + $i * [dict get $column pitch])}]]
            lappend centres $middle
            getcell [dict get $column template cell] child 0 0 parent ${centre}um ${middle}um
            identify [dict get $column resistor]_$i
        }
        lappend columns [dict merge $column [dict create instance $instance centre $centre centres $centres \
            plate [list $px1 $py1 $px2 $py2] window [list $sx1 $sx2] sign $sign start $start \
            track [track_of [expr {$sign > 0 ? "tail_upper" : "tail_lower"}] $tail_net]]]
    }
}

# Made empty here and filled once the channel's tracks are known
load cn_array -silent

set cores {
    resistor_core {rl_array rf_array}
    hbt_core {q1_array q2_array re_array cn_array}
    bias_core {mb_array mt_array}
}
dict for {core groups} $cores {
    load $core -silent
    foreach group $groups {
        getcell $group child 0 0 parent 0 0
    }
    guard_ring $core [dict get $region_top $core] [dict get $region_bottom $core]
}

load $top_cell -silent
dict for {core groups} $cores {
    getcell $core child 0 0 parent 0 0
}

# Ring metal as vss shapes, for the short check
set extra [expr {($ring_metal - $ring_width) / 2.0}]
dict for {core groups} $cores {
    set x1 [expr {$frame_left - $extra}]
    set x2 [expr {$frame_right + $extra}]
    set y1 [expr {[dict get $region_bottom $core] - $extra}]
    set y2 [expr {[dict get $region_top $core] + $extra}]
    set band [expr {$ring_width + 2.0 * $extra}]
    lappend shapes [list m1 $ground $x1 [expr {$y2 - $band}] $x2 $y2] [list m1 $ground $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list m1 $ground $x1 $y1 [expr {$x1 + $band}] $y2] [list m1 $ground [expr {$x2 - $band}] $y1 $x2 $y2]
}

# Straps between the rings at both sides
set core_names [dict keys $cores]
for {set i 0} {$i < [llength $core_names] - 1} {incr i} {
    set upper [dict get $region_bottom [lindex $core_names $i]]
    set lower [dict get $region_top [lindex $core_names [expr {$i + 1}]]]
    foreach x [list $frame_left [expr {$frame_right - $ring_width}]] {
        paint_rect m1 [list [expr {$x - $extra}] $lower [expr {$x + $ring_width + $extra}] $upper]
    }
}

# Who carries a terminal's current on its DC path: the instance, or nobody for the terminals of
# capacitors and gates. The stubs of a transistor's fingers share its current, an inner one
# serving two fingers, so their elements are summed per instance and listed after the loop.
set finger_groups [dict create]
set riser_pairs [dict create]
set instance_spans [dict create]

proc carrier_of {instance key} {
    global devices
    if {![dict exists $devices $instance]} { return "" }
    set model [dict get [device $instance] model]
    if {$model eq "cap_cmim"} { return "" }
    if {$model eq "sg13_hv_nmos" && $key eq "g"} { return "" }
    return $instance
}

proc finger_share {instance} {
    if {[dict get [device $instance] model] ne "sg13_hv_nmos"} { return 1.0 }
    return [expr {max(1.0, [param $instance ng 1] / 2.0)}]
}

# Stubs from terminals to their tracks
set track_spans [dict create]
set stub_centres [dict create]
set ring_ties {}
dict for {name row} $rows {
    set origin [dict get $row_y $name]
    foreach found [row_terminals $row] {
        set slot [dict get $found slot]
        set term [dict get $found term]
        set net [dict get $found net]
        set side [dict get $found side]
        set layer [dict get $term layer]
        set rect [place_rect [dict get $term rect] [dict get $slot orient] [dict get $slot x] $origin]
        lassign $rect x1 y1 x2 y2
        set stub [dict get $term stub]
        if {$stub > 0 && $stub < $x2 - $x1} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - $stub / 2.0}]
            set x2 [expr {$middle + $stub / 2.0}]
        }
        if {$side eq "ring"} {
            lappend ring_ties [list $slot $term $rect]
            continue
        }
        set instance [dict get $slot instance]
        set key_name [dict get $found key]
        set carries [carrier_of $instance $key_name]
        set inner [expr {($y1 + $y2) / 2.0}]
        # A collector's landings are listed with its pair of risers, after the loop
        set landing_carries [expr {[string match c_* $key_name] ? "" : $carries}]
        foreach landing [dict get $term landing] {
            if {$landing_carries eq ""} {
                set cuts [wire $landing $net [list $x1 $y1 $x2 $y2]]
            } else {
                via_on_path $landing $net [list $x1 $y1 $x2 $y2] $carries "$instance $key_name landing"
            }
        }

        # Each RLA rises on its own Metal2 strap to the vdd strap, with the via stack under it
        if {$net eq "vdd"} {
            lassign [dict get $strap_bands vdd] band_low band_high
            wire $layer $net [list $x1 $inner $x2 $band_high]
            track_on_path $net $layer [list $x1 $inner $x2 $band_high] $carries "$instance Metal2 strap up to the vdd strap"
            stack_up $net [list $x1 $band_low $x2 $band_high] $layer m6 $carries "$instance stack onto the vdd strap"
            continue
        }

        set channel [channel_beside $name $side]
        set track [track_of $channel $net]
        set outer [expr {$side eq "top" ? [dict get $track y2] : [dict get $track y1]}]
        set where "$instance $key_name stub to $channel track"
        dict lappend instance_spans [list $channel $net $instance] $x1 $x2
        wire $layer $net [list $x1 $inner $x2 $outer]
        if {$carries ne "" && [string match sd* $key_name]} {
            set cuts [wire via1 $net [list $x1 [dict get $track y1] $x2 [dict get $track y2]]]
            set group [list $instance $net $channel]
            if {![dict exists $finger_groups $group]} { dict set finger_groups $group [list [expr {$x2 - $x1}] $cuts] }
        } elseif {$carries ne "" && [string match c_* $key_name]} {
            # The collector risers at the two ends of the bar, alike, each carry half the unit's current
            set onto [list $x1 [dict get $track y1] $x2 [dict get $track y2]]
            set arrays [stack_up $net $onto $layer [track_layer $channel $net]]
            dict set riser_pairs [list $instance $net $channel] [list [expr {$x2 - $x1}] $cuts $arrays [dict get $term landing]]
        } else {
            if {$carries ne ""} {
                track_on_path $net $layer [list $x1 $inner $x2 $outer] $carries $where
            }
            if {[track_layer $channel $net] eq "m6"} {
                stack_up $net [list $x1 [dict get $track y1] $x2 [dict get $track y2]] $layer m6 $carries "$where, its stack"
            } else {
                via_stack $layer $net $x1 $x2 $track $carries "$where, its vias"
            }
        }
        set key [list $channel $net]
        dict lappend stub_centres $key [expr {($x1 + $x2) / 2.0}]
        # A TopMetal1 track runs on past its last stub, round that stub's TopVia1 (TV1.d)
        if {[track_layer $channel $net] eq "m6"} {
            set x1 [expr {$x1 - $top_track_overhang}]
            set x2 [expr {$x2 + $top_track_overhang}]
        }
        if {[dict exists $track_spans $key]} {
            lassign [dict get $track_spans $key] low high
            dict set track_spans $key [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
        } else {
            dict set track_spans $key [list $x1 $x2]
        }
    }
}

dict for {group entry} $riser_pairs {
    lassign $group instance net channel
    lassign $entry width cuts arrays landing
    set where "$instance collector risers to $channel track, two alike each carrying half"
    foreach type $landing { on_path vias $net $type [expr {2 * $cuts}] $instance "$where, their landing $type" }
    on_path track $net m3 [expr {2.0 * $width}] $instance $where
    foreach {type count} $arrays { on_path vias $net $type [expr {2 * $count}] $instance "$where, their $type onto the track" }
}

dict for {group entry} $finger_groups {
    lassign $group instance net channel
    lassign $entry width cuts
    set share [finger_share $instance]
    set where "$instance stubs of [format %.2f $width] um on $net to $channel track"
    if {$share > 1} {
        append where ", an inner one carrying 1/[format %g $share] of its current"
    }
    on_path track $net m1 [expr {$width * $share}] $instance $where
    on_path vias $net via1 [expr {int(floor($cuts * $share))}] $instance "$where, their vias"
}

# Dummy terminals straight out to the side of the ring: the bars on Metal1, the emitter plate
# on Metal2 with a Via1 array on the ring
foreach tie $ring_ties {
    lassign $tie slot term rect
    lassign $rect x1 y1 x2 y2
    if {[dict get $slot x] < 0} {
        set band [list $frame_left [expr {$frame_left + $ring_width}]]
        set reach [list $frame_left $x2]
    } else {
        set band [list [expr {$frame_right - $ring_width}] $frame_right]
        set reach [list $x1 $frame_right]
    }
    if {[dict get $term layer] eq "m1" || [dict get $term landing] eq "via1"} {
        wire m1 $ground [list [lindex $reach 0] $y1 [lindex $reach 1] $y2]
    } else {
        wire m2 $ground [list [lindex $reach 0] $y1 [lindex $reach 1] $y2]
        wire via1 $ground [list [lindex $band 0] $y1 [lindex $band 1] $y2]
    }
}

# The tail tracks run the width of the core, out to the risers beyond the ring
dict for {channel net} $tail_channels {
    dict set track_spans [list $channel $net] [list $frame_left $frame_right]
}

# Emitter straps and RE contacts of each Q2 unit. Distances run from the column's edge at the
# row outwards, so one drawing serves the columns above and below their rows.
set emitter_labels {}
foreach column $columns {
    set net [dict get $column nets e]
    set tail [dict get $column nets s]
    set centre [dict get $column centre]
    set centres [dict get $column centres]
    set count [dict get $column count]
    set sign [dict get $column sign]
    set start [dict get $column start]
    set track [dict get $column track]
    lassign [dict get [dict get $column template] terminals 1 rect] tx1 near tx2 far
    set pad [expr {$tx2 - $tx1}]
    set half_pad [expr {$pad / 2.0}]
    set via_half [expr {$half_pad - 0.1}]
    lassign [dict get [dict get $column template] outline] ox1 oy1 ox2 oy2
    set bar_inner [expr {$ox2 + $column_bar_gap}]
    set bar_outer [expr {$bar_inner + $column_bar_width}]
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set track_near [expr {$sign > 0 ? [dict get $track y1] : [dict get $track y2]}]
    # Only part way onto the wide tail track, since neighbouring strips side by side over its
    # whole width would need the wide-metal spacing of Metal1 (M1.f)
    set track_far [expr {$track_near + $sign * min($tail_landing, [dict get $track y2] - [dict get $track y1])}]

    # Tail bars down both sides, the strip over the first segment's inner contact, and the
    # strip from the last segment's outer contact onto the tail track
    set resistor [dict get $column resistor]
    set inner_edge [expr {$first - $sign * $far}]
    foreach side {-1 1} {
        wire m1 $tail [normal [expr {$centre + $side * $bar_inner}] $inner_edge [expr {$centre + $side * $bar_outer}] $track_far]
    }
    on_path track $tail m1 [expr {2.0 * $column_bar_width}] $resistor "$resistor tail bars, two alike each carrying half"
    wire m1 $tail [normal [expr {$centre - $bar_outer}] [expr {$first - $sign * $near}] [expr {$centre + $bar_outer}] $inner_edge]
    on_path track $tail m1 [expr {2.0 * $count * ($far - $near)}] $resistor \
        "$resistor strip from its first segment to the tail bars, which carries a share of 1/[expr {2 * $count}] on each side"
    wire m1 $tail [normal [expr {$centre - $bar_outer}] [expr {$last + $sign * $near}] [expr {$centre + $bar_outer}] $track_far]
    on_path track $tail m1 [expr {2.0 * $bar_outer}] $resistor "$resistor strip from its last segment to the tail track"
    via_on_path via1 $tail [normal [expr {$centre - $bar_outer}] $track_near [expr {$centre + $bar_outer}] $track_far] $resistor \
        "$resistor tail strip onto the tail track"

    # Contact rows between neighbours: emitter pairs get the via arrays, tail pairs the bars
    set farthest_via ""
    for {set i 0} {$i < $count - 1} {incr i} {
        set lower [expr {min([lindex $centres $i], [lindex $centres [expr {$i + 1}]])}]
        set upper [expr {max([lindex $centres $i], [lindex $centres [expr {$i + 1}]])}]
        if {$i % 2 == 0} {
            wire m1 $net [list [expr {$centre - $half_pad}] [expr {$lower + $near}] [expr {$centre + $half_pad}] [expr {$upper - $near}]]
            # Three rows of cuts at most, since larger Via1 arrays need wider spacing (V1.b1)
            set middle [expr {($upper + $lower) / 2.0}]
            set via [list [expr {$centre - $via_half}] [expr {$middle - 0.565}] [expr {$centre + $via_half}] [expr {$middle + 0.565}]]
            set emitter_cuts [wire via1 $net $via]
            wire via2 $net $via
            # The generator's own Metal2 strips on the contact rows are joined into one plate,
            # which also keeps the via pads out of their notch
            wire m2 $net [list [expr {$centre - $half_pad}] [expr {$lower + $near - 0.04}] [expr {$centre + $half_pad}] [expr {$upper - $near + 0.04}]]
            set farthest_via $via
        } else {
            set plate [list [expr {$centre - $bar_outer}] [expr {$lower + $near}] [expr {$centre + $bar_outer}] [expr {$upper - $near}]]
            wire m1 $tail $plate
            set plate_height [expr {[lindex $plate 3] - [lindex $plate 1]}]
        }
    }

    # Each emitter pair and each tail pair serves two of the count segments, which share the
    # unit's current alike, so each group is listed at its share
    set pairs [expr {$count / 2}]
    foreach type {via1 via2} {
        on_path vias $net $type [expr {$emitter_cuts * $pairs}] net "$resistor emitter $type arrays, $pairs alike each serving two segments and carrying 1/$pairs"
    }
    on_path track $net m1 [expr {2.0 * $half_pad * $pairs}] net "$resistor emitter pads, $pairs alike each serving two segments and carrying 1/$pairs"
    if {$pairs > 1} {
        on_path track $tail m1 [expr {$plate_height * $count}] $resistor \
            "$resistor tail plates between segments, each carrying a share of 1/$count to each tail bar"
    }

    # Strap over the column, and from the column's edge over the collector bar to the emitter
    # plate, between the collector risers
    lassign [dict get $column plate] px1 py1 px2 py2
    lassign [dict get $column window] wx1 wx2
    set reach [expr {$sign > 0 ? [lindex $farthest_via 3] : [lindex $farthest_via 1]}]
    wire m3 $net [normal [expr {$centre - $via_half}] $start [expr {$centre + $via_half}] $reach]
    on_path track $net m3 [expr {2.0 * $via_half}] net "$resistor emitter strap over its column"
    set plate_edge [expr {$sign > 0 ? $py1 : $py2}]
    wire m3 $net [normal $wx1 $plate_edge $wx2 $start]
    on_path track $net m3 [expr {$wx2 - $wx1}] net "[dict get $column instance] emitter neck to its strap"
    via_on_path via2 $net [list [expr {$wx1 + 0.1}] $py1 [expr {$wx2 - 0.1}] $py2] net "[dict get $column instance] emitter plate via2 array"
    set middle_x [expr {($px1 + $px2) / 2.0}]
    set middle_y [expr {($py1 + $py2) / 2.0}]
    lappend emitter_labels [list $net [list $middle_x $middle_y $middle_x $middle_y]]
}

# Vertical connections between channels. The nets of one half run on spines just off the
# centre line, mirrored for the other half, which keeps the path from the HBT rows to the
# resistor rows short. Shared nets use Metal3 risers outside the rings. The tap and the output
# carry the whole half's current and run on TopMetal1, far above the rows they cross, the rest
# on Metal4.
set spine_width 2.0
set spine_gap 1.0
set spine_step 0.25
set spine_tries 400
set spine_order {inp outp b2p tp}
set top_spines [dict create tp 2.5 tn 2.5 outp 2.5 outn 2.5]

# The outputs leave at the bottom edge on TopMetal2, from a TopVia2 pad on the spine below the
# Q2 channel, and the inputs at the top edge on their Metal4 spines
set output_drop 3.0
set output_width 2.5
set output_nets {outp outn}
set input_nets {inp inn}

proc spine_layer {net} {
    global top_spines
    return [expr {[dict exists $top_spines $net] ? "m6" : "m4"}]
}

proc spine_width_of {net} {
    global top_spines spine_width
    if {[dict exists $top_spines $net]} { return [dict get $top_spines $net] }
    return $spine_width
}

set net_channels [dict create]
foreach track $tracks { dict lappend net_channels [dict get $track net] [dict get $track channel] }
set half_nets {}
set risers {}
set left_edge [expr {$frame_left - $extra - $riser_margin}]
set right_edge [expr {$frame_right + $extra + $riser_margin}]
foreach net [lsort [dict keys $net_channels]] {
    if {$net eq $ground || [llength [dict get $net_channels $net]] < 2} continue
    if {[net_side $net] eq "P"} {
        lappend half_nets $net
        continue
    }
    if {[net_side $net] eq "N"} continue
    set width [expr {$net eq "vdd" ? $supply_riser_width : $net eq $tail_net ? $tail_riser_width : $riser_width}]
    lappend risers [dict create net $net x1 [expr {$left_edge - $width}] x2 $left_edge]
    set left_edge [expr {$left_edge - $width - $riser_gap}]
    lappend risers [dict create net $net x1 $right_edge x2 [expr {$right_edge + $width}]]
    set right_edge [expr {$right_edge + $width + $riser_gap}]
}

# Neutralisation capacitors beside the channel that Q2's bases and collectors share, XCNP over
# the upper row and XCNN under the lower one, a half turn apart, each with its terminals dropped
# straight onto their tracks: the top plate onto its TopMetal1 output track, the bottom plate
# through a via stack onto its base track. The pair moves outwards from the centre until its
# via stacks clear the collector risers.
set cn_tries 200
set cn_step 0.25

proc cn_shapes {instance orient x y} {
    global shapes
    set slot [cap_slot $instance $orient]
    set template [dict get $slot template]
    set found {}
    set outline [place_rect [dict get $template outline] $orient $x $y]
    lappend found [list m5 [dict get $slot nets minus] {*}$outline] [list m6 [dict get $slot nets plus] {*}$outline]
    set stubs {}
    dict for {key term} [dict get $template terminals] {
        set net [dict get $slot nets $key]
        lassign [place_rect [dict get $term rect] $orient $x $y] x1 y1 x2 y2
        set stub [dict get $term stub]
        if {$stub < $x2 - $x1} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - $stub / 2.0}]
            set x2 [expr {$middle + $stub / 2.0}]
        }
        set track [track_of hbt_q2 $net]
        set inner [expr {($y1 + $y2) / 2.0}]
        set middle [expr {([dict get $track y1] + [dict get $track y2]) / 2.0}]
        set layer [dict get $term layer]
        set rects [list [normal $x1 $inner $x2 $middle]]
        lappend stubs [list $layer $net $x1 $x2 $rects $track]
        foreach rect $rects { lappend found [list $layer $net {*}$rect] }
        if {$layer ne [track_layer hbt_q2 $net]} {
            foreach pad {m3 m4} { lappend found [list $pad $net $x1 [dict get $track y1] $x2 [dict get $track y2]] }
        }
    }
    return [dict create slot $slot shapes $found stubs $stubs]
}

proc cn_clear {trial} {
    global shapes
    foreach shape $shapes {
        foreach mine $trial {
            if {[lindex $shape 0] eq [lindex $mine 0] && [lindex $shape 1] ne [lindex $mine 1] && ![apart $shape $mine]} {
                return 0
            }
        }
    }
    return 1
}

if {[dict exists $devices XCNP]} {
    set cn_channel_tracks [lmap net [dict get $channel_nets hbt_q2] {track_of hbt_q2 $net}]
    lassign [dict get [cmim_template [microns [param XCNP w]] [microns [param XCNP l]]] outline] - - cn_half_width cn_half_height
    set cn_above [expr {[dict get [lindex $cn_channel_tracks 0] y2] + $channel_clearance + $cn_half_height}]
    set cn_below [expr {[dict get [lindex $cn_channel_tracks end] y1] - $channel_clearance - $cn_half_height}]
    set placed ""
    for {set try 0} {$try < $cn_tries && $placed eq ""} {incr try} {
        set x [on_grid [expr {$cn_half_width + 0.6 + $try * $cn_step}]]
        set left [cn_shapes XCNP v [expr {-$x}] $cn_above]
        set right [cn_shapes XCNN h $x $cn_below]
        set trial [concat [dict get $left shapes] [dict get $right shapes]]
        if {[cn_clear $trial]} { set placed [list [list $left [expr {-$x}] $cn_above v] [list $right $x $cn_below h]] }
    }
    if {$placed eq ""} { error "no place for XCNP and XCNN within [expr {$cn_tries * $cn_step}] um of the centre line" }

    load cn_array -silent
    foreach entry $placed {
        lassign $entry cap x y orient
        set slot [dict get $cap slot]
        getcell [dict get $slot template cell] $orient child 0 0 parent ${x}um ${y}um
        identify [dict get $slot instance]
    }
    load $top_cell -silent
    foreach entry $placed {
        lassign $entry cap x y orient
        lassign [dict get $cap shapes] bottom_plate top_plate
        lappend shapes $bottom_plate $top_plate
        foreach stub [dict get $cap stubs] {
            lassign $stub layer net x1 x2 rects track
            foreach rect $rects { wire $layer $net $rect }
            if {$layer ne [track_layer hbt_q2 $net]} { via_stack $layer $net $x1 $x2 $track }
            set key [list hbt_q2 $net]
            lassign [dict get $track_spans $key] low high
            dict set track_spans $key [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
        }
    }
}

# The spines of the ports reach down as far as their mirror's, so that both pins are alike
proc spine_extent {net} {
    global output_nets input_nets output_drop block_top
    lassign [track_extent $net] low high
    if {$net in $output_nets || $net in $input_nets} {
        set mirror [expr {[string match *p $net] ? [regsub {p$} $net n] : [regsub {n$} $net p]}]
        set low [expr {min($low, [lindex [track_extent $mirror] 0])}]
    }
    if {$net in $output_nets} { set low [expr {$low - $output_drop}] }
    if {$net in $input_nets} { set high $block_top }
    return [list $low $high]
}

# A spine's place must let its landing pads clear every other net's metal in the channels where
# it lands (Q1's emitter stubs, Q2's emitter necks), and its length clear every other net's metal
# on its layer (the MIM capacitors and their via stacks). Places are tried from the centre line
# outwards, the p net at -x and its n net at +x.
proc spine_clear {net x planned} {
    global shapes tracks track_spans spine_gap top_spine_gap
    set width [spine_width_of $net]
    set layer [spine_layer $net]
    set left [expr {$x - $width / 2.0}]
    set right [expr {$x + $width / 2.0}]
    set pads [expr {$layer eq "m6" ? {m3 m4 m5} : {m3}}]
    set trial {}
    foreach track $tracks {
        if {[dict get $track net] ne $net || [track_layer [dict get $track channel] $net] eq "m6"} continue
        foreach pad $pads {
            lappend trial [list $pad $net $left [dict get $track y1] $right [dict get $track y2]]
        }
    }
    lassign [spine_extent $net] low high
    lappend trial [list $layer $net $left $low $right $high]
    foreach shape $shapes {
        foreach mine $trial {
            set spacing [expr {[lindex $mine 0] eq "m6" ? $top_spine_gap : 0.25}]
            if {[lindex $shape 0] eq [lindex $mine 0] && [lindex $shape 1] ne $net && ![apart_by $shape $mine $spacing]} {
                return ""
            }
        }
    }

    # A TopMetal1 spine crosses no other net's TopMetal1 track
    if {$layer eq "m6"} {
        foreach track $tracks {
            set other [dict get $track net]
            set channel [dict get $track channel]
            if {$other eq $net || [track_layer $channel $other] ne "m6"} continue
            lassign [dict get $track_spans [list $channel $other]] x1 x2
            set rect [list m6 $other $x1 [dict get $track y1] $x2 [dict get $track y2]]
            foreach mine $trial {
                if {[lindex $mine 0] eq "m6" && ![apart_by $rect $mine $top_spine_gap]} { return "" }
            }
        }
    }

    # A landing pad also stands clear of the net's own Metal3 (Q1's emitter stubs), since a narrow
    # gap between them is a notch (M3.b) and two Via2 arrays over each other break V2.b
    foreach shape $shapes {
        foreach mine $trial {
            if {[lindex $mine 0] eq "m3" && [lindex $shape 0] eq "m3" && [lindex $shape 1] eq $net && ![apart $shape $mine]} {
                return ""
            }
        }
    }

    # A Metal4 spine keeps off another net's Metal3 along its length, such as the emitter straps,
    # which it would couple to the whole height of their RE columns
    if {$layer eq "m4"} {
        set length [list m3 $net $left $low $right $high]
        foreach shape $shapes {
            if {[lindex $shape 0] eq "m3" && [lindex $shape 1] ne $net && ![apart $shape $length]} {
                return ""
            }
        }
    }

    # Spines of other nets keep a wider gap, because a spine of the output beside one of the
    # input couples them along its whole length
    foreach shape $planned {
        foreach mine $trial {
            if {[lindex $shape 0] eq [lindex $mine 0] && [lindex $shape 1] ne $net} {
                set gap [expr {[lindex $mine 0] eq "m6" ? $top_spine_gap : $spine_gap}]
                if {![apart_by $shape $mine $gap]} { return "" }
            }
        }
    }
    return $trial
}

proc apart_by {a b spacing} {
    lassign $a layer_a net_a ax1 ay1 ax2 ay2
    lassign $b layer_b net_b bx1 by1 bx2 by2
    return [expr {$ax2 + $spacing <= $bx1 || $bx2 + $spacing <= $ax1 ||
                  $ay2 + $spacing <= $by1 || $by2 + $spacing <= $ay1}]
}

set block_top [lindex [dict get $strap_bands vdd] 1]
set block_bottom [lindex [dict get $strap_bands vss] 0]
set ordered [concat [lmap base $spine_order {expr {$base in $half_nets ? $base : [continue]}}] \
    [lmap net $half_nets {expr {$net in $spine_order ? [continue] : $net}}]]
set spines {}
set planned {}
foreach net $ordered {
    set mirror [regsub {p$} $net n]
    set width [spine_width_of $net]
    set placed 0
    for {set try 0} {$try < $spine_tries && !$placed} {incr try} {
        set x [expr {$width / 2.0 + ([spine_layer $net] eq "m6" ? $top_spine_gap / 2.0 : 0.5) + $try * $spine_step}]
        set own [spine_clear $net [expr {-$x}] $planned]
        set other [spine_clear $mirror $x $planned]
        if {$own ne "" && $other ne ""} {
            dict set spines $net [list [expr {-$x - $width / 2.0}] [expr {-$x + $width / 2.0}]]
            dict set spines $mirror [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
            lappend planned {*}$own {*}$other
            set placed 1
        }
    }
    if {!$placed} { error "no place for the spines of $net and $mirror within [expr {$spine_tries * $spine_step}] um of the centre line" }
}

# Tracks, stretched to their spines and risers. A vss track is drawn as one piece under each
# transistor's stubs, each with its own via stack up to the vss strap, so that no piece carries
# another transistor's current.
foreach track $tracks {
    set net [dict get $track net]
    set channel [dict get $track channel]
    set y1 [dict get $track y1]
    set y2 [dict get $track y2]
    if {$net eq $ground} {
        dict for {key span} $instance_spans {
            lassign $key piece_channel piece_net instance
            if {$piece_channel ne $channel || $piece_net ne $net} continue
            set low [tcl::mathfunc::min {*}$span]
            set high [tcl::mathfunc::max {*}$span]
            set middle [expr {($low + $high) / 2.0}]
            set half [expr {max(($high - $low) / 2.0, $piece_least / 2.0)}]
            set rect [list [expr {$middle - $half}] $y1 [expr {$middle + $half}] $y2]
            wire m2 $net $rect
            track_on_path $net m2 $rect $instance "$instance piece of the $channel vss track" y
            stack_up $net $rect m2 m6 $instance "$instance stack from the $channel vss track to the vss strap"
        }
        continue
    }
    lassign [dict get $track_spans [list $channel $net]] x1 x2
    set layer [track_layer $channel $net]
    if {[dict exists $spines $net]} {
        lassign [dict get $spines $net] left right
        set x1 [expr {min($x1, $left)}]
        set x2 [expr {max($x2, $right)}]
        stack_up $net [list $left $y1 $right $y2] $layer [spine_layer $net] net "$channel $net track onto its spine"
    }
    foreach riser $risers {
        if {[dict get $riser net] ne $net} continue
        set x1 [expr {min($x1, [dict get $riser x1])}]
        set x2 [expr {max($x2, [dict get $riser x2])}]
        via_on_path via2 $net [list [dict get $riser x1] $y1 [dict get $riser x2] $y2] net "$channel $net track onto its riser"
    }
    wire $layer $net [list $x1 $y1 $x2 $y2]
    track_on_path $net $layer [list $x1 $y1 $x2 $y2] net "$channel $net track" y
}

dict for {net span} $spines {
    lassign [spine_extent $net] low high
    set rect [list [lindex $span 0] $low [lindex $span 1] $high]
    wire [spine_layer $net] $net $rect
    track_on_path $net [spine_layer $net] $rect net "$net spine"
}
foreach riser $risers {
    lassign [track_extent [dict get $riser net]] low high
    wire m3 [dict get $riser net] [list [dict get $riser x1] $low [dict get $riser x2] $high]
    track_on_path [dict get $riser net] m3 [list [dict get $riser x1] $low [dict get $riser x2] $high] net \
        "[dict get $riser net] riser at x [format %.1f [dict get $riser x1]]"
}

# Contact and via rows of the rppd heads, which the kit's generator draws with one row of each
# across the head. A segmented RE shares its current alike over its segments.
foreach name [dict keys $devices] {
    if {[dict get [device $name] model] ne "rppd"} continue
    set width [microns [param $name w]]
    set share 1
    foreach column $columns {
        if {[dict get $column resistor] eq $name} { set share [dict get $column count] }
    }
    set segment [expr {$width / $share}]
    set contact_row [list [expr {-$segment / 2.0 + 0.07}] 0 [expr {$segment / 2.0 - 0.07}] 0.16]
    set via_row [list [expr {-$segment / 2.0 + 0.07}] 0 [expr {$segment / 2.0 - 0.07}] 0.2]
    set segments [expr {$share > 1 ? ", $share segments alike each carrying 1/$share" : ""}]
    set heavy [expr {$name in $heavy_resistors}]
    foreach index {0 1} {
        set net [node $name $index]
        on_path contacts $net contact [expr {[cut_count contact $contact_row] * $share}] $name "$name head on $net$segments"
        if {!$heavy} {
            on_path vias $net via1 [expr {[cut_count via1 $via_row] * $share}] $name "$name head via1 row on $net$segments"
        }
    }
}

# Block outline, mirrored about the centre line, with the supply straps along its top and
# bottom edges. The left edge is kept free for the trim pins.
set edge_margin 1.0
select top cell
lassign [box values] drawn_left - drawn_right -
set block_right [on_grid [expr {max(-$drawn_left, $drawn_right) + $edge_margin}]]
set block_left [expr {-$block_right}]

lassign [dict get $strap_bands vdd] band_low band_high
set vdd_strap [list $block_left $band_low $block_right $band_high]
wire m6 vdd $vdd_strap
track_on_path vdd m6 $vdd_strap net "vdd strap along the top edge" y

# The vss strap along the bottom edge, and TopMetal1 rails over the vss tracks of the bias rows,
# onto which their stacks land. The lower rail joins the strap over the bias ring, the upper one
# by legs at both sides. TopMetal1 wider than 30 um would need slits (Slt.c.TM1), so the rest
# stays apart.
lassign [dict get $strap_bands vss] band_low band_high
set vss_strap [list $block_left $band_low $block_right $band_high]
wire m6 $ground $vss_strap
track_on_path $ground m6 $vss_strap net "vss strap along the bottom edge" y
set rail_top $band_high
foreach channel {bias_mid bias_bottom} {
    set track [track_of $channel $ground]
    set rail [list $block_left [dict get $track y1] $block_right [dict get $track y2]]
    wire m6 $ground $rail
    track_on_path $ground m6 $rail net "vss rail over the $channel vss track" y
    set rail_top [expr {max($rail_top, [dict get $track y2])}]
}
set joint [list $frame_left $band_high $frame_right [dict get [track_of bias_bottom $ground] y1]]
wire m6 $ground $joint
track_on_path $ground m6 $joint net "vss joint from the bias_bottom rail down to the strap"
foreach x1 [list $block_left [expr {$block_right - $supply_leg_width}]] side {left right} {
    set leg [list $x1 $band_low [expr {$x1 + $supply_leg_width}] $rail_top]
    wire m6 $ground $leg
    track_on_path $ground m6 $leg net "vss leg at the $side side, from the rails to the strap"
}

# Guard rings, tied to the vss joint through the bias ring's bottom side. They carry no DC.
set ring_low [expr {[dict get $region_bottom bias_core] - $extra}]
stack_up $ground [list $frame_left $ring_low $frame_right [expr {$ring_low + $ring_metal}]] m1 m6

# Tie strips: Activ in pSD from one side of the ring to the other, whose diffusion joins the ring's.
# Each Metal1 wire of another net across the strip splits its Metal1 into pieces, with contacts
# under each piece and a Metal2 jumper over the crossing, so that the whole strip is joined to the
# ring on metal. It carries no DC.
dict for {name band} $tie_bands {
    lassign $band y1 y2
    paint_rect psd [list $frame_left $y1 $frame_right $y2]
    set crossings {}
    foreach shape $shapes {
        lassign $shape layer net sx1 sy1 sx2 sy2
        if {$layer ne "m1" || $net eq $ground} continue
        if {$sy2 + $tie_gap <= $y1 || $sy1 - $tie_gap >= $y2 || $sx2 <= $frame_left || $sx1 >= $frame_right} continue
        lappend crossings [list [expr {$sx1 - $tie_gap}] [expr {$sx2 + $tie_gap}]]
    }
    set pieces {}
    set start $frame_left
    foreach crossing [lsort -real -index 0 $crossings] {
        lassign $crossing low high
        if {$low > $start} { lappend pieces [list $start $low] }
        set start [expr {max($start, $high)}]
    }
    lappend pieces [list $start $frame_right]
    set inset 0.2
    foreach piece $pieces {
        lassign $piece px1 px2
        if {$px2 - $px1 < 2.0 * $tie_landing} { error "tie strip $name: a piece of [format %.2f [expr {$px2 - $px1}]] um between crossings has no room for its jumpers" }
        wire m1 $ground [list $px1 $y1 $px2 $y2]
        # The contacts keep off the ring's own, which Magic would otherwise join into bars
        set cx1 [expr {max($px1, $frame_left + $ring_width) + $inset}]
        set cx2 [expr {min($px2, $frame_right - $ring_width) - $inset}]
        paint_rect psc [list $cx1 [expr {$y1 + $inset}] $cx2 [expr {$y2 - $inset}]]
    }
    for {set i 1} {$i < [llength $pieces]} {incr i} {
        set left [lindex $pieces [expr {$i - 1}] 1]
        set right [lindex $pieces $i 0]
        wire via1 $ground [list [expr {$left - $tie_landing}] $y1 $left $y2]
        wire via1 $ground [list $right $y1 [expr {$right + $tie_landing}] $y2]
        wire m2 $ground [list [expr {$left - $tie_landing}] $y1 [expr {$right + $tie_landing}] $y2]
    }
}

# Output pins: TopVia2 on the spine's lower end, TopMetal2 down to the bottom edge
set pin_length 2.0
foreach net $output_nets {
    lassign [dict get $spines $net] left right
    lassign [spine_extent $net] low high
    set centre [expr {($left + $right) / 2.0}]
    set half [expr {$output_width / 2.0}]
    wire via6 $net [list $left $low $right [expr {$low + $output_width}]]
    wire m7 $net [list [expr {$centre - $half}] $block_bottom [expr {$centre + $half}] [expr {$low + $output_width}]]
    port_label $net m7 [list [expr {$centre - $half}] $block_bottom [expr {$centre + $half}] [expr {$block_bottom + $pin_length}]]
}

# Input pins at the top of their spines. Magic's abstract takes a pin's Metal4 down to the first
# via, which would stop at tracks of different heights, so a Via3 pad closes both pins alike.
foreach net $input_nets {
    lassign [dict get $spines $net] left right
    set pin_end [expr {$block_top - $pin_length}]
    wire via3 $net [list $left [expr {$pin_end - 0.6}] $right $pin_end]
    port_label $net m4 [list $left $pin_end $right $block_top]
}

# ibias leaves at the right edge on Metal4, from the middle of its right riser
foreach riser $risers {
    if {[dict get $riser net] ne "ibias" || [dict get $riser x1] < 0} continue
    lassign [track_extent ibias] low high
    set middle [on_grid [expr {($low + $high) / 2.0}]]
    set rect [list [dict get $riser x1] [expr {$middle - $pin_length / 2.0}] [dict get $riser x2] [expr {$middle + $pin_length / 2.0}]]
    wire via3 ibias $rect
    wire m4 ibias [list [dict get $riser x1] [lindex $rect 1] $block_right [lindex $rect 3]]
    port_label ibias m4 [list [expr {$block_right - $pin_length}] [lindex $rect 1] $block_right [lindex $rect 3]]
}

port_label vdd m6 $vdd_strap
port_label $ground m6 $vss_strap

check_shorts

# Labels
# RC extraction ties every npn13G2 terminal of a net to the net's own node, which lies at its label.
# The inner nets that join HBTs, and the ports too, are therefore also labelled on the track that
# joins the HBT terminals, at the centre of those terminals, so that the tie stands where the
# devices are and the two halves mirror each other. The tail node is labelled on the centre line
# of the lower tail track.
foreach {channel nets} {
    hbt_mid {inp inn}
    hbt_q2 {outp outn}
    hbt_q2 {b2p b2n}
    hbt_top {tp tn}
    bias_mid {ibias}
} {
    foreach net $nets {
        track_label $channel $net 0 [track_layer $channel $net]
    }
}
foreach entry $emitter_labels {
    net_label {*}[linsert $entry 1 m3]
}
set middle [expr {([dict get [track_of tail_lower $tail_net] y1] + [dict get [track_of tail_lower $tail_net] y2]) / 2.0}]
net_label $tail_net m2 [list -0.5 $middle 0.5 $middle]

# Placement boundary on the kit's prBoundary layer, which Magic writes from the cell's fixed
# box, given here in the current units
property FIXED_BBOX [list $block_left $block_bottom $block_right $block_top]

# Output
puts "darlington_amp: [format %.2f [expr {$block_right - $block_left}]] x [format %.2f [expr {$block_top - $block_bottom}]] um"
gds write "$build_dir/$top_cell.gds"

# Abstract view
lef write "$build_dir/$top_cell.lef" -hide

# Elements on DC paths
write_paths "$build_dir/$top_cell.paths" [join {
    "# darlington_amp elements on DC paths, written by layout/darlington_amp_tail.tcl"
    "# KIND NET LAYER SIZE CARRIES WHERE: SIZE is a track's width in um or an array's cut count,"
    "# CARRIES is net for the net's whole current or the one instance whose terminal current it carries."
    "# Alike elements that share one instance's current are listed once, at the size of the most loaded"
    "# one divided by its share of that current, which WHERE gives."
    "# The contacts and vias inside the kit's npn13G2 cells are the kit's device design and are not listed."
    "# Not listed either, as they carry no DC: capacitor and gate stubs, the dummies tied to vss, the guard"
    "# rings, the tie strip and their stack to the vss strap, and the TopMetal2 leads of the outputs down"
    "# to their pins."
} \n]

