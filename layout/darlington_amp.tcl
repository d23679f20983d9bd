# darlington_amp core layout, sized from its schematic netlist at build time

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

set rows [dict create]

dict set rows q1 [npn_row q1 q1_array 1 1.0]
# Q2 is turned over, so its base meets Q1's emitter in one channel and its emitter strap runs
# down to its own RE under the row
dict set rows q2 [npn_row q2 q2_array 2 2.0 v 1]

dict set rows rl [lay_row rl rl_array [with_gap [list \
    [dummy_resistor DUMMY_RL_L XRLAP] \
    [resistor_slot XRLAP 0] [resistor_slot XRLBN 1] [resistor_slot XRLBP 1] [resistor_slot XRLAN 0] \
    [dummy_resistor DUMMY_RL_R XRLAN]] $device_gap]]

set rf_slots [with_gap [list \
    [dummy_resistor DUMMY_RF_L XRF1P] \
    [resistor_slot XRF1P 1] [resistor_slot XRF2N 0] [resistor_slot XRF2P 0] [resistor_slot XRF1N 1] \
    [dummy_resistor DUMMY_RF_R XRF1N]] $device_gap $group_gap]
set rf_slots [concat [with_gap [list [cap_slot XCBP 0]] $group_gap] $rf_slots [with_gap [list [cap_slot XCBN h]] $group_gap]]
dict set rows rf [lay_row rf rf_array $rf_slots]

dict set rows mb [lay_row mb mb_array [with_gap [list [nmos_slot XMBP 0] [nmos_slot XMREF 0] [nmos_slot XMBN h]] $group_gap]]

dict set rows ref [lay_row ref ref_resistor [list [dict replace [resistor_slot XRREF 0 90] sides {1 top 2 top} gap 0]]]

# RE of each Q2 unit: parallel segments stacked under the unit, with the emitter strap on
# Metal3 and Metal1 bars down each side to the ring. The segments face each other in pairs, so
# emitter and ground contact rows alternate and each pair shares one via array.
set column_bar_gap 0.4
set column_bar_width 1.0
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
    return [dict create resistor $resistor count $count template $template pitch $pitch \
        height [expr {$count * $pitch - $column_gap}] \
        nets [dict create e [node $resistor [expr {[node $resistor 0] eq "vss" ? 1 : 0}]]]]
}

# Floorplan from top to bottom: regions in guard rings, rows between routing channels
set plan {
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
    {row q2}
    {channel hbt_bottom}
    {emitter_columns q2}
    {ring_bottom hbt_core}
    {gap}
    {ring_top bias_core}
    {channel bias_top}
    {row mb}
    {channel bias_mid}
    {row ref}
    {channel bias_bottom}
    {ring_bottom bias_core}
}

# Which side of the core each net leaves on: nets of one half on its side, shared nets on both

set net_sides [dict create]
dict for {name entry} $devices {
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
    lassign [lindex $plan [expr {$i - 1}]] before_kind before_name
    lassign [lindex $plan [expr {$i + 1}]] after_kind after_name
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
    dict set channel_nets $name $order
}

