# Procedures shared by the Magic layout scripts of every cell

# Dimensions in um
set grid 0.005
set ring_width 1.0
set ring_metal 2.0
set track_width 1.0
set supply_track_width 2.0
set track_gap 1.0
set channel_clearance 1.0
set riser_width 1.0
set supply_riser_width 2.0
set riser_gap 1.0
set riser_margin 2.0
set core_margin 2.0
set region_gap 2.0
set device_gap 1.0
set group_gap 2.0
set spacing_check 0.25
set resistor_segment_max 20.0

# Netlist, read by the tool's own reader, which needs no package that Magic lacks
source [file join [file dirname [file normalize [info script]]] .. lib lewtrim spice.tcl]

proc microns {text} {
    return [expr {[::lewtrim::spice::number $text] * 1e6}]
}

proc read_subckt {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {::lewtrim::spice::devices $text $cell} found]} {
        error "$path $found"
    }
    set devices [dict create]
    foreach device $found {
        if {[dict get $device letter] ne "x"} continue
        set params [dict create]
        foreach {key value} [dict get $device parameters] {
            dict set params [string tolower $key] $value
        }
        dict set devices [string toupper [dict get $device name]] \
            [dict create model [string tolower [dict get $device model]] nodes [dict get $device nodes] params $params]
    }
    if {[dict size $devices] == 0} { error "no devices in subcircuit $cell of $path" }
    return $devices
}

proc device {name} {
    global devices
    if {![dict exists $devices $name]} { error "the netlist has no $name" }
    return [dict get $devices $name]
}

proc param {name key {default ""}} {
    set params [dict get [device $name] params]
    if {[dict exists $params $key]} { return [dict get $params $key] }
    if {$default ne ""} { return $default }
    error "$name has no $key"
}

proc node {name index} {
    return [lindex [dict get [device $name] nodes] $index]
}

