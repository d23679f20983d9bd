# lewtrim check: operating point of a sizing result at every corner of its limits
namespace eval ::lewtrim::check {
    variable ports {inp inn outp outn vdd}
}

proc ::lewtrim::check {args} {
    set path [file join $::lewtrim::run::root design darlington_amp sizing.tcl]
    set usage [::lewtrim::usage::line check]
    set jobs 0
    set wired 1
    set level ""
    set given 0
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -glob -- $option {
            --jobs {
                set args [lassign $args jobs]
                ::lewtrim::usage::jobs $jobs
            }
            --no-wiring {
                set wired 0
            }
            --input-level {
                set args [lassign $args level]
                if {![string is double -strict $level] || !($level >= 0 && $level < Inf)} {
                    error "--input-level needs a voltage from 0 to the supply, not '$level'"
                }
            }
            -* {
                error "unknown option '$option' ($usage)"
            }
            default {
                if {$given} {
                    error "one sizing result at a time ($usage)"
                }
                set path [file normalize $option]
                set given 1
            }
        }
    }

    # Result, netlist and limits
    set result [::lewtrim::result::sizing $path]
    set least [::lewtrim::check::least_currents $result $path]
    set block [dict get $result block]
    set limits [file join $::lewtrim::run::root signoff $block.limits.toml]
    set spec [::lewtrim::spec::read $limits]
    set limit [::lewtrim::check::limit $spec]
    set port_limit [::lewtrim::check::port_limit [file join $::lewtrim::run::root signoff $block.toml]]
    set corners [::lewtrim::spec::corners $spec]
    if {$level ne ""} {
        set supply [tcl::mathfunc::min {*}[lmap corner $corners {dict get $corner vdd}]]
        if {$level > $supply} {
            error "--input-level needs a voltage from 0 to the supply of $supply V, not '$level'"
        }
    }

    # The block's wiring table of its last extraction goes in as the sizer puts it in
    if {$wired} {
        set table [file join $::lewtrim::run::root design $block wiring.tcl]
        set netlist [::lewtrim::size::netlist $result [::lewtrim::size::wiring $table $block] $path]
    } else {
        set netlist [::lewtrim::write::spice $result $path]
    }
    set devices [::lewtrim::check::devices $netlist]
    set folder [::lewtrim::run::folder check netlist]
    set netlist_path [file join $folder $block.spice]
    ::lewtrim::run::write $netlist_path $netlist
    set scales [::lewtrim::bench::scales $netlist_path]

    # One operating point a corner and ibias scale
    set runs {}
    set labels {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach scale $scales {
            set label [::lewtrim::check::label $name $scale [llength $scales]]
            lappend labels [list $name $label]
            lappend runs [list [::lewtrim::run::folder check [string map {" " _ , ""} $label]] \
                [::lewtrim::check::deck $block $corner $netlist_path $devices $scale $level]]
        }
    }
    set logs [::lewtrim::run::batch $runs $jobs]

    # Each corner keeps the worst over the ibias scales: the largest VCE and port current, the
    # least VCB, and the largest supply current; the port levels are those at nominal ibias.
    set vce {}
    set ports {}
    set levels {}
    set currents {}
    foreach entry $labels log $logs {
        lassign $entry name label
        set reading [::lewtrim::check::readings $log $label $devices]
        lappend vce {*}[dict get $reading vce]
        lappend currents [list supply $label [dict get $reading levels idd_ma]]
        dict for {device value} [dict get $reading levels ic] {
            lappend currents [list $device $label $value]
        }
        set here [dict get $reading levels]
        set port 0.0
        foreach key {i_inp_ua i_inn_ua i_outp_ua i_outn_ua} {
            set port [expr {max($port, abs([dict get $here $key]))}]
        }
        lappend ports [list ports $label $port]
        if {![dict exists $levels $name]} {
            dict set levels $name $here
            continue
        }
        set kept [dict get $levels $name]
        if {[dict get $here idd_ma] > [dict get $kept idd_ma]} {
            dict set kept idd_ma [dict get $here idd_ma]
        }
        dict for {device value} [dict get $here vcb] {
            if {$value < [dict get $kept vcb $device]} {
                dict set kept vcb $device $value
            }
        }
        dict for {device value} [dict get $here ic] {
            if {$value < [dict get $kept ic $device]} {
                dict set kept ic $device $value
            }
        }
        if {[::lewtrim::check::nominal $label]} {
            foreach key {vcm_in_v vcm_out_v i_inp_ua i_inn_ua i_outp_ua i_outn_ua} {
                dict set kept $key [dict get $here $key]
            }
        }
        dict set levels $name $kept
    }
    set worst_vce {}
    foreach reading $vce {
        lassign $reading device label value
        set name [lindex [split $label ,] 0]
        if {![dict exists $worst_vce $device $name] || $value > [dict get $worst_vce $device $name]} {
            dict set worst_vce $device $name $value
        }
    }
    set table {}
    dict for {device by_corner} $worst_vce {
        dict for {name value} $by_corner {
            lappend table [list $device $name $value]
        }
    }

    # Report and verdict
    puts [::lewtrim::check::report $path $corners $devices $table $levels $level]
    puts [expr {$wired ? "wiring of design/$block/wiring.tcl included" : "no wiring"}]
    if {[llength $scales] > 1} {
        puts "ibias at [join $scales {, }] times the generator's nominal; each figure is the worst of the three, the levels are at nominal"
    }
    puts "DAC codes 0, 32 and 63 not run: the block has no trim DAC yet"
    set verdict [::lewtrim::check::verdict $vce $limit]
    set port_verdict [::lewtrim::check::verdict $ports $port_limit "port current"]
    set alive [::lewtrim::check::alive $currents $least]
    set lines {}
    set below {}
    foreach reading [dict get $alive rejected] {
        dict incr below [::lewtrim::check::stage [lindex $reading 0]]
    }
    dict for {stage count} $below {
        lassign [dict get $alive least $stage] device corner value
        set what [expr {$stage eq "supply" ? "supply current" : "collector current of a [string toupper $stage] unit"}]
        lappend lines [format "the block does not amplify: %d readings of %s below the least %g mA of the block spec's least_current, the least %.4g mA%s at %s" \
            $count $what [dict get $least $stage] $value [expr {$stage eq "supply" ? "" : " on $device"}] $corner]
    }
    if {![dict get $verdict pass]} {
        lassign [dict get $verdict largest] device corner value
        lappend lines [format "%d readings of VCE above the vce_max limit of %s V, the largest %.4f V on %s at %s:" \
            [llength [dict get $verdict rejected]] $limit $value $device $corner]
        foreach reading [dict get $verdict rejected] {
            lassign $reading device corner value
            lappend lines [format "  %-10s at %-14s VCE %.4f V" $device $corner $value]
        }
    }
    if {![dict get $port_verdict pass]} {
        lassign [dict get $port_verdict largest] - corner value
        lappend lines [format "%d readings of port DC current above the port_dc_current limit of %s uA, the largest %.2f uA at %s" \
            [llength [dict get $port_verdict rejected]] $port_limit $value $corner]
    }
    if {[llength $lines] > 0} {
        error [join $lines \n]
    }
    lassign [dict get $verdict largest] device corner value
    lassign [dict get $port_verdict largest] - port_corner port_value
    set floors {}
    dict for {stage reading} [dict get $alive least] {
        lassign $reading device where current
        lappend floors [format "%s %.4g mA%s at %s (least %g mA)" $stage $current \
            [expr {$stage eq "supply" ? "" : " on $device"}] $where [dict get $least $stage]]
    }
    puts [format "pass: largest VCE %.4f V on %s at %s, limit %s V; largest port current %.3f uA at %s, limit %s uA" \
        $value $device $corner $limit $port_value $port_corner $port_limit]
    puts "least currents: [join $floors {; }]"
}

