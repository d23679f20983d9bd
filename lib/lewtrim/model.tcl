# Equation model of the darlington_amp half circuit: bias, S-parameters and noise figure
package require math::complexnumbers

namespace eval ::lewtrim::model {
    namespace path ::math::complexnumbers
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable reference_kelvin 290.0
    variable port_ohm 50.0
    variable half_nets {in t f b2 e2 out}
}

# Kit model files

proc ::lewtrim::model::models_folder {} {
    return [file join [::lewtrim::run::kit] libs.tech ngspice models]
}

proc ::lewtrim::model::file_lines {path} {
    if {![file readable $path]} {
        error "missing model file: $path"
    }
    return [split [::lewtrim::run::read_file $path] \n]
}

proc ::lewtrim::model::pairs {line} {
    set result {}
    foreach {match name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s']+)} $line] {
        # The closing parenthesis of a .model statement sticks to its last value
        while {[regexp -all {\)} $value] > [regexp -all {\(} $value]} {
            set value [string range $value 0 end-1]
        }
        dict set result [string tolower $name] [string trim $value ']
    }
    return $result
}

# The .param lines of one .LIB section of a corner file
proc ::lewtrim::model::section_params {path section} {
    set inside 0
    set found 0
    set result {}
    foreach line [file_lines $path] {
        if {[regexp -nocase "^\\s*\\.lib\\s+$section\\s*$" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.endl} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^\s*\.param\s} $line]} {
            set result [dict merge $result [pairs $line]]
        }
    }
    if {!$found} {
        error "no section $section in $path"
    }
    return $result
}

# Parameters of the .param and .model statements from the line that matches start to the one that
# matches stop. Element lines and their continuations are left out, because an element's own
# assignments (L=leff on the resistor) would shadow the parameters of the same name.
proc ::lewtrim::model::card_params {path start stop} {
    set inside 0
    set kind ""
    set result {}
    foreach line [file_lines $path] {
        if {!$inside} {
            if {![regexp -nocase $start $line]} {
                continue
            }
            set inside 1
        } elseif {[regexp -nocase $stop $line]} {
            break
        }
        if {[regexp -nocase {^\s*\.(param|model)\s} $line]} {
            set kind statement
        } elseif {![regexp {^\s*\+} $line]} {
            set kind ""
        }
        if {$kind ne ""} {
            set result [dict merge $result [pairs [regsub -nocase {^\s*\.model\s+\S+\s+\S+} $line ""]]]
        }
    }
    if {!$inside} {
        error "no match for '$start' in $path"
    }
    return $result
}

# Value of a SPICE parameter expression, whose names are looked up in scope as expressions in turn
proc ::lewtrim::model::evaluate {text scope {depth 0}} {
    if {$depth > 20} {
        error "parameter expression nests too deep: $text"
    }
    set rest [string trim $text " '"]
    set expression ""
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest match]} {
        } elseif {[regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])} $rest match]} {
            append expression "([::lewtrim::spice::number $match])"
        } elseif {[regexp {^[A-Za-z_]\w*} $rest match]} {
            set name [string tolower $match]
            if {![dict exists $scope $name]} {
                error "unknown parameter $match in '$text'"
            }
            append expression "([evaluate [dict get $scope $name] $scope [expr {$depth + 1}]])"
        } elseif {[regexp {^(\*\*|[-+*/()<>])} $rest match]} {
            append expression $match
        } else {
            error "unparsed parameter expression '$text'"
        }
        set rest [string range $rest [string length $match] end]
    }
    if {[catch {expr "double($expression)"} value]} {
        error "cannot evaluate '$text': $value"
    }
    return $value
}

# Kit values of one corner: rppd, cap_cmim and the npn13G2 card
proc ::lewtrim::model::kit {corner} {
    set folder [models_folder]
    set res [section_params [file join $folder cornerRES.lib] res_[dict get $corner res]]
    set rppd [card_params [file join $folder resistors_mod.lib] {^\s*\.subckt\s+rppd\s} {^\s*\.ends}]
    set cap [section_params [file join $folder cornerCAP.lib] cap_[dict get $corner cap]]
    set cmim [card_params [file join $folder capacitors_mod.lib] {^\s*\.model\s+cmim_core\s} {^\s*$}]
    set hbt_path [file join $folder sg13g2_hbt_mod.lib]
    set hbt [section_params [file join $folder cornerHBT.lib] hbt_[dict get $corner hbt]]
    set npn [card_params $hbt_path {^\s*\.subckt\s+npn13G2\s} {^\s*\.ends}]

    # The substrate capacitance is an element of the subcircuit, not a model parameter
    set substrate ""
    set inside 0
    foreach line [file_lines $hbt_path] {
        if {[regexp -nocase {^\s*\.subckt\s+npn13G2\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*Csub\s+\S+\s+\S+\s+C\s*=\s*'([^']*)'} $line -> substrate]} {
            break
        }
    }
    if {$substrate eq ""} {
        error "no substrate capacitance Csub in $hbt_path"
    }
    dict set npn csub_farad $substrate

    return [dict create rppd [dict merge $res $rppd] cmim [dict merge $cap $cmim] npn [dict merge $hbt $npn] \
        temp [dict get $corner temp]]
}

# Resistance of an rppd and the capacitance at each of its ends, by the kit's own expressions.
# r3_cmc widens the body once more by the card's xw, which ngspice reads in micrometres, and adds
# the end resistance rc at each end.
proc ::lewtrim::model::rppd {kit size} {
    set scope [dict get $kit rppd]
    dict set scope w [::lewtrim::spice::number [dict get $size w]]
    dict set scope l [::lewtrim::spice::number [dict get $size l]]
    if {[dict exists $size b]} {
        dict set scope b [dict get $size b]
    }
    set leff [evaluate leff $scope]
    set weff [expr {[evaluate weff $scope] + [evaluate xw $scope] * 1e-6}]
    set body [expr {[evaluate rsh $scope] * $leff / $weff}]
    set end [evaluate rc $scope]

    set delta [expr {[dict get $kit temp] - [tnom $scope]}]
    set body [expr {$body * (1 + [evaluate tc1 $scope] * $delta + [evaluate tc2 $scope] * $delta ** 2)}]
    set end [expr {$end * (1 + [evaluate tc1rc $scope] * $delta)}]

    set farad [expr {[evaluate ca $scope] * [evaluate a $scope] * 1e12 + [evaluate cp $scope] * [evaluate p $scope] * 1e6}]
    return [dict create ohm [expr {$body + 2 * $end}] farad_end $farad]
}

# CMC models take 27 C as nominal when the card names none
proc ::lewtrim::model::tnom {scope} {
    if {[dict exists $scope tnom]} {
        return [evaluate tnom $scope]
    }
    return 27.0
}

# cap_cmim: area and perimeter terms with l and w in micrometres
proc ::lewtrim::model::cmim {kit size} {
    set scope [dict get $kit cmim]
    set l [expr {[::lewtrim::spice::number [dict get $size l]] * 1e6}]
    set w [expr {[::lewtrim::spice::number [dict get $size w]] * 1e6}]
    set farad [expr {[evaluate cj $scope] * $l * $w + [evaluate cjsw $scope] * 2 * ($l + $w)}]
    set delta [expr {[dict get $kit temp] - [tnom $scope]}]
    return [expr {$farad * (1 + [evaluate tc1 $scope] * $delta + [evaluate tc2 $scope] * $delta ** 2)}]
}

# npn13G2 card values of one unit of a given Nx
proc ::lewtrim::model::npn_card {kit nx} {
    set scope [dict get $kit npn]
    dict set scope nx $nx
    dict set scope selft 1
    set result {}
    foreach name {nf ikf vef ver pe me fc cjc pc mc cjep cbco cjcp ps ms re rcx rci rbx rth} {
        dict set result $name [evaluate $name $scope]
    }
    dict set result csub [evaluate [dict get $scope csub_farad] $scope]
    return $result
}