proc units_of {prefix} {
    global devices
    set found {}
    foreach name [dict keys $devices] {
        if {[regexp "^${prefix}_(\\d+)\$" $name -> index]} { lappend found [list $index $name] }
    }
    if {$found eq ""} { error "the netlist has no units ${prefix}_N" }
    return [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
}

# Geometry helpers
proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc normal {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc set_box {rect} {
    lassign [lmap value $rect {on_grid $value}] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc paint_rect {type rect} {
    set_box $rect
    paint $type
}

# Magic's orientations: v flips top to bottom, h left to right, 90, 180 and 270 turn clockwise
proc turn_point {orient x y} {
    switch -- $orient {
        0 { return [list $x $y] }
        v { return [list $x [expr {-$y}]] }
        h { return [list [expr {-$x}] $y] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        90 { return [list $y [expr {-$x}]] }
        270 { return [list [expr {-$y}] $x] }
        default { error "orientation $orient is not handled" }
    }
}

proc place_rect {rect orient dx dy} {
    lassign $rect x1 y1 x2 y2
    lassign [turn_point $orient $x1 $y1] ax ay
    lassign [turn_point $orient $x2 $y2] bx by
    return [normal [expr {$ax + $dx}] [expr {$ay + $dy}] [expr {$bx + $dx}] [expr {$by + $dy}]]
}

proc mirror_side {orient side} {
    if {$orient eq "v"} { return [dict get {top bottom bottom top} $side] }
    return $side
}

proc name_part {value} {
    return [string map {. p - m} [format %.3f $value]]
}

# Device cells

proc generate {type name params} {
    if {[cellname list exists $name] ne "0"} return
    cellname create $name
    load $name -silent
    set params [dict merge [sg13g2::${type}_defaults] $params]
    if {[catch {set params [sg13g2::${type}_check $params]} problem]} {
        puts stderr "$name: $problem"
    }
    box values 0 0 0 0
    sg13g2::${type}_draw $params
}

proc terminal {layer rect side {stub 0} {landing ""}} {
    return [dict create layer $layer rect $rect side $side stub $stub landing $landing]
}

# With own_emitter set, the emitter is left out of the channel routing and drawn by the floorplan
proc npn_template {count stub {own_emitter 0}} {
    global npn_geometry
    if {![dict exists $npn_geometry $count]} { error "no npn13G2 cell with Nx=$count was written" }
    set entry [dict get $npn_geometry $count]
    lassign [dict get $entry e] x1 y1 x2 y2
    # Via2 lands on the emitter's Metal2 plate, inside its pin
    set plate [list $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]]
    set terminals [dict create \
        c [terminal m1 [dict get $entry c] top $stub] \
        b [terminal m1 [dict get $entry b] bottom $stub]]
    if {!$own_emitter} {
        dict set terminals e [terminal m3 $plate bottom $stub via2]
    }
    return [dict create cell [dict get $entry cell] outline [dict get $entry outline] plate $plate terminals $terminals]
}

# A head carries one contact row only, 0.2 um from the SalBlock (Rppd.c), which at 12 um width is
# 35 contacts. On a heavy resistor the generator's single Via1 row (29 at 12 um) gives way to two
# rows of our own over Metal1 reaching 0.8 um out from the contacts, and the terminal leaves on
# Metal2.
set heavy_head_reach 0.8

proc rppd_template {width length {heavy 0}} {
    global heavy_head_reach
    set half_width [expr {$width / 2.0}]
    set half_length [expr {$length / 2.0}]
    set pad_x [expr {$half_width - 0.02}]
    # Contact rows sit 0.095 to 0.385 um beyond the body on Metal1
    set near [expr {$half_length + 0.095}]
    if {$heavy} {
        set name "rppd_w[name_part $width]_l[name_part $length]_heavy"
        generate rppd $name [dict create w $width l $length bar 0 guard 0 vias 0 doports 0]
        set far [expr {$near + $heavy_head_reach}]
        set reach [expr {max($half_length + 0.61, $far)}]
        set stub [expr {2.0 * $pad_x - 0.4}]
        set layer m2
        set landing via1
    } else {
        set name "rppd_w[name_part $width]_l[name_part $length]"
        generate rppd $name [dict create w $width l $length bar 0 guard 0 doports 0]
        set far [expr {$half_length + 0.385}]
        set reach [expr {$half_length + 0.61}]
        set stub [expr {max(0.3, min(2.0 * $pad_x - 0.4, 6.0))}]
        set layer m1
        set landing ""
    }
    return [dict create cell $name \
        outline [list [expr {-$half_width - 0.18}] [expr {-$reach}] [expr {$half_width + 0.18}] $reach] \
        terminals [dict create \
            1 [terminal $layer [list [expr {-$pad_x}] $near $pad_x $far] top $stub $landing] \
            2 [terminal $layer [list [expr {-$pad_x}] [expr {-$far}] $pad_x [expr {-$near}]] bottom $stub $landing]]]
}

proc nmos_template {width length fingers} {
    set finger [on_grid [expr {$width / $fingers}]]
    set name "hvnmos_w[name_part $finger]_l[name_part $length]_nf$fingers"
    # No Metal2 on the gate bar: the generator's would stand 0.15 um from the drain strips
    generate sg13_hv_nmos $name [dict create w $finger l $length nf $fingers guard 0 conn_gates 1 topc 1 botc 0 viagate 0 doports 0]
    # With gate contacts on top only, the generator centres the diffusion 0.095 um low
    set pitch [expr {$length + 0.38}]
    set centre -0.095
    set half [expr {$finger / 2.0}]
    set reach [expr {$fingers * $pitch / 2.0}]
    set terminals [dict create g [terminal m1 \
        [list [expr {-$reach}] [expr {$centre + $half + 0.115}] $reach [expr {$centre + $half + 0.325}]] top \
        [expr {min(2.0 * $reach, 2.0)}]]]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {($i - $fingers / 2.0) * $pitch}]
        dict set terminals sd$i [terminal m1 \
            [list [expr {$x - 0.15}] [expr {$centre - $half + 0.07}] [expr {$x + 0.15}] [expr {$centre + $half - 0.07}]] bottom 0.3]
    }
    return [dict create cell $name \
        outline [list [expr {-$reach - 0.42}] [expr {$centre - $half - 0.27}] [expr {$reach + 0.42}] [expr {$centre + $half + 0.37}]] \
        terminals $terminals]
}

proc cmim_template {width length} {
    set name "cmim_w[name_part $width]_l[name_part $length]"
    generate cap_cmim $name [dict create w $width l $length doports 0]
    set top_x [expr {max($width / 2.0 - 0.2, 0.82)}]
    set top_y [expr {max($length / 2.0 - 0.2, 0.82)}]
    set bottom_x [expr {$width / 2.0 + 0.6}]
    set bottom_y [expr {$length / 2.0 + 0.6}]
    # Top plate leaves on TopMetal1 from its left part, bottom plate on Metal5 from its right edge
    set plus_right [expr {-$top_x + 1.64}]
    set minus_left [expr {max($plus_right + 0.8, $bottom_x - 0.8)}]
    return [dict create cell $name \
        outline [list [expr {-$bottom_x}] [expr {-$bottom_y}] $bottom_x $bottom_y] \
        terminals [dict create \
            plus [terminal m6 [list [expr {-$top_x}] [expr {$top_y - 0.5}] $plus_right $top_y] top 1.64] \
            minus [terminal m5 [list $minus_left [expr {$bottom_y - 0.5}] $bottom_x $bottom_y] top 0.6]]]
}

# Rows: each slot is one instance with the net and stub side of each terminal
proc slot {instance template orient nets {sides {}}} {
    return [dict create instance $instance template $template orient $orient nets $nets sides $sides]
}

proc slot_width {slot} {
    lassign [place_rect [dict get $slot template outline] [dict get $slot orient] 0 0] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Slots left to right, centred on x = 0; gaps between neighbours come from each slot's gap entry
proc lay_row {name group slots} {
    set total 0
    set previous ""
    foreach slot $slots {
        if {$previous ne ""} { set total [expr {$total + [dict get $slot gap]}] }
        set total [expr {$total + [slot_width $slot]}]
        set previous $slot
    }
    set x [expr {-$total / 2.0}]
    set placed {}
    set top -1e9
    set bottom 1e9
    set previous ""
    foreach slot $slots {
        if {$previous ne ""} { set x [expr {$x + [dict get $slot gap]}] }
        set orient [dict get $slot orient]
        lassign [place_rect [dict get $slot template outline] $orient 0 0] x1 y1 x2 y2
        dict set slot x [on_grid [expr {$x - $x1}]]
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        set x [expr {$x + $x2 - $x1}]
        lappend placed $slot
        set previous $slot
    }
    return [dict create name $name group $group slots $placed top $top bottom $bottom width $total]
}

proc with_gap {slots gap {first_gap ""}} {
    set slots [lmap slot $slots {dict set slot gap $gap}]
    if {$first_gap ne ""} { lset slots 0 [dict replace [lindex $slots 0] gap $first_gap] }
    return $slots
}

# Common-centroid order of two halves. With a multiple of four units per half, the
# right half is the left one mirrored with the halves exchanged, so the order is
# symmetric about the centre line as well.
proc centroid_order {count} {
    if {$count % 4 == 0} {
        set left {}
        for {set i 0} {$i < $count} {incr i} { lappend left [lindex {P N N P} [expr {$i % 4}]] }
        set right [lmap half [lreverse $left] {expr {$half eq "P" ? "N" : "P"}}]
        return [concat $left $right]
    }
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} { lappend order [lindex {P N N P} [expr {$i % 4}]] }
    return $order
}

# Units of one stage of both halves in common-centroid order, a dummy at each end
proc npn_row {name group stage stub {orient 0} {own_emitter 0}} {
    global ground
    set units [dict create P [units_of XQ${stage}P] N [units_of XQ${stage}N]]
    if {[llength [dict get $units P]] != [llength [dict get $units N]]} {
        error "Q$stage has [llength [dict get $units P]] units in half p and [llength [dict get $units N]] in half n"
    }
    set count [llength [dict get $units P]]
    set used [dict create P 0 N 0]
    set slots {}
    set largest 0
    foreach half [centroid_order $count] {
        set index [dict get $used $half]
        dict incr used $half
        set instance [lindex [dict get $units $half] $index]
        check_model $instance npn13g2
        set emitters [param $instance nx 1]
        set largest [expr {max($largest, $emitters)}]
        lappend slots [slot $instance [npn_template $emitters $stub $own_emitter] $orient \
            [dict create c [node $instance 0] b [node $instance 1] e [node $instance 2]]]
    }
    # Dummies are tied sideways to the guard ring, which keeps ground tracks out of the channels
    set dummy [npn_template $largest $stub]
    set tied [dict create c $ground b $ground e $ground]
    set ring_sides [dict create c ring b ring e ring]
    set slots [concat [list [slot DUMMY_Q${stage}_L $dummy $orient $tied $ring_sides]] $slots \
        [list [slot DUMMY_Q${stage}_R $dummy $orient $tied $ring_sides]]]
    return [lay_row $name $group [with_gap $slots 0]]
}

# An npn13G2 whose collector reaches the base side on two Metal3 risers on its bar, so that two
# rows turned towards each other share one channel for base and collector. The emitter leaves
# the other way, on a strap between the risers. Facing units stand at one x, so the second row
# sets its risers inset and its base stub to the other side of the middle, to keep the stubs of
# the two rows apart in the channel.
set riser_width_c 1.2
set riser_clearance 0.3
set riser_inset 1.5
set base_offset 1.5

proc npn_facing_template {count stub second} {
    global npn_geometry riser_width_c riser_clearance riser_inset base_offset
    set template [npn_template $count $stub 1]
    lassign [dict get $npn_geometry $count c] x1 y1 x2 y2
    set inset [expr {$second ? $riser_inset : 0.0}]
    set left [expr {$x1 + $inset}]
    set right [expr {$x2 - $inset}]
    set terminals [dict get $template terminals]
    dict unset terminals c
    dict set terminals c_left [terminal m3 [list $left $y1 [expr {$left + $riser_width_c}] $y2] bottom 0 {via1 via2}]
    dict set terminals c_right [terminal m3 [list [expr {$right - $riser_width_c}] $y1 $right $y2] bottom 0 {via1 via2}]
    lassign [dict get $npn_geometry $count b] bx1 by1 bx2 by2
    set middle [expr {($bx1 + $bx2) / 2.0 + ($second ? $base_offset : -$base_offset)}]
    dict set terminals b [terminal m1 [list [expr {$middle - $stub / 2.0}] $by1 [expr {$middle + $stub / 2.0}] $by2] bottom]
    dict set template terminals $terminals
    dict set template strap [list [expr {$left + $riser_width_c + $riser_clearance}] [expr {$right - $riser_width_c - $riser_clearance}]]
    return $template
}

# Units of one stage in two rows turned towards each other, each in common-centroid order and
# the second with the halves exchanged, so that every column holds one unit of each half
proc npn_row_pair {names group stage stub} {
    global ground
    set units [dict create P [units_of XQ${stage}P] N [units_of XQ${stage}N]]
    set count [llength [dict get $units P]]
    if {$count != [llength [dict get $units N]]} {
        error "Q$stage has $count units in half p and [llength [dict get $units N]] in half n"
    }
    if {$count < 2} { error "Q$stage has $count unit in each half, two rows need two" }
    set first [expr {($count + 1) / 2}]
    set shares [list $first [expr {$count - $first}]]
    set used [dict create P 0 N 0]
    set rows {}
    foreach name $names share $shares orient {0 v} second {0 1} {
        set slots {}
        set largest 0
        foreach half [centroid_order $share] {
            if {$second} { set half [dict get {P N N P} $half] }
            set index [dict get $used $half]
            dict incr used $half
            set instance [lindex [dict get $units $half] $index]
            check_model $instance npn13g2
            set emitters [param $instance nx 1]
            set largest [expr {max($largest, $emitters)}]
            set collector [node $instance 0]
            lappend slots [slot $instance [npn_facing_template $emitters $stub $second] $orient \
                [dict create c_left $collector c_right $collector b [node $instance 1] e [node $instance 2]]]
        }
        set dummy [npn_template $largest $stub]
        set tied [dict create c $ground b $ground e $ground]
        set ring_sides [dict create c ring b ring e ring]
        set slots [concat [list [slot DUMMY_${name}_L $dummy $orient $tied $ring_sides]] $slots \
            [list [slot DUMMY_${name}_R $dummy $orient $tied $ring_sides]]]
        lappend rows [lay_row $name $group [with_gap $slots 0]]
    }
    return $rows
}

proc rppd_of {instance {heavy 0}} {
    return [rppd_template [microns [param $instance w]] [microns [param $instance l]] $heavy]
}

proc check_model {instance model} {
    set found [dict get [device $instance] model]
    if {$found ne $model} { error "$instance is a $found, the layout draws a $model" }
    if {[param $instance m 1] != 1} { error "$instance has m=[param $instance m], the layout draws single devices" }
    if {$model eq "rppd" && [param $instance b 0] != 0} { error "$instance is bent (b=[param $instance b]), the layout draws straight resistors" }
}

proc resistor_slot {instance top_node {orient 0} {heavy 0}} {
    check_model $instance rppd
    set nets [dict create 1 [node $instance $top_node] 2 [node $instance [expr {1 - $top_node}]]]
    return [slot $instance [rppd_of $instance $heavy] $orient $nets]
}

# With sides given as ring, the dummy is tied sideways to the guard ring
proc dummy_resistor {name like {heavy 0} {sides {}}} {
    global ground
    set tied [expr {$sides eq "" ? {} : [dict create 1 $sides 2 $sides]}]
    return [slot $name [rppd_of $like $heavy] 0 [dict create 1 $ground 2 $ground] $tied]
}

# Resistor drawn as equal parallel segments, turned so that they stand side by side
proc segmented_resistor {instance orient} {
    global resistor_segment_max
    check_model $instance rppd
    set width [microns [param $instance w]]
    set count [expr {int(ceil($width / $resistor_segment_max - 1e-9))}]
    set template [rppd_template [on_grid [expr {$width / $count}]] [microns [param $instance l]]]
    set nets [dict create 1 [node $instance 0] 2 [node $instance 1]]
    set sides [dict create 1 top 2 bottom]
    set slots {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend slots [slot ${instance}_$i $template $orient $nets $sides]
    }
    return $slots
}

proc nmos_slot {instance orient} {
    check_model $instance sg13_hv_nmos
    set fingers [param $instance ng 1]
    set template [nmos_template [microns [param $instance w]] [microns [param $instance l]] $fingers]
    set nets [dict create g [node $instance 1]]
    for {set i 0} {$i <= $fingers} {incr i} {
        dict set nets sd$i [node $instance [expr {$i % 2 == 0 ? 0 : 2}]]
    }
    return [slot $instance $template $orient $nets]
}

proc cap_slot {instance orient} {
    check_model $instance cap_cmim
    set template [cmim_template [microns [param $instance w]] [microns [param $instance l]]]
    return [slot $instance $template $orient [dict create plus [node $instance 0] minus [node $instance 1]]]
}

# Terminals of each row that reach into the channel above or below it
proc row_terminals {row} {
    set found {}
    foreach slot [dict get $row slots] {
        set orient [dict get $slot orient]
        dict for {key term} [dict get $slot template terminals] {
            set side [mirror_side $orient [dict get $term side]]
            if {[dict exists [dict get $slot sides] $key]} { set side [dict get [dict get $slot sides] $key] }
            lappend found [dict create slot $slot key $key net [dict get [dict get $slot nets] $key] side $side term $term]
        }
    }
    return $found
}

# Wiring: every shape is kept with its net for the short check before writing
set shapes {}

# Cut arrays as Magic's GDS output draws them: border, cut and space in um, and the larger
# space of arrays whose both sides pass the threshold
set cut_rules {
    contact {border 0.0 cut 0.16 space 0.18 large 1.51 large_space 0.2}
    via1 {border 0.005 cut 0.19 space 0.22 large 1.42 large_space 0.29}
    via2 {border 0.005 cut 0.19 space 0.22 large 1.42 large_space 0.29}
    via3 {border 0.005 cut 0.19 space 0.22 large 1.42 large_space 0.29}
    via4 {border 0.005 cut 0.19 space 0.22 large 1.42 large_space 0.29}
    via5 {border 0.1 cut 0.42 space 0.42 large Inf large_space 0.42}
    via6 {border 0.5 cut 0.9 space 1.06 large Inf large_space 1.06}
}

# Cuts in one painted rectangle, which Magic centres in it
proc cut_count {type rect} {
    global cut_rules
    set rule [dict get $cut_rules $type]
    lassign [normal {*}$rect] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set space [dict get $rule space]
    if {$width > [dict get $rule large] && $height > [dict get $rule large]} { set space [dict get $rule large_space] }
    set counts {}
    foreach side [list $width $height] {
        set usable [expr {$side - 2.0 * [dict get $rule border]}]
        lappend counts [expr {max(0, int(floor(($usable + $space) / ([dict get $rule cut] + $space) + 1e-6)))}]
    }
    return [expr {[lindex $counts 0] * [lindex $counts 1]}]
}

# Tracks, via and contact arrays on DC paths, for the current density check. Each element
# carries its net's whole current, or only one instance's terminal current on the net.
set path_elements {}

proc on_path {kind net layer size carries where} {
    global path_elements
    if {$kind eq "track"} { set size [format %.3f $size] }
    lappend path_elements [list $kind $net $layer $size $carries $where]
}

proc track_on_path {net layer rect carries where {across x}} {
    lassign [normal {*}$rect] x1 y1 x2 y2
    set width [expr {$across eq "x" ? $x2 - $x1 : $y2 - $y1}]
    on_path track $net $layer $width $carries $where
}

proc write_paths {path header} {
    global path_elements
    set handle [open $path w]
    puts $handle $header
    foreach element $path_elements {
        lassign $element kind net layer size carries where
        puts $handle [format "%-8s %-7s %-7s %8s %-8s %s" $kind $net $layer $size $carries $where]
    }
    close $handle
}

# Magic places via cuts 5 nm inside the painted via, so each via is painted inset
# in metal that covers the whole rectangle, for the kit's endcap enclosures.
proc wire {type net rect} {
    global shapes
    set layers [dict create m1 m1 m2 m2 m3 m3 m4 m4 m5 m5 m6 m6 m7 m7 \
        via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}]
    set rect [normal {*}$rect]
    foreach layer [dict get $layers $type] {
        paint_rect $layer $rect
        lappend shapes [list $layer $net {*}[lmap value $rect {on_grid $value}]]
    }
    if {[string match via* $type]} {
        lassign $rect x1 y1 x2 y2
        set inset_x [expr {min(0.06, max(0.0, ($x2 - $x1 - 0.3) / 2.0))}]
        set inset_y [expr {min(0.06, max(0.0, ($y2 - $y1 - 0.3) / 2.0))}]
        # TopVia1 needs 0.42 um of TopMetal1 round it, of which Magic's border gives 0.1
        if {$type eq "via5"} {
            set inset_x [expr {min(0.32, max(0.0, ($x2 - $x1 - 0.62) / 2.0))}]
            set inset_y [expr {min(0.32, max(0.0, ($y2 - $y1 - 0.62) / 2.0))}]
        }
        set cuts [list [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]]
        paint_rect $type $cuts
        return [cut_count $type [lmap value $cuts {on_grid $value}]]
    }
    return 0
}