# Least currents of a working block, from the block spec that the result names: the supply and
# the collector current of each npn13G2 of a stage, in mA
proc ::lewtrim::check::least_currents {result path} {
    if {![dict exists $result spec]} {
        error "$path names no block spec, whose least_current the check needs"
    }
    set spec_path [dict get $result spec]
    if {[file pathtype $spec_path] ne "absolute"} {
        set spec_path [file join $::lewtrim::run::root $spec_path]
    }
    set spec [::lewtrim::result::load $spec_path]
    if {![dict exists $spec least_current]} {
        error "$spec_path has no least_current {supply I q1 I q2 I qd I}"
    }
    set given [dict get $spec least_current]
    if {[catch {dict size $given}]} {
        error "$spec_path: least_current is not a list of names and currents"
    }
    set least {}
    foreach stage {supply q1 q2 qd} {
        if {![dict exists $given $stage]} {
            error "$spec_path: least_current has no $stage"
        }
        if {[catch {::lewtrim::spice::size "least_current $stage" [dict get $given $stage]} current]} {
            error "$spec_path: $current"
        }
        dict set least $stage [expr {$current * 1e3}]
    }

    # The output pair's own least, which a spec that offers the pair gives
    if {[dict exists $given qx]} {
        if {[catch {::lewtrim::spice::size "least_current qx" [dict get $given qx]} current]} {
            error "$spec_path: $current"
        }
        dict set least qx [expr {$current * 1e3}]
    }
    foreach stage [dict keys $given] {
        if {![dict exists $least $stage]} {
            error "$spec_path: least_current names no stage $stage (supply, q1, q2, qd or qx)"
        }
    }
    return $least
}

