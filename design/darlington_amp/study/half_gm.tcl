#!/usr/bin/env tclsh
# Per-half transconductance |y21 - y12| of a darlington_amp netlist, against gm/(1 + gm RE) by hand
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
lappend auto_path [file join $root lib]
package require lewtrim
foreach {name value} {PDK_ROOT /opt/pdk PDK ihp-sg13g2} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        set ::env($name) $value
    }
}

namespace eval ::half_gm {
    variable usage "usage: tclsh design/darlington_amp/study/half_gm.tcl ?--netlist PATH? ?--corner NAME? ... ?--scale X? ?--jobs N?"
    variable ports {inp inn outp outn vdd vss ibias}
    variable frequencies {1e8 1e9 5e9 1e10}
    variable limits signoff/darlington_amp.limits.toml

    # Gain row and port impedance of each half, for the bound on G
    variable gain_db 18
    variable z0 50

    # Every frequency above lies on this sweep's 0.1 GHz grid
    variable sweep {ac lin 100 1e8 1e10}
    variable step 1e8

    # Input move of each operating point of the emitter resistance, V at each input
    variable offset 5e-3
}

# Netlist reading

proc ::half_gm::cell {text} {
    foreach statement [::lewtrim::spice::statements $text] {
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            return [list [lindex $words 1] [lmap port [lrange $words 2 end] {string tolower $port}]]
        }
    }
    error "no .subckt in the netlist"
}

# Q1 and Q2 units of each half. Q1 has its base on the input, Q2 its base on Q1's
# emitter net and its collector on the output, so an output pair (base on the other output) and
# the layout's dummies are left out.
proc ::half_gm::halves {netlist} {
    variable ports
    set text [::lewtrim::run::read_file $netlist]
    lassign [cell $text] name cell_ports
    if {$cell_ports ne $ports} {
        error "$netlist: ports are '$cell_ports', not '$ports'"
    }

    set npn {}
    foreach device [::lewtrim::spice::devices $text $name] {
        if {[dict get $device letter] ne "x" || ![string equal -nocase [dict get $device model] npn13g2]} {
            continue
        }
        lassign [lmap node [dict get $device nodes] {string tolower $node}] collector base emitter
        lappend npn [dict create name [string tolower [dict get $device name]] \
            collector $collector base $base emitter $emitter]
    }

    set npn [lsort -dictionary -index 1 $npn]
    set result [dict create cell $name]
    foreach {half input output} {p inp outp n inn outn} {
        set q1 [lmap unit $npn {expr {[::lewtrim::wires::net [dict get $unit base]] eq $input ? $unit : [continue]}}]
        if {[llength $q1] == 0} {
            error "$netlist: no npn13G2 has its base on $input"
        }
        set drives [lsort -unique [lmap unit $q1 {::lewtrim::wires::net [dict get $unit emitter]}]]
        if {[llength $drives] != 1} {
            error "$netlist: the Q1 units of half $half have their emitters on '$drives', not on one net"
        }
        set q2 [lmap unit $npn {
            expr {[::lewtrim::wires::net [dict get $unit base]] eq $drives && [::lewtrim::wires::net [dict get $unit collector]] eq $output ? $unit : [continue]}
        }]
        if {[llength $q2] == 0} {
            error "$netlist: no npn13G2 has its base on $drives and its collector on $output"
        }
        dict set result $half [dict create drive $drives q1 $q1 q2 $q2]
    }
    return $result
}

# Voltage of a node of the cell at a point of a sweep, where vss is the bench's ground
proc ::half_gm::node {name index} {
    variable ports
    if {$name eq "vss"} {
        return 0
    }
    if {$name in $ports} {
        return "v($name)\[$index\]"
    }
    return "v(xdut.$name)\[$index\]"
}

# The deck