# A via array drawn and listed on the net's DC path
proc via_on_path {type net rect carries where} {
    set count [wire $type $net $rect]
    on_path vias $net $type $count $carries $where
    return $count
}

# Down from a stub's layer to the Metal2 track. With carries given, the arrays are listed on
# the DC path as carrying that instance's current, or the net's.
proc via_stack {layer net x1 x2 track {carries ""} {where ""}} {
    set y1 [dict get $track y1]
    set y2 [dict get $track y2]
    set arrays {}
    switch -- $layer {
        m1 { lappend arrays via1 [list $x1 $y1 $x2 $y2] }
        m2 {}
        m3 { lappend arrays via2 [list $x1 $y1 $x2 $y2] }
        m5 {
            foreach type {via2 via3 via4} { lappend arrays $type [list $x1 $y1 $x2 $y2] }
        }
        m6 {
            # One TopVia1 in the middle of a 1.64 um pad: Magic's own cut array misses
            # TopMetal1's 0.42 um enclosure, and its corner cuts miss the endcap rules.
            set middle [expr {($y1 + $y2) / 2.0}]
            set centre [expr {($x1 + $x2) / 2.0}]
            set pad [list $x1 [expr {$middle - 0.82}] $x2 [expr {$middle + 0.82}]]
            set inner [list [expr {$x1 + 0.2}] [expr {$middle - 0.62}] [expr {$x2 - 0.2}] [expr {$middle + 0.62}]]
            foreach layer {m3 m4 m5 m6} { wire $layer $net $pad }
            lappend arrays via2 [list $x1 $y1 $x2 $y2] via3 $inner via4 $inner \
                via5 [list [expr {$centre - 0.37}] [expr {$middle - 0.37}] [expr {$centre + 0.37}] [expr {$middle + 0.37}]]
        }
    }
    foreach {type rect} $arrays {
        if {$carries eq ""} {
            wire $type $net $rect
        } else {
            via_on_path $type $net $rect $carries $where
        }
    }
}