# Stage of an npn13G2 instance, or supply
proc ::lewtrim::check::stage {device} {
    if {$device eq "supply"} {
        return supply
    }
    if {![regexp -nocase {^X(Q1|Q2|QD|QX)} $device -> stage]} {
        error "$device is of no stage of the block (Q1, Q2, the diode QD or the output pair QX)"
    }
    return [string tolower $stage]
}

# Verdict on a list of {device corner mA}, where device is an npn13G2 or supply, against the least
# current of its stage: the least reading of each stage and those below
proc ::lewtrim::check::alive {readings least} {
    if {[llength $readings] == 0} {
        error "no current to judge"
    }
    set lowest {}
    set rejected {}
    foreach reading $readings {
        if {[llength $reading] != 3} {
            error "a current reading is not {device corner value}: $reading"
        }
        lassign $reading device corner value
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "current of $device at $corner is no finite number: $value"
        }
        set stage [stage $device]
        if {![dict exists $least $stage]} {
            error "no least current of stage $stage"
        }
        if {![dict exists $lowest $stage] || $value < [lindex [dict get $lowest $stage] 2]} {
            dict set lowest $stage $reading
        }
        if {$value < [dict get $least $stage]} {
            lappend rejected $reading
        }
    }
    return [dict create pass [expr {[llength $rejected] == 0}] least $lowest rejected $rejected]
}

# A run's name: the corner, with the ibias scale when the block has the pin
proc ::lewtrim::check::label {corner scale count} {
    if {$count == 1} {
        return $corner
    }
    return [format "%s, ibias %g" $corner $scale]
}

proc ::lewtrim::check::nominal {label} {
    expr {![regexp {, ibias (\S+)$} $label -> scale] || $scale == 1}
}

# Limit of our own port_dc_current row, from the block's sign-off configuration
proc ::lewtrim::check::port_limit {path} {
    set config [::lewtrim::spec::read $path]
    if {[dict exists $config spec]} {
        foreach row [dict get $config spec] {
            if {[dict get $row name] eq "port_dc_current"} {
                if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
                    error "the port_dc_current row of $path has no max"
                }
                return [dict get $row max]
            }
        }
    }
    error "$path has no port_dc_current row"
}

# Limit of the vce_max row
proc ::lewtrim::check::limit {spec} {
    set row [::lewtrim::spec::row $spec vce_max]
    if {![dict exists $row max]} {
        error "the vce_max row has no max"
    }
    set limit [dict get $row max]
    if {![string is double -strict $limit]} {
        error "the vce_max row's max is no number: $limit"
    }
    return $limit
}

# Every npn13G2 instance of a netlist as {name collector base emitter}
proc ::lewtrim::check::devices {netlist} {
    set devices {}
    foreach device [::lewtrim::spice::devices $netlist] {
        if {[dict get $device letter] eq "x" && [string equal -nocase [dict get $device model] npn13G2]
                && [llength [dict get $device nodes]] == 4} {
            lappend devices [list [dict get $device name] {*}[lrange [dict get $device nodes] 0 2]]
        }
    }
    if {[llength $devices] == 0} {
        error "the netlist holds no npn13G2"
    }
    return $devices
}