# Device tables

# Rows of one temperature, grouped by Nx: {nx {{current vbe beta ft rb} ...}} by rising current
proc ::lewtrim::model::device_table {path temp} {
    set rows [::lewtrim::characterisation::read_table $path]
    set grid {}
    foreach row $rows {
        if {[dict get $row temp_c] != $temp} {
            continue
        }
        set nx [expr {int([dict get $row nx])}]
        set current [expr {[dict get $row ic_per_emitter_ma] * 1e-3}]
        dict set grid $nx $current [list $current [dict get $row vbe_v] [dict get $row beta] \
            [expr {[dict get $row ft_ghz] * 1e9}] [dict get $row rb_ohm]]
    }
    if {[dict size $grid] == 0} {
        error "table $path has no rows at $temp C"
    }
    set result {}
    foreach nx [lsort -integer [dict keys $grid]] {
        set points [lsort -real -index 0 [dict values [dict get $grid $nx]]]
        if {[llength $points] < 2} {
            error "table $path has fewer than two currents for Nx=$nx at $temp C"
        }
        dict set result $nx $points
    }
    return $result
}

# Values at one Nx of the table, linear in the logarithm of the current per emitter
proc ::lewtrim::model::along_current {points current} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$current < $first * 0.999 || $current > $last * 1.001} {
        error [format "current per emitter %.4g mA is outside the table (%.4g to %.4g mA)" \
            [expr {$current * 1e3}] [expr {$first * 1e3}] [expr {$last * 1e3}]]
    }
    for {set i 0} {$i < [llength $points] - 2} {incr i} {
        if {$current <= [lindex $points [expr {$i + 1}] 0]} {
            break
        }
    }
    set lower [lindex $points $i]
    set upper [lindex $points [expr {$i + 1}]]
    set weight [expr {log($current / [lindex $lower 0]) / log([lindex $upper 0] / [lindex $lower 0])}]
    set result {}
    foreach name {vbe beta ft rb} low [lrange $lower 1 end] high [lrange $upper 1 end] {
        dict set result $name [expr {$low + $weight * ($high - $low)}]
    }
    return $result
}

# One unit of Nx at a collector current, between grid Nx linear in Nx. The base resistance falls
# as 1/Nx, so rb times Nx is what is interpolated.
proc ::lewtrim::model::unit {table nx collector_current} {
    set current [expr {$collector_current / $nx}]
    set grid [dict keys $table]
    if {$nx < [lindex $grid 0] || $nx > [lindex $grid end]} {
        error "Nx=$nx is outside the table (Nx [lindex $grid 0] to [lindex $grid end])"
    }
    set lower [lindex $grid 0]
    set upper [lindex $grid end]
    foreach point $grid {
        if {$point <= $nx} {
            set lower $point
        }
    }
    foreach point [lreverse $grid] {
        if {$point >= $nx} {
            set upper $point
        }
    }
    set low [along_current [dict get $table $lower] $current]
    set high [along_current [dict get $table $upper] $current]
    set weight [expr {$upper == $lower ? 0.0 : double($nx - $lower) / ($upper - $lower)}]
    set result {}
    foreach name {vbe beta ft} {
        dict set result $name [expr {[dict get $low $name] + $weight * ([dict get $high $name] - [dict get $low $name])}]
    }
    set rb_low [expr {[dict get $low rb] * $lower}]
    set rb_high [expr {[dict get $high rb] * $upper}]
    dict set result rb [expr {($rb_low + $weight * ($rb_high - $rb_low)) / $nx}]
    return $result
}

# Bias

# Devices of the bias network that are run in ngspice: the Q1 sink MB, and in the tail form one
# unit of the tail sink, the pmos source into the tap and the sink of the output pair
proc ::lewtrim::model::bias_devices {result} {
    if {[dict get $result bias] eq "self"} {
        return mb
    }
    set devices {mb mt}
    if {[dict get $result mp] ne "none"} {
        lappend devices mp
    }
    if {[dict exists $result pair] && [dict get $result pair] ne "none"} {
        lappend devices mpair
    }
    return $devices
}

proc ::lewtrim::model::is_pmos {device} {
    expr {$device eq "mp"}
}

# Gate line of a device of the bias network
proc ::lewtrim::model::gate {result device} {
    if {[dict get $result bias] eq "self"} {
        return nbias
    }
    return [expr {[is_pmos $device] ? "pbias" : "ibias"}]
}

proc ::lewtrim::model::mos_size {size} {
    return "w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng] m=1"
}

# The reference and one device of the bias network with its drain on node drain. The self form's
# reference is RREF from vdd. The tail form's is the ibias generator's current at the corner's
# temperature and the given scale of its nominal, into XMREF, which XMPFEED mirrors into the pmos
# reference XMPREF.
proc ::lewtrim::model::sink_deck {result corner device lines {scale 1}} {
    set mref [dict get $result mref]
    set size [dict get $result $device]
    set gate [gate $result $device]
    set name X[string toupper $device]
    set deck [list "* bias reference and $name" \
        [::lewtrim::spec::models $corner] \
        ".temp [dict get $corner temp]" \
        "Vsupply vdd 0 dc [dict get $corner vdd]"]
    if {[dict get $result bias] eq "self"} {
        set rref [dict get $result rref]
        lappend deck "XRREF vdd nbias 0 rppd w=[dict get $rref w] l=[dict get $rref l] b=0 m=1" \
            "XMREF nbias nbias 0 0 sg13_hv_nmos [mos_size $mref]"
    } else {
        set mpref [dict get $result mpref]
        lappend deck "Iref vdd ibias dc [::lewtrim::bench::ibias_at [dict get $corner temp] $scale]" \
            "XMREF ibias ibias 0 0 sg13_hv_nmos [mos_size $mref]"
        if {[is_pmos $device]} {
            lappend deck "XMPFEED pbias ibias 0 0 sg13_hv_nmos [mos_size $mref]" \
                "XMPREF pbias pbias vdd vdd sg13_hv_pmos [mos_size $mpref]"
        }
    }
    if {[is_pmos $device]} {
        lappend deck "$name drain $gate vdd vdd sg13_hv_pmos [mos_size $size]"
    } else {
        lappend deck "$name drain $gate 0 0 sg13_hv_nmos [mos_size $size]"
    }
    return [join [concat $deck $lines [list ".end" ""]] \n]
}

# Drain current of each device of the bias network against its drain voltage, from dc sweeps run
# side by side: {device {{volts amps} ...}}. An nmos sinks its current from the drain, a pmos
# sources it into the drain, and both are counted positive. The tail sink's sweep is of one unit.
proc ::lewtrim::model::sweeps {result corner name {scale 1}} {
    set vdd [dict get $corner vdd]
    set devices [bias_devices $result]
    set jobs {}
    foreach device $devices {
        set sign [expr {[is_pmos $device] ? "" : "-"}]
        set deck [sink_deck $result $corner $device [list \
            "Vdrain drain 0 dc 0" \
            ".control" \
            "set num_threads=1" \
            "set filetype=ascii" \
            "dc vdrain 0 $vdd 0.01" \
            "let drain_volts = v(drain)" \
            "let drain_amps = ${sign}i(vdrain)" \
            "write sweep.raw drain_volts drain_amps" \
            ".endc"] $scale]
        lappend jobs [list [::lewtrim::run::folder predict ${name}_${device}_sweep] $deck]
    }
    ::lewtrim::run::batch $jobs 3

    set result {}
    foreach device $devices job $jobs {
        set folder [lindex $job 0]
        set vectors [::lewtrim::run::raw [file join $folder sweep.raw]]

        # ngspice writes a vector made by let under its type, as v(drain_volts) or i(drain_amps)
        set columns {}
        foreach key {drain_volts drain_amps} {
            foreach vector [dict keys $vectors] {
                if {[regexp "^(\\w\\()?$key\\)?\$" $vector]} {
                    dict set columns $key [dict get $vectors $vector]
                }
            }
            if {![dict exists $columns $key]} {
                error "the $device sweep in $folder wrote no $key"
            }
        }
        dict set result $device [lmap volts [dict get $columns drain_volts] amps [dict get $columns drain_amps] {
            list $volts $amps
        }]
    }
    return $result
}