# Vias from one metal up to another over one rectangle, with pads on the metals between. With
# carries given, each array is listed on the DC path. Gives each via layer with its cut count.
proc stack_up {net rect low high {carries ""} {where ""}} {
    set metals {m1 m2 m3 m4 m5 m6 m7}
    set arrays {}
    for {set i [lsearch $metals $low]} {$i < [lsearch $metals $high]} {incr i} {
        set type via[expr {$i + 1}]
        if {$carries eq ""} {
            lappend arrays $type [wire $type $net $rect]
        } else {
            lappend arrays $type [via_on_path $type $net $rect $carries $where]
        }
    }
    return $arrays
}

# Device placement, into one group cell per row
proc place_row {row origin} {
    load [dict get $row group] -silent
    foreach slot [dict get $row slots] {
        set orient [dict get $slot orient]
        set x [dict get $slot x]
        if {$orient eq "0"} {
            getcell [dict get $slot template cell] child 0 0 parent ${x}um ${origin}um
        } else {
            getcell [dict get $slot template cell] $orient child 0 0 parent ${x}um ${origin}um
        }
        identify [dict get $slot instance]
    }
}

# Guard rings: Activ with contacts under a wide Metal1 band, tied to vss
proc guard_ring {cell top bottom} {
    global frame_left frame_right ring_width ring_metal
    load $cell -silent
    set x1 $frame_left
    set x2 $frame_right
    set w $ring_width
    set inset 0.2
    foreach rect [list \
        [list $x1 [expr {$top - $w}] $x2 $top] \
        [list $x1 $bottom $x2 [expr {$bottom + $w}]] \
        [list $x1 $bottom [expr {$x1 + $w}] $top] \
        [list [expr {$x2 - $w}] $bottom $x2 $top]] {
        paint_rect psd $rect
    }
    paint_rect psc [list [expr {$x1 + $w}] [expr {$top - $w + $inset}] [expr {$x2 - $w}] [expr {$top - $inset}]]
    paint_rect psc [list [expr {$x1 + $w}] [expr {$bottom + $inset}] [expr {$x2 - $w}] [expr {$bottom + $w - $inset}]]
    paint_rect psc [list [expr {$x1 + $inset}] [expr {$bottom + $w}] [expr {$x1 + $w - $inset}] [expr {$top - $w}]]
    paint_rect psc [list [expr {$x2 - $w + $inset}] [expr {$bottom + $w}] [expr {$x2 - $inset}] [expr {$top - $w}]]
    set extra [expr {($ring_metal - $w) / 2.0}]
    foreach rect [list \
        [list [expr {$x1 - $extra}] [expr {$top - $w - $extra}] [expr {$x2 + $extra}] [expr {$top + $extra}]] \
        [list [expr {$x1 - $extra}] [expr {$bottom - $extra}] [expr {$x2 + $extra}] [expr {$bottom + $w + $extra}]] \
        [list [expr {$x1 - $extra}] [expr {$bottom - $extra}] [expr {$x1 + $w + $extra}] [expr {$top + $extra}]] \
        [list [expr {$x2 - $w - $extra}] [expr {$bottom - $extra}] [expr {$x2 + $extra}] [expr {$top + $extra}]]] {
        paint_rect m1 $rect
    }
}