# Voltage of a net of the block, seen from the deck's top level
proc ::lewtrim::check::probe {net} {
    variable ports
    set net [string tolower $net]
    if {$net in $ports} {
        return "v($net)"
    }
    if {$net in {vss 0}} {
        return "0"
    }
    return "v(xdut.$net)"
}

proc ::lewtrim::check::vector {kind device} {
    return "${kind}_[string tolower $device]"
}

proc ::lewtrim::check::output_stage {device} {
    regexp -nocase {^XQ2} $device
}

# Operating point deck of one corner, with the ports set as in benches/dc.sp. A block with an
# ibias pin is fed by benches/ibias.inc at the given scale. An input level holds both inputs
# there in place of their own open level, as a source of another block would.
proc ::lewtrim::check::deck {block corner netlist_path devices {scale 1} {level ""}} {
    set lines [list "$block operating point at [dict get $corner name]" \
        [::lewtrim::spec::models $corner] \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"$netlist_path\""]
    set dut "Xdut inp inn outp outn vdd 0 $block"
    if {"ibias" in [::lewtrim::bench::ports $netlist_path]} {
        lappend lines ".include \"[file join $::lewtrim::run::root benches ibias.inc]\"" ".param ibias_scale=$scale"
        set dut [::lewtrim::bench::with_pin $dut [::lewtrim::bench::ports $netlist_path] ibias]
    }
    lappend lines "" "Vsupply vdd 0 {vdd}" $dut ""

    # The 50 ohm resistors start at 1 Tohm, so the first op sees open ports.
    foreach index {1 2 3 4} port {inp inn outp outn} {
        lappend lines "Vsource$index source$index 0 dc 0" "Rsource$index source$index $port 1e12"
    }

    lappend lines "" ".control" "set num_threads=1" "" \
        "op" \
        "let vcm_in_v = (v(inp) + v(inn)) / 2" \
        "let vcm_out_v = (v(outp) + v(outn)) / 2" \
        "print vcm_in_v vcm_out_v" ""
    foreach index {1 2 3 4} port_level {vcm_in_v vcm_in_v vcm_out_v vcm_out_v} {
        if {$level ne "" && $index <= 2} {
            lappend lines "alter vsource$index dc = $level" "alter rsource$index = 50"
        } else {
            lappend lines "alter vsource$index dc = \$&$port_level" "alter rsource$index = 50"
        }
    }

    lappend lines "" "op" \
        "let idd_ma = -i(vsupply) * 1e3" \
        "let i_inp_ua = -i(vsource1) * 1e6" \
        "let i_inn_ua = -i(vsource2) * 1e6" \
        "let i_outp_ua = -i(vsource3) * 1e6" \
        "let i_outn_ua = -i(vsource4) * 1e6" \
        "print idd_ma i_inp_ua i_inn_ua i_outp_ua i_outn_ua"
    foreach device $devices {
        lassign $device name collector base emitter
        lappend lines "let [vector vce $name] = [probe $collector] - [probe $emitter]"
        if {[output_stage $name]} {
            lappend lines "let [vector vcb $name] = [probe $collector] - [probe $base]"
        }
        lappend lines "print [vector vce $name]"
        if {[output_stage $name]} {
            lappend lines "print [vector vcb $name]"
        }
        lappend lines "let [vector ic $name] = @q.xdut.[string tolower $name].qnpn13g2\[ic\] * 1e3" \
            "print [vector ic $name]"
    }
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

proc ::lewtrim::check::number {values name corner} {
    if {![dict exists $values $name]} {
        error "no $name in the operating point at $corner"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "$name at $corner is no finite number: $value"
    }
    return $value
}

# Figures of one corner's log: vce as a list of {device corner vce}, vcb and levels as dicts
proc ::lewtrim::check::readings {log corner devices} {
    set values [::lewtrim::run::values $log "the operating point at $corner"]
    set vce {}
    set vcb {}
    set collector {}
    foreach device $devices {
        set name [lindex $device 0]
        lappend vce [list $name $corner [number $values [vector vce $name] $corner]]
        if {[output_stage $name]} {
            dict set vcb $name [number $values [vector vcb $name] $corner]
        }
        dict set collector $name [number $values [vector ic $name] $corner]
    }
    set levels {}
    foreach name {vcm_in_v vcm_out_v idd_ma i_inp_ua i_inn_ua i_outp_ua i_outn_ua} {
        dict set levels $name [number $values $name $corner]
    }
    dict set levels vcb $vcb
    dict set levels ic $collector
    return [dict create vce $vce levels $levels]
}

# Verdict on a list of {device corner vce}: pass, the largest reading and the rejected ones
proc ::lewtrim::check::verdict {readings limit {what VCE}} {
    if {![string is double -strict $limit] || $limit != $limit} {
        error "the $what limit is no number: $limit"
    }
    if {[llength $readings] == 0} {
        error "no $what to judge"
    }
    set largest {}
    set rejected {}
    foreach reading $readings {
        if {[llength $reading] != 3} {
            error "a $what reading is not {device corner value}: $reading"
        }
        lassign $reading device corner value
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$what of $device at $corner is no finite number: $value"
        }
        if {$largest eq "" || $value > [lindex $largest 2]} {
            set largest $reading
        }
        if {$value > $limit} {
            lappend rejected $reading
        }
    }
    return [dict create pass [expr {[llength $rejected] == 0}] largest $largest rejected $rejected]
}

