# SPICE netlist of a darlington_amp sizing result
namespace eval ::lewtrim::write {}

proc ::lewtrim::write::rppd {name a b size} {
    return "$name $a $b vss rppd w=[dict get $size w] l=[dict get $size l] b=0 m=1"
}

proc ::lewtrim::write::hv_nmos {name drain gate size} {
    return "$name $drain $gate vss vss sg13_hv_nmos w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng] m=1"
}

proc ::lewtrim::write::hv_pmos {name drain gate size} {
    return "$name $drain $gate vdd vdd sg13_hv_pmos w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng] m=1"
}

proc ::lewtrim::write::cmim {name plus minus size} {
    return "$name $plus $minus cap_cmim w=[dict get $size w] l=[dict get $size l] m=1"
}

# One unit's part of a device of the half, with one dimension divided by the unit count, on the
# 5 nm grid
proc ::lewtrim::write::share_of {size dimension units} {
    set microns [expr {[::lewtrim::spice::number [dict get $size $dimension]] * 1e6 / $units}]
    set microns [expr {round($microns / 0.005) * 0.005}]
    if {$microns <= 0} {
        error "$dimension of [dict get $size $dimension] cannot be shared among $units units"
    }
    return [dict replace $size $dimension [string trimright [string trimright [format %.3f $microns] 0] .]u]
}

# One half; every drawn unit of Q1 and Q2 is its own instance, so that the schematic and the
# layout carry the same mismatch draws.
proc ::lewtrim::write::half {result side} {
    set upper [string toupper $side]
    set input [expr {$side eq "p" ? "inp" : "inn"}]
    set output [expr {$side eq "p" ? "outp" : "outn"}]
    set tap t$side
    set base2 b2$side
    set emitter2 e2$side
    set feedback f$side
    set lines [list "* half $side"]

    # In the tail form RE returns to the shared tail node, and the sinks mirror the ibias pin.
    set tail [expr {[dict get $result bias] eq "tail"}]
    set return_net [expr {$tail ? "s" : "vss"}]
    set gate [expr {$tail ? "ibias" : "nbias"}]

    for {set unit 1} {$unit <= [dict get $result q1 units]} {incr unit} {
        lappend lines "XQ1${upper}_$unit $tap $input $base2 vss npn13G2 Nx=[dict get $result q1 nx]"
    }
    # Each Q2 unit has its own emitter net and its own share of RE, so no emitter current runs
    # along a shared track and the RC extraction sees each unit's path on its own.
    set units [dict get $result q2 units]
    set share [share_of [dict get $result re] w $units]
    if {[dict get $result re_bypass] ne "none"} {
        set bypass_share [share_of [dict get $result re_bypass] l $units]
    }
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines "XQ2${upper}_$unit $output $base2 ${emitter2}_$unit vss npn13G2 Nx=[dict get $result q2 nx]"
    }
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines [rppd XRE${upper}_$unit ${emitter2}_$unit $return_net $share]
        if {[dict get $result re_bypass] ne "none"} {
            lappend lines [cmim XCE${upper}_$unit ${emitter2}_$unit $return_net $bypass_share]
        }
    }
    lappend lines [hv_nmos XMB$upper $base2 $gate [dict get $result mb]]
    lappend lines [rppd XRLA$upper vdd $tap [dict get $result rla]]
    if {$tail && [dict get $result mp] ne "none"} {
        lappend lines [hv_pmos XMP$upper $tap pbias [dict get $result mp]]
    }

    # The tracking diode sits between RLB and the output, so its drop follows VBE
    if {[dict get $result diode] eq "none"} {
        lappend lines [rppd XRLB$upper $tap $output [dict get $result rlb]]
    } else {
        set anode d$side
        lappend lines [rppd XRLB$upper $tap $anode [dict get $result rlb]]
        lappend lines "XQD$upper $anode $anode $output vss npn13G2 Nx=[dict get $result diode nx]"
    }

    lappend lines [rppd XRF1$upper $tap $feedback [dict get $result rf1]]
    lappend lines [rppd XRF2$upper $feedback $input [dict get $result rf2]]
    if {[dict get $result cb across] eq "rf1"} {
        lappend lines [cmim XCB$upper $tap $feedback [dict get $result cb]]
    } else {
        lappend lines [cmim XCB$upper $feedback $input [dict get $result cb]]
    }

    # Neutralisation from the other half's output, which carries the opposite signal
    if {$tail && [dict get $result cn] ne "none"} {
        set opposite [expr {$side eq "p" ? "outn" : "outp"}]
        lappend lines [cmim XCN$upper $opposite $base2 [dict get $result cn]]
    }
    return $lines
}