proc ::lewtrim::model::sink_current {sweep volts} {
    if {$volts <= [lindex $sweep 0 0] || $volts >= [lindex $sweep end 0]} {
        error [format "drain at %.3f V is outside its sweep" $volts]
    }
    return [along_sweep $sweep $volts]
}

# Current of a sweep, held at its end values outside it, for the searches of the bias point
proc ::lewtrim::model::along_sweep {sweep volts} {
    if {$volts <= [lindex $sweep 0 0]} {
        return [lindex $sweep 0 1]
    }
    if {$volts >= [lindex $sweep end 0]} {
        return [lindex $sweep end 1]
    }
    foreach point $sweep {
        if {[lindex $point 0] >= $volts} {
            lassign $point high_volts high_amps
            break
        }
        lassign $point low_volts low_amps
    }
    return [expr {$low_amps + ($high_amps - $low_amps) * ($volts - $low_volts) / ($high_volts - $low_volts)}]
}

# Small-signal figures of a device of the bias network at its drain voltage. The drain is fed
# through a noiseless 50 ohm from a source that makes up the drop, and the gate line is held at
# AC ground, as the differential mode holds it.
proc ::lewtrim::model::sink_small_signal {result corner name volts amps {device mb} {scale 1}} {
    set feed 50.0
    set drop [expr {[is_pmos $device] ? -$amps * $feed : $amps * $feed}]
    set deck [sink_deck $result $corner $device [list \
        "Vfeed feed 0 dc [expr {$volts + $drop}] ac 1" \
        "Rfeed feed drain $feed noisy=0" \
        "Cgate [gate $result $device] 0 1" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "op" \
        "let sink_drain_v = v(drain)" \
        "print sink_drain_v" \
        "ac lin 1 5e9 5e9" \
        "let sink_h_real = real(v(drain))" \
        "let sink_h_imag = imag(v(drain))" \
        "print sink_h_real sink_h_imag" \
        "option sparse" \
        "noise v(drain) vfeed lin 1 5e9 5e9" \
        "setplot noise1" \
        "let sink_onoise = onoise_spectrum" \
        "print sink_onoise" \
        ".endc"] $scale]
    set folder [::lewtrim::run::folder predict ${name}_$device]
    set values [::lewtrim::run::values [lindex [::lewtrim::run::batch [list [list $folder $deck]] 1] 0] $folder]
    foreach key {sink_drain_v sink_h_real sink_h_imag sink_onoise} {
        if {![dict exists $values $key]} {
            error "the $device run in $folder printed no $key"
        }
    }

    # A feed that made up the drop with the wrong sign would move the drain by twice the drop
    if {abs([dict get $values sink_drain_v] - $volts) > 1e-3} {
        error [format "the %s run in %s put its drain at %.4f V, not at %.4f V" $device $folder \
            [dict get $values sink_drain_v] $volts]
    }
    set h [complex [dict get $values sink_h_real] [dict get $values sink_h_imag]]
    set node [* [complex $feed 0.0] $h]
    set admittance [/ [- [complex 1.0 0.0] $h] $node]
    set omega [expr {2 * acos(-1) * 5e9}]
    return [dict create siemens [real $admittance] farad [expr {[imag $admittance] / $omega}] \
        psd [expr {[dict get $values sink_onoise] ** 2 / [mod $node] ** 2}]]
}

# Left-over voltage of the loop from the input through both base-emitter junctions and RE, with
# the working values taken from and left in the caller
proc ::lewtrim::model::loop_excess {} {
    upvar 1 tables tables nx2 nx2 units2 units2 ic1 ic1 ib1 ib1 ic2 ic2 device1 device1 device2 device2 \
        ib2 ib2 tap tap input input excess excess vdd vdd rla rla rf rf re re
    set device2 [unit $tables $nx2 [expr {$ic2 / $units2}]]
    set ib2 [expr {$ic2 / [dict get $device2 beta]}]
    set tap [expr {$vdd - $rla * ($ic1 + $ib1 + $ic2)}]
    set input [expr {$tap - $ib1 * $rf}]
    set excess [expr {$input - [dict get $device1 vbe] - [dict get $device2 vbe] - $re * ($ic2 + $ib2)}]
    return $excess
}

# Left-over current of half the tail sink once Q2 has taken its emitter current. The tail node
# sits below the input by both base-emitter junctions and RE's drop, so it falls as Q2's current
# lowers the tap. Working values are taken from and left in the caller.
proc ::lewtrim::model::tail_excess {} {
    upvar 1 tables tables nx2 nx2 units2 units2 ic1 ic1 ib1 ib1 ic2 ic2 device1 device1 device2 device2 \
        ib2 ib2 tap tap input input excess excess vdd vdd rla rla rf rf re re sweeps sweeps \
        source source tail_units tail_units tail_node tail_node pair_half pair_half
    set device2 [unit $tables $nx2 [expr {$ic2 / $units2}]]
    set ib2 [expr {$ic2 / [dict get $device2 beta]}]
    set tap [tap_voltage $vdd $rla [expr {$ic1 + $ib1 + $ic2 + $pair_half}] $source]
    set input [expr {$tap - $ib1 * $rf}]
    set tail_node [expr {$input - [dict get $device1 vbe] - [dict get $device2 vbe] - $re * ($ic2 + $ib2)}]
    set tail [expr {$tail_units * [along_sweep [dict get $sweeps mt] $tail_node]}]
    set excess [expr {$tail / 2 - $ic2 - $ib2}]
    return $excess
}

# Tap voltage at which RLA carries what the pmos source leaves of the tap's current
proc ::lewtrim::model::tap_voltage {vdd rla current source} {
    if {[llength $source] == 0} {
        return [expr {$vdd - $rla * $current}]
    }
    set low [lindex $source 0 0]
    set high [lindex $source end 0]
    for {set step 0} {$step < 60} {incr step} {
        set volts [expr {0.5 * ($low + $high)}]
        if {$volts - $vdd + $rla * ($current - [along_sweep $source $volts]) > 0} {
            set high $volts
        } else {
            set low $volts
        }
    }
    return $volts
}

# Smallest and largest total current of a unit of one emitter in the table
proc ::lewtrim::model::current_range {tables} {
    set least 0.0
    set most Inf
    dict for {nx points} $tables {
        set least [expr {max($least, [lindex $points 0 0])}]
        set most [expr {min($most, [lindex $points end 0])}]
    }
    return [list $least $most]
}

# Sum of the wire resistances of some terminals, 0 where none is given
proc ::lewtrim::model::wire_sum {wires args} {
    set sum 0.0
    foreach key $args {
        if {[dict exists $wires $key]} {
            set sum [expr {$sum + [dict get $wires $key]}]
        }
    }
    return $sum
}