# Tables of VCE, VCB of Q2, port levels and supply current by corner
proc ::lewtrim::check::report {path corners devices vce levels {held ""}} {
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    set header [format %-14s ""]
    foreach name $names {
        append header [format %14s $name]
    }
    set table {}
    foreach reading $vce {
        lassign $reading device corner value
        dict set table $device $corner $value
    }

    if {$held eq ""} {
        set lines [list "operating point of $path, ports held at their open levels through 50 ohm" ""]
    } else {
        set lines [list "operating point of $path, inputs held at $held V and outputs at their open level through 50 ohm" ""]
    }
    lappend lines "VCE of every npn13G2 (V)" $header
    foreach device $devices {
        set name [lindex $device 0]
        set line [format %-14s $name]
        foreach corner $names {
            append line [format %14.4f [dict get $table $name $corner]]
        }
        lappend lines $line
    }

    lappend lines "" "VCB of Q2 (V)" $header
    foreach device $devices {
        set name [lindex $device 0]
        if {![output_stage $name]} continue
        set line [format %-14s $name]
        foreach corner $names {
            append line [format %14.4f [dict get $levels $corner vcb $name]]
        }
        lappend lines $line
    }

    lappend lines "" "collector current of every npn13G2, least over the runs (mA)" $header
    foreach device $devices {
        set name [lindex $device 0]
        set line [format %-14s $name]
        foreach corner $names {
            append line [format %14.4f [dict get $levels $corner ic $name]]
        }
        lappend lines $line
    }

    lappend lines "" "ports and supply" $header
    foreach {key label} {vcm_in_v "input cm, V" vcm_out_v "output cm, V" idd_ma "supply, mA" \
            i_inp_ua "inp, uA" i_inn_ua "inn, uA" i_outp_ua "outp, uA" i_outn_ua "outn, uA"} {
        set line [format %-14s $label]
        foreach corner $names {
            append line [format %14.4f [dict get $levels $corner $key]]
        }
        lappend lines $line
    }

    # Common-mode ranges
    lappend lines ""
    foreach {key label} {vcm_in_v "input common mode" vcm_out_v "output common mode"} {
        set low {}
        set high {}
        foreach corner $names {
            set value [dict get $levels $corner $key]
            if {$low eq "" || $value < [lindex $low 1]} {
                set low [list $corner $value]
            }
            if {$high eq "" || $value > [lindex $high 1]} {
                set high [list $corner $value]
            }
        }
        lappend lines [format "%s %.4f V at %s to %.4f V at %s" $label \
            [lindex $low 1] [lindex $low 0] [lindex $high 1] [lindex $high 0]]
    }
    return [join $lines \n]
}