proc ::lewtrim::write::spice {result {source ""}} {
    set block [dict get $result block]
    set lines [list "* $block: differential Darlington feedback amplifier, written by lewtrim write" \
        "* from $source"]
    if {[dict get $result bias] eq "self"} {
        lappend lines ".subckt $block inp inn outp outn vdd vss" "" \
            "* bias reference, shared by both halves" \
            [rppd XRREF vdd nbias [dict get $result rref]] \
            [hv_nmos XMREF nbias nbias [dict get $result mref]] ""
    } else {
        lappend lines ".subckt $block inp inn outp outn vdd vss ibias" "" \
            "* bias from the ibias pin, tail sink of both halves" \
            [hv_nmos XMREF ibias ibias [dict get $result mref]]
        set sink [dict get $result mt]
        for {set unit 1} {$unit <= [dict get $sink units]} {incr unit} {
            lappend lines [hv_nmos XMT_$unit s ibias $sink]
        }
        if {[dict get $result mp] ne "none"} {
            lappend lines [hv_nmos XMPFEED pbias ibias [dict get $result mref]] \
                [hv_pmos XMPREF pbias pbias [dict get $result mpref]]
        }
        lappend lines ""
        if {[dict get $result pair] ne "none"} {
            set nx [dict get $result pair nx]
            lappend lines "* cross-coupled pair at the outputs, on its own sink" \
                "XQXP outp outn pair vss npn13G2 Nx=$nx" \
                "XQXN outn outp pair vss npn13G2 Nx=$nx" \
                [hv_nmos XMPAIR pair ibias [dict get $result mpair]] ""
        }
    }
    lappend lines {*}[half $result p] ""
    lappend lines {*}[half $result n]
    lappend lines ".ends $block"
    return "[join $lines \n]\n"
}

# xschem schematic and symbol of a darlington_amp sizing result

namespace eval ::lewtrim::write {
    variable header "xschem version=3.4.7 file_version=1.2"

    # Kit symbol of each model, and the attributes that take the nodes after its pins
    variable symbols {
        npn13G2      {symbol sg13g2_pr/npn13G2.sym      extra {}}
        rppd         {symbol sg13g2_pr/rppd.sym         extra {body}}
        cap_cmim     {symbol sg13g2_pr/cap_cmim.sym     extra {}}
        sg13_hv_nmos {symbol sg13g2_pr/sg13_hv_nmos.sym extra {}}
        sg13_hv_pmos {symbol sg13g2_pr/sg13_hv_pmos.sym extra {}}
    }

    variable port_roles {
        inp  {direction in    side left}
        inn  {direction in    side left}
        outp {direction out   side right}
        outn {direction out   side right}
        vdd  {direction inout side top}
        vss  {direction inout side bottom}
        ibias {direction in   side bottom}
    }

    # Rows of the schematic, top to bottom, by the instance kind of each half
    variable rows {
        RLA 0 RLB 0 QD 0 RF1 0 RF2 0 CB 0 MP 0
        Q1 1 CN 1
        Q2 2 QX 2
        MB 3 RE 3 CE 3
    }
    variable row_y {-400 -100 200 500}
    variable half_offset 400
    variable pitch 180
}

proc ::lewtrim::write::kit_xschem {} {
    return [file join [::lewtrim::run::kit] libs.tech xschem]
}

# Text inside an xschem brace field
proc ::lewtrim::write::field {text} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

# Schematic coordinate, without a trailing .0
proc ::lewtrim::write::coordinate {value} {
    set rounded [expr {round($value * 1000.0) / 1000.0}]
    if {$rounded == round($rounded)} {
        return [expr {int(round($rounded))}]
    }
    return $rounded
}

# Pin names and centres of a kit symbol, in the order that its @pinlist netlists them
proc ::lewtrim::write::pins {symbol} {
    set path [file join [kit_xschem] $symbol]
    if {![file readable $path]} {
        error "missing kit symbol: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pins {}
    set index 0
    foreach line [split $text \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "pin without a name in $path: $line"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "unparsed pin box in $path: $line"
            }
        }
        set number ""
        regexp {(?:^|\s)sim_pinnumber=([0-9]+)} $attributes -> number
        lappend pins [list $number $index $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        incr index
    }
    if {[llength $pins] == 0} {
        error "no pins in kit symbol $path"
    }

    # xschem orders the pins by sim_pinnumber when every pin has one, else by their place in the file
    set sorted $pins
    if {[lsearch -exact -index 0 $pins ""] < 0} {
        set sorted [lsort -integer -index 0 $pins]
    }
    set ordered {}
    foreach pin $sorted {
        lappend ordered [lrange $pin 2 4]
    }
    return $ordered
}