proc ::half_gm::body {cell halves} {
    variable offset
    variable sweep
    set lines [list \
        "Vsupply vdd 0 {vdd}" \
        "Xdut inp inn outp outn vdd 0 $cell" \
        "" \
        "* Port drives: the inputs carry the first run's AC, the outputs the second's" \
        "Vinp drive_inp 0 dc 0 ac 1" \
        "Vinn drive_inn 0 dc 0 ac 1 180" \
        "Voutp drive_outp 0 dc 0 ac 0" \
        "Voutn drive_outn 0 dc 0 ac 0" \
        "" \
        "* The feeds start at 1 Tohm, so the first op sees open ports" \
        "Rinp drive_inp inp 1e12" \
        "Rinn drive_inn inn 1e12" \
        "Routp drive_outp outp 1e12" \
        "Routn drive_outn outn 1e12" \
        "" \
        ".control" \
        "set num_threads=1" \
        "option gmin=1e-14" \
        "" \
        "* open-port levels" \
        "op" \
        "let vcm_in_v = (v(inp) + v(inn)) / 2" \
        "let vcm_out_v = (v(outp) + v(outn)) / 2" \
        "print vcm_in_v vcm_out_v" \
        "let input_high_v = vcm_in_v + $offset" \
        "let input_low_v = vcm_in_v - $offset" \
        "" \
        "* Levels as shell variables, since each analysis starts a plot of its own" \
        {set input_level = "$&vcm_in_v"} \
        {set output_level = "$&vcm_out_v"} \
        {set input_high = "$&input_high_v"} \
        {set input_low = "$&input_low_v"} \
        "" \
        "* ports held at those levels" \
        {alter vinp dc = $input_level} \
        {alter vinn dc = $input_level} \
        {alter voutp dc = $output_level} \
        {alter voutn dc = $output_level} \
        "alter rinp = 1e-3" \
        "alter rinn = 1e-3" \
        "alter routp = 1e-3" \
        "alter routn = 1e-3" \
        "op" \
        "let idd_ma = -i(vsupply) * 1e3" \
        "let i_inp_ua = -i(vinp) * 1e6" \
        "let i_inn_ua = -i(vinn) * 1e6" \
        "let i_outp_ua = -i(voutp) * 1e6" \
        "let i_outn_ua = -i(voutn) * 1e6" \
        "print idd_ma i_inp_ua i_inn_ua i_outp_ua i_outn_ua"]

    # Unit values
    foreach half {p n} {
        set index 0
        foreach unit [dict get $halves $half q2] {
            incr index
            set instance [dict get $unit name]
            set device "@q.xdut.$instance.qnpn13g2"
            set model "@xdut.$instance:npn13g2_nx_vbic"
            set prefix ${half}_q2_$index
            lappend lines \
                "let ${prefix}_ic = $device\[ic\]" \
                "let ${prefix}_ib = $device\[ib\]" \
                "let ${prefix}_ie = $device\[ie\]" \
                "let ${prefix}_gm = $device\[gm\]" \
                "let ${prefix}_dt = v(xdut.$instance.t)" \
                "let ${prefix}_re = $model\[re\]" \
                "let ${prefix}_xre = $model\[xre\]" \
                "let ${prefix}_tnom = $model\[tnom\]" \
                "print ${prefix}_ic ${prefix}_ib ${prefix}_ie ${prefix}_gm ${prefix}_dt ${prefix}_re ${prefix}_xre ${prefix}_tnom"
        }
        set index 0
        foreach unit [dict get $halves $half q1] {
            incr index
            set device "@q.xdut.[dict get $unit name].qnpn13g2"
            set prefix ${half}_q1_$index
            lappend lines "let ${prefix}_ic = $device\[ic\]" "let ${prefix}_gm = $device\[gm\]" \
                "print ${prefix}_ic ${prefix}_gm"
        }
    }

    # Emitter resistance seen by the differential signal, from DC sweeps of each input by
    # +/-offset from the held levels. The difference of the two inputs' moves takes out the common
    # mode, and with it the tail wiring that only the common-mode current uses. A sweep starts
    # from the held levels because a fresh op of an extracted netlist with its inputs moved failed
    # at fast_cold. reltol is tight because the emitter pins move by some 100 uV on top of 0.2 V.
    set saved {}
    foreach half {p n} {
        foreach unit [dict get $halves $half q2] {
            lappend saved "@q.xdut.[dict get $unit name].qnpn13g2\[ie\]"
        }
    }
    lappend lines "" "* each input moved by +/-$offset V" "save all [join $saved]" "option reltol=1e-6"
    foreach source {vinp vinn} {
        foreach move {up down} end {high low} increment [list $offset -$offset] {
            set port [string range $source 1 end]
            lappend lines "dc $source \$input_level \$input_$end $increment" \
                "let ${source}_${move}_v = [node $port 1] - [node $port 0]" \
                "print ${source}_${move}_v"
            foreach half {p n} {
                set index 0
                foreach unit [dict get $halves $half q2] {
                    incr index
                    set prefix ${half}_q2_${index}_${source}_$move
                    set current "@q.xdut.[dict get $unit name].qnpn13g2\[ie\]"
                    set emitter [dict get $unit emitter]
                    lappend lines \
                        "let ${prefix}_ie = $current\[1\] - $current\[0\]" \
                        "let ${prefix}_ve = [node $emitter 1] - [node $emitter 0]" \
                        "print ${prefix}_ie ${prefix}_ve"
                }
            }
        }
    }
    lappend lines "option reltol=1e-3"

    # Inputs driven, outputs held
    lappend lines "" "* inputs driven in antiphase, outputs held" $sweep \
        "let y21 = (i(voutn) - i(voutp)) / (v(inp) - v(inn))" \
        "let y21_p = -i(voutp) / v(inp)" \
        "let y21_n = -i(voutn) / v(inn)" \
        "let follower = (v(xdut.[dict get $halves p drive]) - v(xdut.[dict get $halves n drive])) / (v(inp) - v(inn))"
    lappend lines {*}[points {y21 y21_p y21_n follower}]

    # Outputs driven, inputs held
    lappend lines "" "* outputs driven in antiphase, inputs held" \
        "alter @vinp\[acmag\] = 0" "alter @vinn\[acmag\] = 0" \
        "alter @voutp\[acmag\] = 1" "alter @voutn\[acmag\] = 1" "alter @voutn\[acphase\] = 180" \
        $sweep \
        "let y12 = (i(vinn) - i(vinp)) / (v(outp) - v(outn))" \
        "let y12_p = -i(vinp) / v(outp)" \
        "let y12_n = -i(vinn) / v(outn)"
    lappend lines {*}[points {y12 y12_p y12_n}]
    lappend lines ".endc"
    return [join $lines \n]
}