# Operating point of one half with the ports open. Q1's emitter carries the sink current and Q2's
# base current, and the input sits above the tap by the drop of Q1's base current in the
# feedback resistors. In the self form the tap sits at VBE1 + VBE2 + RE IE2 above ground, and RLA
# carries both collector currents and that base current. In the tail form each Q2 takes half the
# tail current from the shared node s, RE returns to s, and the pmos source, when there is one,
# carries part of the tap's current in place of RLA. The output pair, when there is one, takes half
# its sink's current from each output, one device's collector current and the other's base current.
# Wire resistances in series with the resistors count in their values.
proc ::lewtrim::model::bias {result corner kit tables sweeps {wires {}}} {
    set tail [expr {[dict get $result bias] eq "tail"}]
    set sweep [dict get $sweeps mb]
    set source [expr {[dict exists $sweeps mp] ? [dict get $sweeps mp] : {}}]
    if {$tail} {
        set tail_units [dict get $result mt units]
    }
    set vdd [dict get $corner vdd]
    set rla [expr {[dict get [rppd $kit [dict get $result rla]] ohm] + [wire_sum $wires rla.t rla.0]}]
    set rlb [expr {[dict get [rppd $kit [dict get $result rlb]] ohm] + [wire_sum $wires rlb.t rlb.out]}]
    set rf [expr {[dict get [rppd $kit [dict get $result rf1]] ohm] + [dict get [rppd $kit [dict get $result rf2]] ohm] \
        + [wire_sum $wires rf1.t rf1.f rf2.f rf2.in]}]
    set re [expr {[dict get [rppd $kit [dict get $result re]] ohm] + [wire_sum $wires re.e2]}]
    set units1 [dict get $result q1 units]
    set units2 [dict get $result q2 units]
    set nx1 [dict get $result q1 nx]
    set nx2 [dict get $result q2 nx]

    lassign [current_range $tables] least most
    set low_bound [expr {$units2 * $nx2 * $least}]
    if {$tail} {
        set high_bound [expr {$units2 * $nx2 * $most}]
        set balance tail_excess
    } else {
        set high_bound [expr {min($units2 * $nx2 * $most, $vdd / $rla)}]
        set balance loop_excess
    }
    set pair_sweep [expr {[dict exists $sweeps mpair] ? [dict get $sweeps mpair] : {}}]
    set pair_half 0.0
    set pair_change 0.0
    if {[llength $pair_sweep] > 0} {
        set nx_pair [dict get $result pair nx]
        set pair_half [expr {[along_sweep $pair_sweep [expr {$vdd / 2}]] / 2}]
        set beta_pair 100.0
    }
    set ic1 [sink_current $sweep [expr {$vdd / 4}]]
    for {set outer 0} {$outer < 100} {incr outer} {
        set device1 [unit $tables $nx1 [expr {$ic1 / $units1}]]
        set ib1 [expr {$ic1 / [dict get $device1 beta]}]

        # Q2's current meets the loop around the tap, which falls as that current rises
        set low $low_bound
        set high $high_bound
        foreach {ic2 wanted} [list $low_bound 1 $high_bound -1] {
            if {[$balance] * $wanted < 0} {
                error [format "Q2's current lies outside %.3g to %.3g mA, where the table ends" \
                    [expr {$low_bound * 1e3}] [expr {$high_bound * 1e3}]]
            }
        }
        for {set step 0} {$step < 60} {incr step} {
            set ic2 [expr {sqrt($low * $high)}]
            if {[$balance] > 0} {
                set low $ic2
            } else {
                set high $ic2
            }
        }
        set base2 [expr {$input - [dict get $device1 vbe]}]
        set next [expr {([sink_current $sweep $base2] + $ib2) / (1 + 1.0 / [dict get $device1 beta])}]
        set change [expr {abs($next / $ic1 - 1)}]
        set ic1 $next

        # The pair's emitters sit a VBE below the outputs, on its sink's drain
        if {[llength $pair_sweep] > 0} {
            set device_pair [unit $tables $nx_pair [expr {$pair_half / (1 + 1.0 / $beta_pair)}]]
            set beta_pair [dict get $device_pair beta]
            set pair_node [expr {$tap - $rlb * ($ic2 + $pair_half) - [dict get $device_pair vbe]}]
            set next [expr {[sink_current $pair_sweep $pair_node] / 2}]
            set pair_change [expr {abs($next / $pair_half - 1)}]
            set pair_half $next
        }
        if {max($change, $pair_change) < 1e-7} {
            break
        }
    }
    if {max($change, $pair_change) >= 1e-7} {
        error "the bias did not settle in $outer steps"
    }
    set point [dict create ic1 $ic1 ib1 $ib1 ic2 $ic2 ib2 $ib2 tap $tap input $input base2 $base2 \
        output [expr {$tap - $rlb * ($ic2 + $pair_half)}] sink [sink_current $sweep $base2] \
        supply [expr {$ic1 + $ib1 + $ic2 + $pair_half}] device1 $device1 device2 $device2 pair_half $pair_half]
    if {[llength $pair_sweep] > 0} {
        dict set point pair_node $pair_node
        dict set point device_pair $device_pair
    }
    if {!$tail} {
        if {abs($excess) > 1e-6} {
            error [format "the bias loop is left %.3g V off" $excess]
        }
        dict set point emitter2 [expr {$re * ($ic2 + $ib2)}]
        return $point
    }

    if {abs($excess) > 1e-6 * $ic2} {
        error [format "the tail current is left %.3g mA off" [expr {$excess * 1e3}]]
    }
    set pull [expr {[llength $source] == 0 ? 0.0 : [sink_current $source $tap]}]
    dict set point emitter2 [expr {$tail_node + $re * ($ic2 + $ib2)}]
    dict set point tail_node $tail_node
    dict set point tail [expr {$tail_units * [sink_current [dict get $sweeps mt] $tail_node]}]
    dict set point source $pull
    dict set point load [expr {$ic1 + $ib1 + $ic2 + $pair_half - $pull}]
    return $point
}

# Small-signal values

# Normalised depletion charge of a junction at a forward voltage and its slope, with the linear
# extension past FC times the potential that SPICE uses
proc ::lewtrim::model::depletion {volts potential grading corner} {
    set knee [expr {$corner * $potential}]
    set low [expr {min($volts, $knee)}]
    set charge [expr {$potential * (1 - (1 - $low / $potential) ** (1 - $grading)) / (1 - $grading)}]
    set slope [expr {(1 - $low / $potential) ** (-$grading)}]
    if {$volts > $knee} {
        set charge [expr {$charge + $slope * ($volts - $knee)}]
    }
    return [list $charge $slope]
}

proc ::lewtrim::model::junction {zero reverse potential grading} {
    return [expr {$zero / (1 + max($reverse, -0.5 * $potential) / $potential) ** $grading}]
}