# Ports and instances of a netlist written by spice
proc ::lewtrim::write::ports {netlist} {
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $netlist -> ports]} {
        error "netlist has no .subckt line"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc ::lewtrim::write::instances {netlist} {
    set instances {}
    foreach device [::lewtrim::spice::devices $netlist] {
        lappend instances [dict create name [dict get $device name] nodes [dict get $device nodes] \
            model [dict get $device model] parameters [dict get $device parameters]]
    }
    return $instances
}

# Place of an instance: the bias reference sits in the middle column, half p to its left and
# half n mirrored to its right, each half in rows of loads, Q1 units, Q2 units and sinks.
proc ::lewtrim::write::place {name columns} {
    variable rows
    variable row_y
    variable half_offset
    variable pitch

    switch -- $name {
        XRREF {
            return [list 0 [lindex $row_y 0] 0 {}]
        }
        XMREF {
            return [list 0 [lindex $row_y 1] 0 {}]
        }
        XMPREF {
            return [list 0 [lindex $row_y 0] 0 {}]
        }
        XMPFEED {
            return [list 0 [expr {[lindex $row_y 0] + 150}] 0 {}]
        }
        XMPAIR {
            return [list 0 [lindex $row_y 3] 0 {}]
        }
    }
    if {[regexp {^XMT_([0-9]+)$} $name -> unit]} {
        return [list 0 [expr {[lindex $row_y 2] + ($unit - 1) * 150}] 0 {}]
    }
    if {![regexp {^X([A-Z]+[0-9]?)([PN])(?:_[0-9]+)?$} $name -> kind side] || ![dict exists $rows $kind]} {
        error "no place in the schematic for instance $name"
    }
    set row [dict get $rows $kind]
    set key $side,$row
    set column [expr {[dict exists $columns $key] ? [dict get $columns $key] : 0}]
    set distance [expr {$half_offset + $column * $pitch}]
    if {$side eq "P"} {
        return [list [expr {-$distance}] [lindex $row_y $row] 0 $key]
    }
    return [list $distance [lindex $row_y $row] 1 $key]
}

# The schematic is drawn from the written netlist's own lines, so that its instance names, nodes
# and values cannot drift from the netlist that the layout and the benches read.
proc ::lewtrim::write::schematic {result {source ""}} {
    variable header
    variable symbols
    variable port_roles
    variable row_y
    variable half_offset

    set netlist [spice $result $source]
    set block [dict get $result block]
    set note "generated by lewtrim write from $source"
    set lines [list "v \{$header" "* [field $note]" "\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]

    # Titles
    set top [expr {[lindex $row_y 0] - 200}]
    lappend lines "T \{[field "$block: $note"]\} [expr {-$half_offset}] [expr {$top - 400}] 0 0 0.5 0.5 \{\}"
    lappend lines "T \{half p\} [expr {-$half_offset}] $top 0 1 0.6 0.6 \{\}"
    lappend lines "T \{half n\} $half_offset $top 0 0 0.6 0.6 \{\}"
    lappend lines "T \{bias reference\} -60 $top 0 0 0.4 0.4 \{\}"

    # Ports
    set y [expr {$top - 300}]
    set index 0
    foreach port [ports $netlist] {
        if {![dict exists $port_roles $port]} {
            error "no direction for port $port"
        }
        incr index
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} [dict get $port_roles $port direction]]
        lappend lines "C \{$symbol\} 0 $y 0 0 \{name=p$index lab=$port\}"
        incr y 40
    }

    # Devices, each pin labelled with its net
    set pins {}
    set columns {}
    set label 0
    foreach instance [instances $netlist] {
        set name [dict get $instance name]
        set model [dict get $instance model]
        set nodes [dict get $instance nodes]
        if {![dict exists $symbols $model]} {
            error "no kit symbol for model $model of $name"
        }
        if {![string match X* $name]} {
            error "instance $name does not start with the kit's prefix X"
        }
        set symbol [dict get $symbols $model symbol]
        if {![dict exists $pins $model]} {
            dict set pins $model [pins $symbol]
        }
        set extra [dict get $symbols $model extra]
        set count [llength [dict get $pins $model]]
        if {[llength $nodes] != $count + [llength $extra]} {
            error "$name has [llength $nodes] nodes, its symbol $symbol takes [expr {$count + [llength $extra]}]"
        }

        lassign [place $name $columns] x y flip key
        if {$key ne ""} {
            dict incr columns $key
        }
        set attributes [list name=[string range $name 1 end] model=$model spiceprefix=X]
        foreach attribute $extra node [lrange $nodes $count end] {
            lappend attributes $attribute=$node
        }
        foreach {parameter value} [dict get $instance parameters] {
            lappend attributes $parameter=$value
        }
        lappend lines "C \{$symbol\} $x $y 0 $flip \{[field [join $attributes]]\}"

        foreach pin [dict get $pins $model] node [lrange $nodes 0 [expr {$count - 1}]] {
            lassign [lrange $pin 1 2] pin_x pin_y
            set offset [expr {$flip ? -$pin_x : $pin_x}]
            set text_right [expr {$offset > 0 || ($offset == 0 && $flip)}]
            incr label
            lappend lines "C \{lab_pin.sym\} [coordinate [expr {$x + $offset}]] [coordinate [expr {$y + $pin_y}]] 0 $text_right \{name=l$label lab=$node\}"
        }
    }
    return "[join $lines \n]\n"
}