# Real and imaginary parts of vectors of the last sweep at each frequency, as f<index>_<name>_re
# and _im. Each sweep prints its own points, since ngspice numbers its plots in no fixed order.
proc ::half_gm::points {names} {
    variable frequencies
    variable step
    set lines {}
    foreach frequency $frequencies {
        set index [expr {round($frequency / $step) - 1}]
        set printed {}
        lappend lines "let f${index}_hz = real(frequency\[$index\])"
        lappend printed f${index}_hz
        foreach name $names {
            foreach part {real imag} suffix {re im} {
                lappend lines "let f${index}_${name}_$suffix = ${part}($name\[$index\])"
                lappend printed f${index}_${name}_$suffix
            }
        }
        lappend lines "print [join $printed]"
    }
    return $lines
}

# Printed values

proc ::half_gm::values {log where} {
    set result {}
    foreach line [split $log \n] {
        if {![regexp {^\s*(?:[a-z]+\d+\.)?([a-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unparsed value of $name in $where: $line"
        }
        dict set result $name $value
    }
    return $result
}

# y21 - y12 of the whole block or of one half (suffix _p or _n) at one point, as {re im}
proc ::half_gm::admittance {values tag suffix} {
    list [expr {[value $values ${tag}_y21${suffix}_re] - [value $values ${tag}_y12${suffix}_re]}] \
        [expr {[value $values ${tag}_y21${suffix}_im] - [value $values ${tag}_y12${suffix}_im]}]
}

proc ::half_gm::magnitude {pair} {
    lassign $pair re im
    expr {hypot($re, $im)}
}

proc ::half_gm::complex {re im} {
    format "%+.5f%+.5fj" $re $im
}

proc ::half_gm::value {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    return [dict get $values $name]
}

# Hand figure of one half from its Q2 units: gm summed, and RE as the parallel value of each
# unit's emitter resistance, the model's re at the unit's own temperature plus what the
# differential signal sees from its emitter pin
proc ::half_gm::hand {values half count temp} {
    set units {}
    set conductance 0.0
    for {set index 1} {$index <= $count} {incr index} {
        foreach key {ic gm dt re xre tnom} {
            set $key [value $values ${half}_q2_${index}_$key]
        }
        set moved {}
        foreach key {ie ve} {
            set prefix ${half}_q2_$index
            dict set moved $key [expr {[value $values ${prefix}_vinp_up_$key] - [value $values ${prefix}_vinp_down_$key] \
                - [value $values ${prefix}_vinn_up_$key] + [value $values ${prefix}_vinn_down_$key]}]
        }
        set kelvin [expr {$temp + $dt + 273.15}]
        set re_hot [expr {$re * pow($kelvin / ($tnom + 273.15), $xre)}]
        set resistor [expr {[dict get $moved ve] / -[dict get $moved ie]}]
        set total [expr {$re_hot + $resistor}]
        lappend units [dict create ic $ic gm $gm dt $dt re $re xre $xre tnom $tnom kelvin $kelvin \
            re_hot $re_hot resistor $resistor total $total]
        set conductance [expr {$conductance + 1.0 / $total}]
    }
    set gm [sum $values ${half}_q2 $count gm]
    set ic [sum $values ${half}_q2 $count ic]
    set degeneration [expr {1.0 / $conductance}]
    dict create units $units gm $gm re $degeneration figure [expr {$gm / (1.0 + $gm * $degeneration)}] \
        ic $ic beta [expr {$ic / [sum $values ${half}_q2 $count ib]}]
}

proc ::half_gm::sum {values prefix count key} {
    set total 0.0
    for {set index 1} {$index <= $count} {incr index} {
        set total [expr {$total + [value $values ${prefix}_${index}_$key]}]
    }
    return $total
}

# Report of one run

proc ::half_gm::report {run values halves} {
    variable frequencies
    variable step
    variable offset
    variable gain_db
    variable z0
    set corner [dict get $run corner]
    set temp [dict get $corner temp]
    set lines {}
    lappend lines "== [dict get $run netlist] at [dict get $corner name] ([dict get $corner temp] C, vdd [dict get $corner vdd] V), ibias scale [dict get $run scale]"
    lappend lines [format "Q1 and Q2 units of each half: %d and %d" [llength [dict get $halves p q1]] [llength [dict get $halves p q2]]]
    lappend lines [format "operating point under gmin %s: inputs at %.4f V, outputs at %.4f V, supply %.3f mA" \
        [dict get $run gmin] [value $values vcm_in_v] [value $values vcm_out_v] [value $values idd_ma]]
    lappend lines [format "port currents into the block: inp %.3f, inn %.3f, outp %.3f, outn %.3f uA" \
        [value $values i_inp_ua] [value $values i_inn_ua] [value $values i_outp_ua] [value $values i_outn_ua]]
    lappend lines ""

    # Admittances
    lappend lines [format "%-6s %-22s %-22s %-22s %-8s %-8s %-8s %-11s %s" f/GHz y21/S y12/S y21-y12/S G/S "half p" "half n" |1-GZ0|/dB v(b2)/v(in)]
    foreach frequency $frequencies {
        set tag f[expr {round($frequency / $step) - 1}]
        set hz [value $values ${tag}_hz]
        if {abs($hz - $frequency) > 1e-6 * $frequency} {
            error "the sweep's point $tag is at $hz Hz, not $frequency"
        }
        foreach half {"" _p _n} {
            set g$half [admittance $values $tag $half]
        }
        dict set magnitudes $frequency [magnitude $g]
        set cells [lmap name {y21 y12} {complex [value $values ${tag}_${name}_re] [value $values ${tag}_${name}_im]}]
        lassign $g re im
        set matched [expr {20 * log10(hypot(1 - $re * $z0, $im * $z0))}]
        lappend lines [format "%-6g %-22s %-22s %-22s %-8.5f %-8.5f %-8.5f %-11.2f %s" [expr {$frequency / 1e9}] {*}$cells [complex {*}$g] \
            [magnitude $g] [magnitude $g_p] [magnitude $g_n] $matched [complex [value $values ${tag}_follower_re] [value $values ${tag}_follower_im]]]
    }
    set top [lindex $frequencies end]
    set bound [expr {(pow(10, $gain_db / 20.0) + 1) / $z0}]
    lappend lines [format "at %g GHz G is %.5f S, %.1f%% of the %.5f S that %g dB needs with matched ports and no load" \
        [expr {$top / 1e9}] [dict get $magnitudes $top] [expr {100 * [dict get $magnitudes $top] / $bound}] $bound $gain_db]
    lappend lines ""

    # Hand figure
    set low f[expr {round([lindex $frequencies 0] / $step) - 1}]
    set measured [dict get $magnitudes [lindex $frequencies 0]]
    set count [llength [dict get $halves p q2]]
    set hand [hand $values p $count $temp]
    lappend lines "hand figure of half p at [expr {[lindex $frequencies 0] / 1e9}] GHz, Q2 units from the op:"
    lappend lines [format "  %-10s %8s %8s %7s %9s %9s %9s %9s" unit Ic/mA gm/S dT/K "re(tnom)" "re(T)" "RE pin" "re+RE"]
    foreach unit [dict get $hand units] device [dict get $halves p q2] {
        lappend lines [format "  %-10s %8.4f %8.5f %7.2f %9.4f %9.4f %9.4f %9.4f" [dict get $device name] \
            [expr {[dict get $unit ic] * 1e3}] [dict get $unit gm] [dict get $unit dt] [dict get $unit re] \
            [dict get $unit re_hot] [dict get $unit resistor] [dict get $unit total]]
    }
    set first [lindex [dict get $hand units] 0]
    lappend lines [format "  re(T) = re(tnom) * (T / Tnom)^xre with T = %g C + dT, Tnom = %g C, xre = %g (unit 1: %.4f * (%.2f / %.2f)^%g = %.4f ohm)" \
        $temp [dict get $first tnom] [dict get $first xre] [dict get $first re] [dict get $first kelvin] \
        [expr {[dict get $first tnom] + 273.15}] [dict get $first xre] [dict get $first re_hot]]
    lappend lines [format "  RE pin = dV(emitter pin) / dIe for a differential move, from DC sweeps of each input by +/-%g mV, the emitter resistor and the wiring that carries this unit's signal" [expr {$offset * 1e3}]]
    lappend lines [format "  gm = sum of gm = %.5f S (Ic = %.4f mA, beta = Ic/Ib = %.1f)" \
        [dict get $hand gm] [expr {[dict get $hand ic] * 1e3}] [dict get $hand beta]]
    lappend lines [format "  RE = 1 / sum of 1/(re+RE) = %.4f ohm" [dict get $hand re]]
    lappend lines [format "  gm RE = %.4f" [expr {[dict get $hand gm] * [dict get $hand re]}]]
    lappend lines [format "  gm/(1 + gm RE) = %.5f S" [dict get $hand figure]]

    # Against the simulation
    set follower [value $values ${low}_follower_re]
    set q1_count [llength [dict get $halves p q1]]
    set q1_gm [sum $values p_q1 $q1_count gm]
    set q1_ic [sum $values p_q1 $q1_count ic]
    set tap [expr {$measured / [dict get $hand beta]}]
    lappend lines [format "  G simulated = %.5f S, %.4f of the hand figure (%+.2f%%)" $measured \
        [expr {$measured / [dict get $hand figure]}] [expr {100 * ($measured / [dict get $hand figure] - 1)}]]
    lappend lines [format "  Q1 follower gain v(b2)/v(in) = %.5f (Q1 of half p: Ic = %.4f mA, gm = %.5f S)" $follower [expr {$q1_ic * 1e3}] $q1_gm]
    lappend lines [format "  follower gain * hand figure = %.5f S, G simulated is %.4f of it" \
        [expr {$follower * [dict get $hand figure]}] [expr {$measured / ($follower * [dict get $hand figure])}]]
    lappend lines [format "  tap path, at most G/beta = %.5f S (Q1's collector signal is Q2's base current, part of it drawn from the output through RLB)" $tap]
    set other [hand $values n [llength [dict get $halves n q2]] $temp]
    lappend lines [format "  half n: gm = %.5f S, RE = %.4f ohm, gm/(1 + gm RE) = %.5f S" [dict get $other gm] [dict get $other re] [dict get $other figure]]
    return [join $lines \n]
}

# Runs

proc ::half_gm::main {arguments} {
    variable usage
    variable limits
    variable ::root
    set netlist [file join $root design darlington_amp darlington_amp.spice]
    set corners {}
    set scale 1
    set jobs 1
    if {[llength $arguments] % 2} {
        error "[lindex $arguments end] needs a value ($usage)"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --netlist {set netlist [file normalize $value]}
            --corner {lappend corners $value}
            --scale {set scale $value}
            --jobs {set jobs [::lewtrim::spice::count --jobs $value]}
            default {error "unknown option '$option' ($usage)"}
        }
    }
    if {[llength $corners] == 0} {
        set corners slow_hot
    }

    set halves [halves $netlist]
    set spec [::lewtrim::spec::read [file join $root $limits]]
    set body [body [dict get $halves cell] $halves]

    # A netlist inside the project is named by its path from the root, which also keeps the run
    # folders of two netlists of one file name apart
    set shown $netlist
    if {[string first $root/ $netlist] == 0} {
        set shown [string range $netlist [string length $root/] end]
    }
    set label [regsub -all {[^A-Za-z0-9]+} [file rootname $shown] _]

    set decks {}
    set runs {}
    foreach name $corners {
        set corner [::lewtrim::spec::corner $spec $name]
        set folder [::lewtrim::run::folder half_gm ${label}_${name}_$scale]
        lappend decks [list $folder [::lewtrim::bench::deck "$shown half transconductance at $name" $corner $netlist $body "" $scale]]
        lappend runs [dict create corner $corner netlist $shown scale $scale]
    }

    set reports {}
    foreach run $runs outcome [::lewtrim::run::outcomes $decks $jobs] {
        if {[dict get $outcome status] ne "ok"} {
            error "ngspice failed: [dict get $outcome reason] in [dict get $outcome folder]"
        }
        set text [::lewtrim::run::read_file [file join [dict get $outcome folder] deck.sp]]
        dict set run gmin [::lewtrim::run::current_gmin $text]
        set values [values [dict get $outcome log] [dict get $outcome folder]]
        lappend reports [report $run $values $halves]
    }
    puts [join $reports \n\n]
}

if {[catch {::half_gm::main $::argv} message]} {
    puts stderr "half_gm: $message"
    exit 1
}