# Short check: shapes of different nets on one layer must keep their distance
proc apart {a b} {
    global spacing_check
    lassign $a layer_a net_a ax1 ay1 ax2 ay2
    lassign $b layer_b net_b bx1 by1 bx2 by2
    return [expr {$ax2 + $spacing_check <= $bx1 || $bx2 + $spacing_check <= $ax1 ||
                  $ay2 + $spacing_check <= $by1 || $by2 + $spacing_check <= $ay1}]
}


proc check_shorts {} {
    global shapes
    set by_layer [dict create]
    foreach shape $shapes { dict lappend by_layer [lindex $shape 0] $shape }
    set shorts {}
    dict for {layer list} $by_layer {
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $list $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $list $j]
                if {[lindex $a 1] ne [lindex $b 1] && ![apart $a $b]} {
                    lappend shorts "$layer: [lrange $a 1 5] against [lrange $b 1 5]"
                }
            }
        }
    }
    if {[llength $shorts] > 0} {
        puts stderr [join [lrange $shorts 0 19] "\n"]
        error "[llength $shorts] wires of different nets touch or stand too close"
    }
}

# Ports, labelled on the metal of the top cell
# A name on an inner net, which extraction keeps in place of one taken from a subcell's label
proc net_label {net layer rect} {
    set_box $rect
    label $net c $layer
}