proc ::lewtrim::write::symbol {result {source ""}} {
    variable header
    variable port_roles

    set note "generated by lewtrim write from $source"
    set lines [list "v \{$header" "* [field $note]" "\}" "G \{\}" \
        "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}" "V \{\}" "S \{\}" "E \{\}"]

    # Body
    lappend lines "L 4 -80 -60 80 -60 \{\}" "L 4 80 -60 80 60 \{\}" "L 4 80 60 -80 60 \{\}" "L 4 -80 60 -80 -60 \{\}"
    lappend lines "T \{@symname\} -60 -100 0 0 0.3 0.3 \{\}" "T \{@name\} 60 -100 0 0 0.3 0.3 \{\}"

    # Pins
    set edges {left -100 right 100 top -80 bottom 80}
    set used {}
    set number 0
    foreach port [ports [spice $result $source]] {
        if {![dict exists $port_roles $port]} {
            error "no direction for port $port"
        }
        incr number
        set side [dict get $port_roles $port side]
        dict incr used $side
        set slot [dict get $used $side]
        set edge [dict get $edges $side]
        if {$side in {left right}} {
            set x $edge
            set y [expr {-20 + ($slot - 1) * 40}]
            set inner [expr {$edge < 0 ? -80 : 80}]
            lappend lines "L 4 $x $y $inner $y \{\}"
            set text_x [expr {$edge < 0 ? -75 : 75}]
            set justify [expr {$edge < 0 ? 0 : 1}]
            lappend lines "T \{$port\} $text_x [expr {$y - 5}] 0 $justify 0.2 0.2 \{\}"
        } else {
            set x [expr {($slot - 1) * 40}]
            set y $edge
            set inner [expr {$edge < 0 ? -60 : 60}]
            lappend lines "L 4 $x $y $x $inner \{\}"
            set text_y [expr {$edge < 0 ? -55 : 40}]
            lappend lines "T \{$port\} [expr {$x - 10}] $text_y 0 0 0.2 0.2 \{\}"
        }
        set direction [dict get $port_roles $port direction]
        lappend lines "B 5 [coordinate [expr {$x - 2.5}]] [coordinate [expr {$y - 2.5}]] [coordinate [expr {$x + 2.5}]] [coordinate [expr {$y + 2.5}]] \{name=$port dir=$direction sim_pinnumber=$number\}"
    }
    return "[join $lines \n]\n"
}

# The result's path as the written files name it: inside the project it is relative to the
# project, so that the files do not depend on where the project lies.
proc ::lewtrim::write::source_name {path} {
    set root $::lewtrim::run::root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# lewtrim write ?RESULT? ?--out DIR?
proc ::lewtrim::write {args} {
    set root $::lewtrim::run::root
    set path [file join $root design darlington_amp sizing.tcl]
    set out ""
    set given 0
    while {[llength $args] > 0} {
        set args [lassign $args word]
        if {$word eq "--out"} {
            if {[llength $args] == 0} {
                error "--out needs a folder"
            }
            set args [lassign $args out]
        } elseif {[string match -* $word] || $given} {
            error "unexpected argument '$word' ([::lewtrim::usage::line write])"
        } else {
            set path $word
            set given 1
        }
    }

    set result [::lewtrim::result::sizing $path]
    set source [::lewtrim::write::source_name $path]
    set block [dict get $result block]
    if {$out eq ""} {
        set out [file join $root design $block]
    }
    if {[file exists $out] && ![file isdirectory $out]} {
        error "--out names the file $out, where a folder is needed"
    }

    # Every text is made before any file is touched, and each file goes to a temporary name
    # first, so a failure leaves the folder as it was.
    set texts [dict create \
        $block.spice [::lewtrim::write::spice $result $source] \
        $block.sch [::lewtrim::write::schematic $result $source] \
        $block.sym [::lewtrim::write::symbol $result $source]]
    file mkdir $out
    set temporaries {}
    if {[catch {
        dict for {name text} $texts {
            set temporary [file join $out .$name.new]
            lappend temporaries $temporary
            ::lewtrim::run::write $temporary $text
        }
    } message]} {
        file delete {*}$temporaries
        error "cannot write into $out: $message"
    }
    dict for {name text} $texts {
        file rename -force [file join $out .$name.new] [file join $out $name]
        puts "wrote [file join $out $name]"
    }
}