proc track_width_of {net} {
    global ground track_width supply_track_width
    if {$net eq $ground || $net eq "vdd"} { return $supply_track_width }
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
set row_y [dict create]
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
        channel {
            set y [expr {$y - $channel_clearance}]
            foreach net [dict get $channel_nets $name] {
                set width [track_width_of $net]
                lappend tracks [dict create channel $name net $net y1 [on_grid [expr {$y - $width}]] y2 [on_grid $y]]
                set y [expr {$y - $width - $track_gap}]
            }
            if {[llength [dict get $channel_nets $name]] > 0} { set y [expr {$y + $track_gap}] }
        }
        emitter_columns {
            set y [expr {$y - $channel_clearance}]
            set column_top $y
            set column_height 0.0
            foreach slot [dict get $rows $name slots] {
                if {[string match DUMMY* [dict get $slot instance]]} continue
                set column [emitter_column [dict get $slot instance] [slot_width $slot]]
                set column_height [expr {max($column_height, [dict get $column height])}]
            }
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

# RE segments of each Q2 unit, centred under its emitter
set columns {}
load re_array -silent
foreach slot [dict get $rows q2 slots] {
    set instance [dict get $slot instance]
    if {[string match DUMMY* $instance]} continue
    set column [emitter_column $instance [slot_width $slot]]
    lassign [place_rect [dict get $slot template plate] [dict get $slot orient] [dict get $slot x] [dict get $row_y q2]] px1 py1 px2 py2
    set centre [on_grid [expr {($px1 + $px2) / 2.0}]]
    lassign [dict get $column template outline] ox1 oy1 ox2 oy2
    set centres {}
    for {set i 0} {$i < [dict get $column count]} {incr i} {
        set middle [on_grid [expr {$column_top - $oy2 - $i * [dict get $column pitch]}]]
        lappend centres $middle
        getcell [dict get $column template cell] child 0 0 parent ${centre}um ${middle}um
        identify [dict get $column resistor]_$i
    }
    lappend columns [dict merge $column [dict create instance $instance centre $centre centres $centres plate [list $px1 $py1 $px2 $py2]]]
}

set cores {
    resistor_core {rl_array rf_array}
    hbt_core {q1_array q2_array re_array}
    bias_core {mb_array ref_resistor}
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
        set channel [channel_beside $name $side]
        set track [track_of $channel $net]
        set inner [expr {($y1 + $y2) / 2.0}]
        set outer [expr {$side eq "top" ? [dict get $track y2] : [dict get $track y1]}]
        if {[dict get $term landing] ne ""} {
            wire [dict get $term landing] $net [list $x1 $y1 $x2 $y2]
        }
        wire $layer $net [list $x1 $inner $x2 $outer]
        via_stack $layer $net $x1 $x2 $track
        set key [list $channel $net]
        dict lappend stub_centres $key [expr {($x1 + $x2) / 2.0}]
        if {[dict exists $track_spans $key]} {
            lassign [dict get $track_spans $key] low high
            dict set track_spans $key [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
        } else {
            dict set track_spans $key [list $x1 $x2]
        }
    }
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
    if {[dict get $term layer] eq "m1"} {
        wire m1 $ground [list [lindex $reach 0] $y1 [lindex $reach 1] $y2]
    } else {
        wire m2 $ground [list [lindex $reach 0] $y1 [lindex $reach 1] $y2]
        wire via1 $ground [list [lindex $band 0] $y1 [lindex $band 1] $y2]
    }
}

# Emitter straps and RE contacts of each Q2 unit
set emitter_labels {}
set ring_band_top [expr {[dict get $region_bottom hbt_core] + $ring_width}]
foreach column $columns {
    set net [dict get $column nets e]
    set centre [dict get $column centre]
    set centres [dict get $column centres]
    set count [dict get $column count]
    lassign [dict get [dict get $column template] terminals 1 rect] tx1 near tx2 far
    set pad [expr {$tx2 - $tx1}]
    set half_pad [expr {$pad / 2.0}]
    set via_half [expr {$half_pad - 0.1}]
    lassign [dict get [dict get $column template] outline] ox1 oy1 ox2 oy2
    set bar_inner [expr {$ox2 + $column_bar_gap}]
    set bar_outer [expr {$bar_inner + $column_bar_width}]
    set lowest_via ""

    # Ground bars down both sides into the ring
    set top_strip [expr {[lindex $centres 0] + $far}]
    foreach sign {-1 1} {
        set inner [expr {$centre + $sign * $bar_inner}]
        set outer [expr {$centre + $sign * $bar_outer}]
        wire m1 $ground [normal $inner $ring_band_top $outer $top_strip]
    }
    wire m1 $ground [list [expr {$centre - $bar_outer}] [expr {[lindex $centres 0] + $near}] [expr {$centre + $bar_outer}] $top_strip]
    set last [lindex $centres end]
    wire m1 $ground [list [expr {$centre - $bar_outer}] $ring_band_top [expr {$centre + $bar_outer}] [expr {$last - $near}]]

    # Contact rows between neighbours: emitter pairs get the via arrays, ground pairs the bars
    for {set i 0} {$i < $count - 1} {incr i} {
        set upper [lindex $centres $i]
        set lower [lindex $centres [expr {$i + 1}]]
        if {$i % 2 == 0} {
            wire m1 $net [list [expr {$centre - $half_pad}] [expr {$lower + $near}] [expr {$centre + $half_pad}] [expr {$upper - $near}]]
            # Three rows of cuts at most, since larger Via1 arrays need wider spacing (V1.b1)
            set middle [expr {($upper + $lower) / 2.0}]
            set via [list [expr {$centre - $via_half}] [expr {$middle - 0.565}] [expr {$centre + $via_half}] [expr {$middle + 0.565}]]
            wire via1 $net $via
            wire via2 $net $via
            # The generator's own Metal2 strips on the contact rows are joined into one plate,
            # which also keeps the via pads out of their notch
            wire m2 $net [list [expr {$centre - $half_pad}] [expr {$lower + $near - 0.04}] [expr {$centre + $half_pad}] [expr {$upper - $near + 0.04}]]
            set lowest_via $via
        } else {
            wire m1 $ground [list [expr {$centre - $bar_outer}] [expr {$lower + $near}] [expr {$centre + $bar_outer}] [expr {$upper - $near}]]
        }
    }

    # Strap from the emitter plate down over the collector and its channel
    lassign [dict get $column plate] px1 py1 px2 py2
    wire via2 $net [dict get $column plate]
    set strap_left [expr {min($px1, $centre - $via_half)}]
    set strap_right [expr {max($px2, $centre + $via_half)}]
    set column_top_edge [expr {[lindex $centres 0] + $far}]
    wire m3 $net [list $strap_left $py1 $strap_right $py2]
    wire m3 $net [list $strap_left [lindex $lowest_via 1] $strap_right $column_top_edge]

    # The strap narrows where it crosses the output tracks and keeps to the plate's outer edge,
    # clear of the collector stub and of the spines, to hold the output's capacitance down. The
    # neck adds about 0.15 ohm to one unit's 5 ohm.
    if {$centre < 0} {
        wire m3 $net [list $strap_left $column_top_edge [expr {$strap_left + $strap_neck}] $py1]
    } else {
        wire m3 $net [list [expr {$strap_right - $strap_neck}] $column_top_edge $strap_right $py1]
    }
    set middle_x [expr {($px1 + $px2) / 2.0}]
    set middle_y [expr {($py1 + $py2) / 2.0}]
    lappend emitter_labels [list $net [list $middle_x $middle_y $middle_x $middle_y]]
}

# Vertical connections between channels. The nets of one half run on Metal4 spines just off the
# centre line, mirrored for the other half, which keeps the path from the HBT rows to the
# resistor rows short. Shared nets use Metal3 risers outside the rings.
set spine_width 2.0
set spine_gap 1.0
set spine_step 0.25
set spine_tries 200
set spine_order {inp outp b2p tp}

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
    set width [expr {$net eq "vdd" ? $supply_riser_width : $riser_width}]
    lappend risers [dict create net $net x1 [expr {$left_edge - $width}] x2 $left_edge]
    set left_edge [expr {$left_edge - $width - $riser_gap}]
    lappend risers [dict create net $net x1 $right_edge x2 [expr {$right_edge + $width}]]
    set right_edge [expr {$right_edge + $width + $riser_gap}]
}

# A spine's place must let its landing pads on Metal3 clear every other net's Metal3 in the
# channels where it lands (Q1's emitter stubs, Q2's emitter necks), and its Metal4 clear every
# other net's Metal4 along its length (the MIM via stacks). Places are tried from the centre line
# outwards, the p net at -x and its n net at +x.
proc spine_clear {net x planned} {
    global shapes tracks spine_width
    set left [expr {$x - $spine_width / 2.0}]
    set right [expr {$x + $spine_width / 2.0}]
    set low 1e9
    set high -1e9
    set trial {}
    foreach track $tracks {
        if {[dict get $track net] ne $net} continue
        lappend trial [list m3 $net $left [dict get $track y1] $right [dict get $track y2]]
        set low [expr {min($low, [dict get $track y1])}]
        set high [expr {max($high, [dict get $track y2])}]
    }
    lappend trial [list m4 $net $left $low $right $high]
    foreach shape $shapes {
        foreach mine $trial {
            if {[lindex $shape 0] eq [lindex $mine 0] && [lindex $shape 1] ne $net && ![apart $shape $mine]} {
                return ""
            }
        }
    }

    # Spines of other nets keep a wider gap, because a spine of the output beside one of the
    # input couples them along its whole length
    global spine_gap
    foreach shape $planned {
        lassign $shape layer other x1 y1 x2 y2
        if {$layer eq "m4" && $other ne $net && $x1 < $right + $spine_gap && $left < $x2 + $spine_gap} {
            return ""
        }
    }
    return $trial
}

set ordered [concat [lmap base $spine_order {expr {$base in $half_nets ? $base : [continue]}}] \
    [lmap net $half_nets {expr {$net in $spine_order ? [continue] : $net}}]]
set spines {}
set planned {}
foreach net $ordered {
    set mirror [regsub {p$} $net n]
    set placed 0
    for {set try 0} {$try < $spine_tries && !$placed} {incr try} {
        set x [expr {$spine_width / 2.0 + 0.5 + $try * $spine_step}]
        set own [spine_clear $net [expr {-$x}] $planned]
        set other [spine_clear $mirror $x $planned]
        if {$own ne "" && $other ne ""} {
            dict set spines $net [list [expr {-$x - $spine_width / 2.0}] [expr {-$x + $spine_width / 2.0}]]
            dict set spines $mirror [list [expr {$x - $spine_width / 2.0}] [expr {$x + $spine_width / 2.0}]]
            lappend planned {*}$own {*}$other
            set placed 1
        }
    }
    if {!$placed} { error "no place for the spines of $net and $mirror within [expr {$spine_tries * $spine_step}] um of the centre line" }
}

# Tracks, stretched to their spines and risers or, for vss, to both rings
foreach track $tracks {
    set net [dict get $track net]
    set channel [dict get $track channel]
    set y1 [dict get $track y1]
    set y2 [dict get $track y2]
    lassign [dict get $track_spans [list $channel $net]] x1 x2
    if {$net eq $ground} {
        set x1 $frame_left
        set x2 $frame_right
        foreach x [list $frame_left [expr {$frame_right - $ring_width}]] {
            wire via1 $net [list $x $y1 [expr {$x + $ring_width}] $y2]
        }
    }
    if {[dict exists $spines $net]} {
        lassign [dict get $spines $net] left right
        set x1 [expr {min($x1, $left)}]
        set x2 [expr {max($x2, $right)}]
        wire via2 $net [list $left $y1 $right $y2]
        wire via3 $net [list $left $y1 $right $y2]
    }
    foreach riser $risers {
        if {[dict get $riser net] ne $net} continue
        set x1 [expr {min($x1, [dict get $riser x1])}]
        set x2 [expr {max($x2, [dict get $riser x2])}]
        wire via2 $net [list [dict get $riser x1] $y1 [dict get $riser x2] $y2]
    }
    wire m2 $net [list $x1 $y1 $x2 $y2]
}

dict for {net span} $spines {
    lassign [track_extent $net] low high
    wire m4 $net [list [lindex $span 0] $low [lindex $span 1] $high]
}
foreach riser $risers {
    lassign [track_extent [dict get $riser net]] low high
    wire m3 [dict get $riser net] [list [dict get $riser x1] $low [dict get $riser x2] $high]
}

check_shorts

# Labels
# RC extraction ties every npn13G2 terminal of a net to the net's own node, which lies at its label.
# The ports and the inner nets that join HBTs are therefore labelled on the track that joins the
# HBT terminals, at the centre of those terminals, so that the tie stands where the devices are
# and the two halves mirror each other. vdd is labelled on the centre line, between the two RLA.

foreach {channel nets is_port} {
    hbt_mid {inp inn} 1
    hbt_bottom {outp outn} 1
    hbt_mid {b2p b2n} 0
    hbt_top {tp tn} 0
} {
    foreach net $nets {
        track_label $channel $net $is_port
    }
}
set middle [expr {([dict get [track_of rl_top vdd] y1] + [dict get [track_of rl_top vdd] y2]) / 2.0}]
port_label vdd m2 [list -0.5 $middle 0.5 $middle]
foreach entry $emitter_labels {
    net_label {*}[linsert $entry 1 m3]
}
set bottom [dict get $region_bottom bias_core]
port_label $ground m1 [list -1.0 $bottom 1.0 [expr {$bottom + $ring_width}]]

# Output
select top cell
set bounds [box values]
puts "darlington_amp: [format %.2f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x [format %.2f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um"
gds write "$build_dir/$top_cell.gds"

# Abstract view
lef write "$build_dir/$top_cell.lef" -hide