# Hybrid-pi values of a stage of repeated units, at the junction temperature, which self-heating
# raises by rth times the dissipation. The junction capacitances come from the card: cjc at the
# internal base, cjep (the extrinsic base-collector junction) at the node between rbx and rbi, and
# the overlap cbco at the external base. C_pi is what is left of gm/(2 pi fT) after C_mu and its
# delay through the emitter and collector resistances. The collector resistance is rcx plus rci,
# since VBIC's rci is linear in forward operation, away from quasi-saturation.
proc ::lewtrim::model::stage {kit units nx collector_current device vce vcb collector} {
    variable boltzmann
    variable charge
    set card [npn_card $kit $nx]
    set current [expr {$collector_current / $units}]

    set kelvin [expr {[dict get $kit temp] + 273.15 + [dict get $card rth] * $current * $vce}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    # Transconductance from VBIC's normalised base charge qb = (q1 + sqrt(q1^2 + 4 q2)) / 2, where
    # q1 holds the depletion charges over the Early voltages and q2 = Ifi / IKF. Taking q1 as 1, as
    # the classic knee does, reads Q2's gm about 1% low, which moved the tail block's Sdd11 at
    # typical by up to 0.7 dB, where it sits near -28 dB. The table's VBE stands for the internal
    # one in q1, whose slope is small.
    lassign [depletion [dict get $device vbe] [dict get $card pe] [dict get $card me] [dict get $card fc]] charge_be slope_be
    lassign [depletion [expr {-$vcb}] [dict get $card pc] [dict get $card mc] [dict get $card fc]] charge_bc
    set q1 [expr {1 + $charge_be / [dict get $card ver] + $charge_bc / [dict get $card vef]}]
    set q1_slope [expr {$slope_be / [dict get $card ver]}]
    set forward $current
    for {set i 0} {$i < 100} {incr i} {
        set root [expr {sqrt($q1 * $q1 + 4 * $forward / [dict get $card ikf])}]
        set forward [expr {$current * ($q1 + $root) / 2}]
    }
    set qb [expr {($q1 + $root) / 2}]
    set forward_slope [expr {$forward / ([dict get $card nf] * $thermal)}]
    set qb_slope [expr {($q1_slope + ($q1 * $q1_slope + 2 * $forward_slope / [dict get $card ikf]) / $root) / 2}]
    set gm [expr {$forward_slope / $qb - $forward * $qb_slope / ($qb * $qb)}]

    set cmu_internal [junction [dict get $card cjc] $vcb [dict get $card pc] [dict get $card mc]]
    set cmu_parasitic [junction [dict get $card cjep] $vcb [dict get $card pc] [dict get $card mc]]
    set cmu_external [expr {$cmu_parasitic + [dict get $card cbco]}]
    set cmu [expr {$cmu_internal + $cmu_external}]
    set substrate_junction [junction [dict get $card cjcp] $collector [dict get $card ps] [dict get $card ms]]
    set ccs [expr {1.0 / (1.0 / $substrate_junction + 1.0 / [dict get $card csub])}]

    set delay [expr {1.0 / (2 * acos(-1) * [dict get $device ft])}]
    set cpi [expr {$gm * ($delay - $cmu * ([dict get $card re] + [dict get $card rcx])) - $cmu}]
    if {$cpi <= 0} {
        error [format "fT of %.1f GHz leaves no room for C_pi (Nx=%d, %.3g mA)" [expr {[dict get $device ft] / 1e9}] $nx [expr {$current * 1e3}]]
    }
    set early [expr {([dict get $card vef] + $vce) / $current}]

    return [dict create gm [expr {$units * $gm}] rpi [expr {[dict get $device beta] / ($units * $gm)}] \
        cpi [expr {$units * $cpi}] cmu_internal [expr {$units * $cmu_internal}] \
        cmu_external [expr {$units * $cmu_external}] cmu_parasitic [expr {$units * $cmu_parasitic}] \
        ccs [expr {$units * $ccs}] ro [expr {$early / $units}] \
        rb [expr {[dict get $device rb] / $units}] rbx [expr {min([dict get $card rbx], [dict get $device rb]) / $units}] \
        re [expr {[dict get $card re] / $units}] rc [expr {([dict get $card rcx] + [dict get $card rci]) / $units}] \
        ic $collector_current \
        ib [expr {$collector_current / [dict get $device beta]}] kelvin $kelvin]
}

# All element values of the half circuit at one corner, with the ibias generator of the tail form
# at a scale of its nominal current
proc ::lewtrim::model::values {result corner kit tables sweeps name wiring {wires {}} {scale 1}} {
    set point [bias $result $corner $kit $tables $sweeps $wires]
    set values [dict create kelvin [expr {[dict get $corner temp] + 273.15}] bias $point wiring $wiring wires $wires]
    foreach key {rla rlb rf1 rf2 re} {
        dict set values resistors $key [rppd $kit [dict get $result $key]]
    }
    dict set values cb [dict create farad [cmim $kit [dict get $result cb]] across [dict get $result cb across]]
    if {[dict get $result re_bypass] eq "none"} {
        dict set values ce 0.0
    } else {
        dict set values ce [cmim $kit [dict get $result re_bypass]]
    }
    if {[dict get $result diode] ne "none"} {
        error "the model has no tracking diode in series with RLB"
    }

    set vce1 [expr {[dict get $point tap] - [dict get $point base2]}]
    set vcb1 [expr {[dict get $point tap] - [dict get $point input]}]
    set vce2 [expr {[dict get $point output] - [dict get $point emitter2]}]
    set vcb2 [expr {[dict get $point output] - [dict get $point base2]}]
    dict set values q1 [stage $kit [dict get $result q1 units] [dict get $result q1 nx] [dict get $point ic1] \
        [dict get $point device1] $vce1 $vcb1 [dict get $point tap]]
    dict set values q2 [stage $kit [dict get $result q2 units] [dict get $result q2 nx] [dict get $point ic2] \
        [dict get $point device2] $vce2 $vcb2 [dict get $point output]]
    dict set values cbc_q2 [expr {[dict get $values q2 cmu_internal] + [dict get $values q2 cmu_external]}]
    dict set values sink [sink_small_signal $result $corner $name [dict get $point base2] [dict get $point sink] \
        mb $scale]
    if {[dict get $result bias] eq "self"} {
        return $values
    }

    # Tail form: neutralisation and the pmos source into the tap
    dict set values cn [expr {[dict get $result cn] eq "none" ? 0.0 : [cmim $kit [dict get $result cn]]}]
    if {[dict get $result mp] ne "none"} {
        dict set values source [sink_small_signal $result $corner $name [dict get $point tap] \
            [dict get $point source] mp $scale]
    }

    # Output pair: both outputs sit at one level, so its collector-base voltage is 0
    if {[dict exists $point device_pair]} {
        set device [dict get $point device_pair]
        set collector [expr {[dict get $point pair_half] / (1 + 1.0 / [dict get $device beta])}]
        set vce [expr {[dict get $point output] - [dict get $point pair_node]}]
        dict set values pair [stage $kit 1 [dict get $result pair nx] $collector $device $vce 0.0 \
            [dict get $point output]]
    }
    return $values
}

# Parasitics

# Capacitors of an extracted netlist as admittance stamps of the half circuit in differential
# mode. A net of one half is node and sign (tp is t at +1, tn is t at -1, a unit's emitter net
# e2p_3 is e2 at +1); supplies, the gate line of the sinks and floating pieces are AC ground.
# Each capacitor is stamped once from each of its ends with half weight, which is the mean of
# the two halves' equations.
proc ::lewtrim::model::parasitics {path block} {
    variable half_nets
    set stamps {}
    foreach capacitor [::lewtrim::bench::capacitors $path $block] {
        lassign $capacitor first second farad
        set ends {}
        foreach net [list $first $second] {
            if {[regexp {^(.+)([pn])(_\d+)?$} $net -> base side] && $base in $half_nets} {
                lappend ends [list $base [expr {$side eq "p" ? 1 : -1}]]
            } else {
                lappend ends {0 0}
            }
        }
        foreach {here there} [list [lindex $ends 0] [lindex $ends 1] [lindex $ends 1] [lindex $ends 0]] {
            lassign $here node sign
            lassign $there other other_sign
            if {$node eq "0"} {
                continue
            }
            lappend stamps [list $node $node [expr {0.5 * $farad}]]
            if {$other ne "0"} {
                lappend stamps [list $node $other [expr {-0.5 * $sign * $other_sign * $farad}]]
            }
        }
    }
    if {[llength $stamps] == 0} {
        error "$path holds no capacitor on a net of the amplifier"
    }
    return $stamps
}

# Wire resistance of the half circuit's terminals in an extraction of the block's netlist, as
# KIND.NODE -> ohm (re.e2, rf2.in, rlb.out ...) from the net's main node to each terminal. The
# units of a device are in parallel, so a half takes the mean of its units over their count, and
# the two halves are averaged as the capacitors are. npn13G2 terminals sit on the main node of
# their net by construction of the extraction, so they have none. Supplies and the gate line are
# AC ground in differential mode, which RLA reaches through its own branch of the vdd wiring
# (rla.0).
# Where more than one terminal of a net is off its main node, as on the tap, the terminals share
# part of their paths, and a series resistor each would misstate the paths between them. Such a
# net is given as the wiring left between its terminals and the main node once every other piece
# is eliminated, link.NODE.A.B -> ohm with A and B a kind or main (link.t.main.rf1). Its KIND.NODE
# values stay for the operating point.
proc ::lewtrim::model::wire_resistances {path block netlist} {
    variable half_nets
    set extracted [::lewtrim::wires::read $path $block]
    if {![::lewtrim::wires::resistive $extracted]} {
        return {}
    }
    set units {}
    set meshes {}
    set points {}
    foreach terminal [::lewtrim::wires::terminals $extracted $netlist] {
        # RLA's branch from vdd's label on the centre line is its own, so the differential
        # signal sees it. RE's ground return is shared by both halves and is left out.
        if {[dict get $terminal net] eq "vdd" && [regexp {^X(RLA)([PN])$} [dict get $terminal instance] -> kind side]} {
            dict lappend units [string tolower $kind].0 [string tolower $side] [dict get $terminal ohm]
            continue
        }
        if {![regexp {^(.+)([pn])(?:_\d+)?$} [dict get $terminal net] -> node side] || $node ni $half_nets} {
            continue
        }
        if {![dict get $terminal exact]} {
            dict set meshes $node $side [dict get $terminal mesh]
        }
        if {[dict get $terminal model] eq "npn13g2" \
            || ![regexp {^X(\w+?)([PN])(?:_\d+)?$} [dict get $terminal instance] -> kind]} {
            continue
        }
        set kind [string tolower $kind]
        if {![dict get $terminal exact]} {
            set label [dict get $terminal label]
            set held [expr {[dict exists $points $node $side $label] ? [dict get $points $node $side $label] : {}}]
            dict set points $node $side $label [lsort -unique [concat $held $kind]]
        }
        dict lappend units $kind.$node $side [dict get $terminal ohm]
    }

    # Links between the points of each half's mesh, named by the kinds at each point. A net that is
    # a mesh in one half only keeps its series values, since the halves could not be averaged.
    dict for {node sides} $meshes {
        if {[dict size $sides] < 2} {
            continue
        }
        dict for {side mesh} $sides {
            dict for {first others} $mesh {
                dict for {second siemens} $others {
                    set names {}
                    foreach label [list $first $second] {
                        if {$label eq "main"} {
                            lappend names main
                        } elseif {[dict exists $points $node $side $label]} {
                            lappend names [join [dict get $points $node $side $label] +]
                        } else {
                            lappend names [string tolower $label]
                        }
                    }
                    if {[lindex $names 0] < [lindex $names 1]} {
                        dict lappend units link.$node.[join $names .] $side [expr {1.0 / $siemens}]
                    }
                }
            }
        }
    }

    set wires {}
    dict for {key pairs} $units {
        set halves {}
        foreach {side ohm} $pairs {
            dict lappend halves $side $ohm
        }
        set sum 0.0
        dict for {side values} $halves {
            set sum [expr {$sum + [::tcl::mathop::+ {*}$values] / [llength $values] ** 2}]
        }
        if {$sum > 0} {
            dict set wires $key [expr {$sum / [dict size $halves]}]
        }
    }
    return $wires
}

# Half circuit

proc ::lewtrim::model::resistor {name a b ohm kelvin {farad_end 0.0}} {
    variable boltzmann
    if {$ohm <= 0} {
        error "$name has no positive resistance: $ohm"
    }
    set elements [list [list g $a $b [expr {1.0 / $ohm}]] [list noise $a $b [expr {4 * $boltzmann * $kelvin / $ohm}] $name]]
    if {$farad_end > 0} {
        lappend elements [list c $a 0 $farad_end] [list c $b 0 $farad_end]
    }
    return $elements
}

# Hybrid-pi stage between external base, collector and emitter nodes. The base resistance is split
# as VBIC splits it, with the parasitic base-collector junction at the node between its parts.
proc ::lewtrim::model::transistor {name base collector emitter device} {
    variable charge
    set bi $name.bi
    set bx $name.bx
    set ci $name.ci
    set ei $name.ei
    set kelvin [dict get $device kelvin]
    set elements [concat \
        [resistor $name.rbx $base $bx [dict get $device rbx] $kelvin] \
        [resistor $name.rbi $bx $bi [expr {max(1e-6, [dict get $device rb] - [dict get $device rbx])}] $kelvin] \
        [resistor $name.re $ei $emitter [dict get $device re] $kelvin] \
        [resistor $name.rc $ci $collector [dict get $device rc] $kelvin]]
    lappend elements \
        [list g $bi $ei [expr {1.0 / [dict get $device rpi]}]] \
        [list c $bi $ei [dict get $device cpi]] \
        [list c $bi $ci [dict get $device cmu_internal]] \
        [list c $bx $ci [dict get $device cmu_parasitic]] \
        [list c $base $ci [expr {[dict get $device cmu_external] - [dict get $device cmu_parasitic]}]] \
        [list c $ci 0 [dict get $device ccs]] \
        [list g $ci $ei [expr {1.0 / [dict get $device ro]}]] \
        [list gm $ci $ei $bi $ei [dict get $device gm]] \
        [list noise $bi $ei [expr {2 * $charge * [dict get $device ib]}] $name.base_shot] \
        [list noise $ci $ei [expr {2 * $charge * [dict get $device ic]}] $name.collector_shot]
    return $elements
}

# Node of a device's terminal: the net's own node, its point in the net's links, or a node of its
# own behind the series wire resistance of the extraction (rf2.in behind wire.rf2.in), whose
# element is added to the caller's
proc ::lewtrim::model::terminal {values kind node} {
    upvar 1 elements elements
    set wires [expr {[dict exists $values wires] ? [dict get $values wires] : {}}]
    set links [dict keys $wires link.$node.*]
    if {[llength $links] > 0} {
        foreach key $links {
            foreach point [lrange [split $key .] 2 3] {
                if {$kind in [split $point +]} {
                    return $point.$node
                }
            }
        }
        return $node
    }
    set key $kind.$node
    if {![dict exists $wires $key] || [dict get $wires $key] <= 0} {
        return $node
    }
    lappend elements {*}[resistor wire.$key $node $key [dict get $wires $key] [dict get $values kelvin]]
    return $key
}

# Elements of the half circuit in differential mode: Q1 from the input to the tap with its
# emitter at b2, Q2 from b2 to the output with its emitter at e2, RLA from the tap to AC ground,
# RLB from the tap to the output, RF1 from the tap to f, RF2 from f to the input, CB across one
# section, RE (and its bypass) at e2, and the sink at b2. The tail form's shared node s is AC
# ground for the differential signal, so RE returns there as before; its pmos source sits at the
# tap and CN between the other half's output and b2. The wire resistances, when given, sit
# between each net and the terminals of the resistors, CB and the sink.
proc ::lewtrim::model::half_circuit {values} {
    set kelvin [dict get $values kelvin]
    set elements {}
    set wires [expr {[dict exists $values wires] ? [dict get $values wires] : {}}]
    dict for {key ohm} $wires {
        if {[regexp {^link\.([^.]+)\.([^.]+)\.([^.]+)$} $key -> node first second]} {
            set ends [lmap point [list $first $second] {expr {$point eq "main" ? $node : "$point.$node"}}]
            lappend elements {*}[resistor wire.$key {*}$ends $ohm $kelvin]
        }
    }
    foreach {key a b} {rla 0 t rlb t out rf1 t f rf2 f in re e2 0} {
        set resistor [dict get $values resistors $key]
        set a [terminal $values $key $a]
        set b [terminal $values $key $b]
        lappend elements {*}[resistor $key $a $b [dict get $resistor ohm] $kelvin [dict get $resistor farad_end]]
    }
    set ends [expr {[dict get $values cb across] eq "rf1" ? {t f} : {f in}}]
    lappend elements [list c [terminal $values cb [lindex $ends 0]] [terminal $values cb [lindex $ends 1]] \
        [dict get $values cb farad]]
    lappend elements [list c e2 0 [dict get $values ce]]

    lappend elements {*}[transistor q1 in t b2 [dict get $values q1]]
    lappend elements {*}[transistor q2 b2 out e2 [dict get $values q2]]

    set sink [dict get $values sink]
    set drain [terminal $values mb b2]
    lappend elements [list g $drain 0 [dict get $sink siemens]] [list c $drain 0 [dict get $sink farad]] \
        [list noise $drain 0 [dict get $sink psd] sink]
    if {[dict exists $values source]} {
        set source [dict get $values source]
        set drain [terminal $values mp t]
        lappend elements [list g $drain 0 [dict get $source siemens]] [list c $drain 0 [dict get $source farad]] \
            [list noise $drain 0 [dict get $source psd] source]
    }

    # The pair's device in this half has its collector on the output and its base on the other
    # half's output (-out); its emitters are AC ground for the differential signal. The other
    # device's base current reaches this output through the mirror node.
    if {[dict exists $values pair]} {
        lappend elements {*}[transistor pair -out out 0 [dict get $values pair]]
    }

    # CN's far end is the other half's output, which carries -v(out), so its entries off the
    # diagonal take the sign of those on it
    if {[dict exists $values cn] && [dict get $values cn] > 0} {
        set base [terminal $values cn b2]
        set output [terminal $values cn out]
        foreach {row column} [list $base $base $output $output $base $output $output $base] {
            lappend elements [list y $row $column [dict get $values cn]]
        }
    }
    foreach stamp [dict get $values wiring] {
        lappend elements [list y {*}$stamp]
    }
    return $elements
}

# Network solution

# A name -NODE is the other half's copy of NODE, which carries -v(NODE) in differential mode, so
# it takes NODE's row and column with the opposite sign.
proc ::lewtrim::model::nodes {elements} {
    set index {}
    set mirrored {}
    foreach element $elements {
        set kind [lindex $element 0]
        set names [expr {$kind eq "gm" ? [lrange $element 1 4] : [lrange $element 1 2]}]
        foreach name $names {
            if {[string index $name 0] eq "-"} {
                lappend mirrored [string range $name 1 end]
            } elseif {$name ne "0" && ![dict exists $index $name]} {
                dict set index $name [dict size $index]
            }
        }
    }
    foreach name [concat {in out} $mirrored] {
        if {![dict exists $index $name]} {
            error "the circuit has no node $name"
        }
    }
    return $index
}

# Row of a node and its sign: {} for ground
proc ::lewtrim::model::place {index name} {
    if {$name eq "0"} {
        return {}
    }
    if {[string index $name 0] eq "-"} {
        return [list [dict get $index [string range $name 1 end]] -1]
    }
    return [list [dict get $index $name] 1]
}

proc ::lewtrim::model::add {matrix row column value} {
    upvar 1 $matrix y
    if {$row eq "" || $column eq ""} {
        return
    }
    lassign $row row_id row_sign
    lassign $column column_id column_sign
    if {$row_sign * $column_sign < 0} {
        set value [- [complex 0.0 0.0] $value]
    }
    lset y $row_id $column_id [+ [lindex $y $row_id $column_id] $value]
}

# Nodal admittance matrix at one frequency, with 50 ohm at the input and the output
proc ::lewtrim::model::admittance {elements index frequency} {
    variable port_ohm
    set size [dict size $index]
    set zero [complex 0.0 0.0]
    set y [lrepeat $size [lrepeat $size $zero]]
    set omega [expr {2 * acos(-1) * $frequency}]
    foreach element $elements {
        set kind [lindex $element 0]
        set ids {}
        foreach name [lrange $element 1 [expr {$kind eq "gm" ? 4 : 2}]] {
            lappend ids [place $index $name]
        }
        switch -- $kind {
            g - c {
                lassign $ids a b
                set value [lindex $element 3]
                set entry [expr {$kind eq "g" ? [complex $value 0.0] : [complex 0.0 [expr {$omega * $value}]]}]
                set negative [- $zero $entry]
                add y $a $a $entry
                add y $b $b $entry
                add y $a $b $negative
                add y $b $a $negative
            }
            y {
                lassign $ids row column
                add y $row $column [complex 0.0 [expr {$omega * [lindex $element 3]}]]
            }
            gm {
                lassign $ids from to plus minus
                set entry [complex [lindex $element 5] 0.0]
                set negative [- $zero $entry]
                add y $from $plus $entry
                add y $from $minus $negative
                add y $to $plus $negative
                add y $to $minus $entry
            }
            noise {}
            default {
                error "unknown element kind $kind"
            }
        }
    }
    set port [complex [expr {1.0 / $port_ohm}] 0.0]
    add y [place $index in] [place $index in] $port
    add y [place $index out] [place $index out] $port
    return $y
}

# Complex Gaussian elimination with partial pivoting
proc ::lewtrim::model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[mod [lindex $matrix $row $column]] > [mod [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[mod [lindex $matrix $pivot $column]] == 0} {
            error "the nodal matrix is singular at column $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [/ [lindex $matrix $row $column] $head]
            if {[mod $factor] == 0} {
                continue
            }
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [- [lindex $matrix $row $j] [* $factor [lindex $matrix $column $j]]]
            }
            lset vector $row [- [lindex $vector $row] [* $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [- $sum [* [lindex $matrix $row $j] [lindex $result $j]]]
        }
        lset result $row [/ $sum [lindex $matrix $row $row]]
    }
    return $result
}

proc ::lewtrim::model::unit_vector {size position value} {
    set vector [lrepeat $size [complex 0.0 0.0]]
    lset vector $position [complex $value 0.0]
    return $vector
}

proc ::lewtrim::model::transpose {matrix} {
    set result {}
    for {set column 0} {$column < [llength $matrix]} {incr column} {
        lappend result [lmap row $matrix {lindex $row $column}]
    }
    return $result
}

# S-parameters of the half circuit between 50 ohm ports: {frequency s11 s21 s12 s22}, complex
proc ::lewtrim::model::sparameters {elements frequencies} {
    variable port_ohm
    set index [nodes $elements]
    set in [dict get $index in]
    set out [dict get $index out]
    set size [dict size $index]
    set two [complex 2.0 0.0]
    set one [complex 1.0 0.0]
    set result {}
    foreach frequency $frequencies {
        set y [admittance $elements $index $frequency]
        set forward [solve $y [unit_vector $size $in [expr {1.0 / $port_ohm}]]]
        set reverse [solve $y [unit_vector $size $out [expr {1.0 / $port_ohm}]]]
        lappend result [list $frequency \
            [- [* $two [lindex $forward $in]] $one] [* $two [lindex $forward $out]] \
            [* $two [lindex $reverse $in]] [- [* $two [lindex $reverse $out]] $one]]
    }
    return $result
}

# Noise figure at one frequency, the source referred to 290 K and the load taken as noiseless.
# One solve of the transposed matrix gives the output voltage for a unit current into every node.
proc ::lewtrim::model::noise_figure {elements frequency} {
    variable boltzmann
    variable reference_kelvin
    variable port_ohm
    set index [nodes $elements]
    set size [dict size $index]
    set y [admittance $elements $index $frequency]
    set transfer [solve [transpose $y] [unit_vector $size [dict get $index out] 1.0]]

    set source [expr {4 * $boltzmann * $reference_kelvin / $port_ohm * [mod [lindex $transfer [dict get $index in]]] ** 2}]
    set added 0.0
    set contributions {}
    foreach element $elements {
        if {[lindex $element 0] ne "noise"} {
            continue
        }
        lassign $element kind a b psd name
        set gain [complex 0.0 0.0]
        foreach node [list $a $b] weight {1.0 -1.0} {
            set row [place $index $node]
            if {$row ne ""} {
                lassign $row id sign
                set gain [+ $gain [* [complex [expr {$weight * $sign}] 0.0] [lindex $transfer $id]]]
            }
        }
        set power [expr {$psd * [mod $gain] ** 2}]
        set added [expr {$added + $power}]
        dict set contributions $name [expr {$power / $source}]
    }
    return [dict create db [expr {10 * log10(1 + $added / $source)}] shares $contributions]
}

# Least Edwards-Sinsky factor mu of the two-port over the points of sparameters, as {mu frequency}
proc ::lewtrim::model::stability {points} {
    set least Inf
    set where ""
    foreach entry $points {
        lassign $entry frequency s11 s21 s12 s22
        set delta [- [* $s11 $s22] [* $s12 $s21]]
        set mu [expr {(1 - [mod $s11] ** 2) / ([mod [- $s22 [* $delta [conj $s11]]]] + [mod [* $s12 $s21]])}]
        if {$mu < $least} {
            set least $mu
            set where $frequency
        }
    }
    if {$where eq ""} {
        error "no S-parameters to take mu from"
    }
    return [list $least $where]
}

# Command

proc ::lewtrim::model::db {value} {
    return [expr {20 * log10([mod $value])}]
}

proc ::lewtrim::model::frequency_name {ghz} {
    return [string map {. p} [format %g $ghz]]ghz
}

proc ::lewtrim::predict {args} {
    set root $::lewtrim::run::root
    set path [file join $root design darlington_amp sizing.tcl]
    set corner_name typical
    set netlist ""
    set tables [file join $root char tables]
    set step 1.0
    set scale ""
    set usage [::lewtrim::usage::line predict]
    set positional 0
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --corner - --parasitics - --tables - --step - --ibias-scale {
                if {[llength $args] == 0} {
                    error "$option needs a value ($usage)"
                }
                set args [lassign $args value]
                switch -- $option {
                    --corner {set corner_name $value}
                    --parasitics {set netlist $value}
                    --tables {set tables $value}
                    --step {set step $value}
                    --ibias-scale {set scale $value}
                }
            }
            default {
                if {[string match -* $option] || $positional} {
                    error "unknown option '$option' ($usage)"
                }
                set path $option
                set positional 1
            }
        }
    }
    set least $::lewtrim::usage::least_step
    if {![string is double -strict $step] || !($step >= $least && $step <= 9)} {
        error "--step needs a number of GHz from $least to 9, not '$step'"
    }
    if {$netlist ne "" && [file isdirectory $netlist]} {
        error "$netlist is a folder, not a file"
    }

    set result [::lewtrim::result::sizing $path]
    set tail [expr {[dict get $result bias] eq "tail"}]
    if {$scale eq ""} {
        set scale 1
    } elseif {!$tail} {
        error "--ibias-scale applies to the tail form only; $path is biased by [dict get $result bias]"
    } elseif {![string is double -strict $scale] || $scale <= 0} {
        error "--ibias-scale needs a number above zero, not '$scale'"
    }
    set block [dict get $result block]
    set spec_path [file join $root [dict get $result spec]]
    set block_spec [::lewtrim::result::load $spec_path]
    if {![dict exists $block_spec limits]} {
        error "$spec_path names no limits file"
    }
    set corner [::lewtrim::spec::corner [::lewtrim::spec::read [file join $root [dict get $block_spec limits]]] $corner_name]
    set table_path [file join $tables npn13g2_[dict get $corner hbt].csv]
    set device_tables [::lewtrim::model::device_table $table_path [dict get $corner temp]]
    set wiring {}
    set wires {}
    if {$netlist ne ""} {
        set wiring [::lewtrim::model::parasitics $netlist $block]
        set wires [::lewtrim::model::wire_resistances $netlist $block [::lewtrim::write::spice $result]]
    }

    set kit [::lewtrim::model::kit $corner]
    set sweeps [::lewtrim::model::sweeps $result $corner $corner_name $scale]
    set values [::lewtrim::model::values $result $corner $kit $device_tables $sweeps $corner_name $wiring $wires $scale]
    set elements [::lewtrim::model::half_circuit $values]

    set frequencies {}
    set count [expr {int(round(9.0 / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {min(1e9 + $i * $step * 1e9, 10e9)}]
    }
    set points [::lewtrim::model::sparameters $elements [lsort -real -unique $frequencies]]
    set noise [::lewtrim::model::noise_figure $elements 5e9]
    lassign [::lewtrim::model::stability $points] mu mu_frequency

    # Readable summary
    set point [dict get $values bias]
    puts "$block at $corner_name: hbt_[dict get $corner hbt], res_[dict get $corner res], cap_[dict get $corner cap], [dict get $corner temp] C"
    if {$tail} {
        puts [format "tail bias, ibias %.1f uA at %.2f times its nominal" \
            [expr {[::lewtrim::bench::ibias_at [dict get $corner temp] $scale] * 1e6}] $scale]
    }
    if {$netlist eq ""} {
        puts "sizing $path, no wiring"
    } else {
        puts "sizing $path, wiring capacitance of $netlist"
        if {[dict size $wires] == 0} {
            puts "no wire resistance in $netlist"
        } else {
            puts "wire resistance, mean of the halves (npn13G2 terminals are on their net's main node, so have none):"
            dict for {key ohm} $wires {
                puts [format "  %-8s %8.3f ohm" $key $ohm]
            }
        }
    }
    puts ""
    puts [format "  %8s %10s %10s %10s" f_ghz sdd21_db sdd11_db sdd22_db]
    foreach entry $points {
        lassign $entry frequency s11 s21 s12 s22
        puts [format "  %8.2f %10.2f %10.2f %10.2f" [expr {$frequency / 1e9}] \
            [::lewtrim::model::db $s21] [::lewtrim::model::db $s11] [::lewtrim::model::db $s22]]
    }
    puts [format "least mu %.3f at %.2f GHz" $mu [expr {$mu_frequency / 1e9}]]
    puts ""
    puts "noise at 5 GHz, share of the source's output noise:"
    dict for {name share} [dict get $noise shares] {
        puts [format "  %-6s %6.3f" $name $share]
    }
    puts ""

    # Figures
    foreach {name value} [list ic_q1_ma [expr {[dict get $point ic1] * 1e3}] ic_q2_ma [expr {[dict get $point ic2] * 1e3}] \
            i_sink_ma [expr {[dict get $point sink] * 1e3}] i_half_ma [expr {[dict get $point supply] * 1e3}] \
            v_input_v [dict get $point input] v_tap_v [dict get $point tap] v_b2_v [dict get $point base2] \
            v_output_v [dict get $point output]] {
        puts [format "%s = %.5g" $name $value]
    }
    if {$tail} {
        foreach {name value} [list i_tail_ma [expr {[dict get $point tail] * 1e3}] \
                i_source_ma [expr {[dict get $point source] * 1e3}] i_rla_ma [expr {[dict get $point load] * 1e3}] \
                v_tail_v [dict get $point tail_node]] {
            puts [format "%s = %.5g" $name $value]
        }
    }
    if {[dict exists $values pair]} {
        set pair [dict get $values pair]
        foreach {name value} [list i_pair_ma [expr {2 * [dict get $point pair_half] * 1e3}] \
                v_pair_v [dict get $point pair_node] gm_pair_ms [expr {[dict get $pair gm] * 1e3}] \
                cbc_pair_ff [expr {([dict get $pair cmu_internal] + [dict get $pair cmu_external]) * 1e15}] \
                cbe_pair_ff [expr {[dict get $pair cpi] * 1e15}]] {
            puts [format "%s = %.5g" $name $value]
        }
    }
    foreach entry $points {
        lassign $entry frequency s11 s21 s12 s22
        set suffix [::lewtrim::model::frequency_name [expr {$frequency / 1e9}]]
        puts [format "sdd21_db_%s = %.4f" $suffix [::lewtrim::model::db $s21]]
        puts [format "sdd11_db_%s = %.4f" $suffix [::lewtrim::model::db $s11]]
        puts [format "sdd22_db_%s = %.4f" $suffix [::lewtrim::model::db $s22]]
    }
    puts [format "nf_5ghz_db = %.4f" [dict get $noise db]]
    puts [format "mu_min = %.4f" $mu]
    puts [format "cbc_q2_ff = %.3f" [expr {[dict get $values cbc_q2] * 1e15}]]
    if {$tail} {
        puts [format "cn_ff = %.3f" [expr {[dict get $values cn] * 1e15}]]
    }
}