proc port_label {net layer rect} {
    set_box $rect
    label $net c $layer
    select area label
    port make
    select clear
}

# Floorplan helpers of the block layouts, on their globals (devices, plan, tracks, net_sides, stub_centres)

proc emitter_resistor {instance} {
    global devices
    set emitter [node $instance 2]
    set found {}
    dict for {name entry} $devices {
        if {$name eq $instance || $emitter ni [dict get $entry nodes]} continue
        if {[dict get $entry model] ne "rppd"} { error "$name on the emitter of $instance is a [dict get $entry model], which the layout does not draw there" }
        lappend found $name
    }
    if {[llength $found] != 1} { error "$instance has [llength $found] resistors on its emitter, the layout draws one" }
    return [lindex $found 0]
}

proc half_of {instance} {
    if {[regexp {^X.+([PN])(_\d+)?$} $instance -> half]} { return $half }
    return S
}

proc net_side {net} {
    global net_sides
    if {[dict exists $net_sides $net]} { return [dict get $net_sides $net] }
    return S
}

proc track_of {channel net} {
    global tracks
    foreach track $tracks {
        if {[dict get $track channel] eq $channel && [dict get $track net] eq $net} { return $track }
    }
    error "no track of $net in channel $channel"
}

# The step of the floorplan next to step INDEX, above (-1) or below (1), passing over tie strips,
# which lie between a row and its channel
proc plan_neighbour {index direction} {
    global plan
    set index [expr {$index + $direction}]
    while {[lindex $plan $index 0] eq "tie"} { set index [expr {$index + $direction}] }
    return [lindex $plan $index]
}

proc channel_beside {row side} {
    global plan
    set index [lsearch -exact $plan [list row $row]]
    set neighbour [plan_neighbour $index [expr {$side eq "top" ? -1 : 1}]]
    if {[lindex $neighbour 0] ne "channel"} { error "row $row has no channel on its $side side" }
    return [lindex $neighbour 1]
}

proc track_extent {net} {
    global tracks
    set low 1e9
    set high -1e9
    foreach track $tracks {
        if {[dict get $track net] ne $net} continue
        set low [expr {min($low, [dict get $track y1])}]
        set high [expr {max($high, [dict get $track y2])}]
    }
    return [list $low $high]
}

proc track_label {channel net is_port {layer m2}} {
    global stub_centres
    set track [track_of $channel $net]
    set centres [dict get $stub_centres [list $channel $net]]
    set x [on_grid [expr {[::tcl::mathop::+ {*}$centres] / [llength $centres]}]]
    set y [expr {([dict get $track y1] + [dict get $track y2]) / 2.0}]
    set rect [list [expr {$x - 0.5}] $y [expr {$x + 0.5}] $y]
    if {$is_port} {
        port_label $net $layer $rect
    } else {
        net_label $net $layer $rect
    }
}
