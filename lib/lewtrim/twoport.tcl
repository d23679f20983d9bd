# Two-port figures of one biased npn13G2: Z-parameters, noise parameters, fT and base resistance
package require math::complexnumbers

namespace eval ::lewtrim::twoport {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::conj \
        ::math::complexnumbers::mod ::math::complexnumbers::real ::math::complexnumbers::imag
    namespace eval c {
        namespace import ::math::complexnumbers::+ ::math::complexnumbers::- \
            ::math::complexnumbers::* ::math::complexnumbers::/
    }

    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0

    # The quadrature probe: a VCCS of v2 into an ideal L parallel to a C set for each frequency.
    # The tank is lossless, so its output is exactly 90 degrees from v2; the L gives the VCCS a DC path.
    variable probe_gm 1e-3
    variable probe_henry 1.0

    variable vectors [list frequency z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im \
        noise_1 noise_2 noise_sum noise_quadrature probe_farad]
}

# Capacitance that makes the quadrature probe's gain 1 at a frequency
proc ::lewtrim::twoport::probe_capacitance {frequency} {
    variable probe_gm
    variable probe_henry
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [expr {($probe_gm + 1.0 / ($omega * $probe_henry)) / $omega}]
}

proc ::lewtrim::twoport::probe_gain {frequency farad} {
    variable probe_gm
    variable probe_henry
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [expr {$probe_gm / ($omega * $farad - 1.0 / ($omega * $probe_henry))}]
}

proc ::lewtrim::twoport::check_frequencies {frequencies} {
    if {[llength $frequencies] == 0} {
        error "no frequencies given"
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "frequency $frequency is no positive number"
        }
    }
}

# Port 1 is b to ground and port 2 is c to ground. I1 and I2 are the AC drives, open when at zero;
# Esum makes v(b,sum) = v1 + v2 and Gprobe makes v(b,quadrature) = v1 - j k v2.
proc ::lewtrim::twoport::probes {} {
    variable probe_gm
    variable probe_henry
    return [join [list \
        "I1 0 b dc 0 ac 0" \
        "I2 0 c dc 0 ac 0" \
        "Esum sum 0 c 0 -1" \
        "Gprobe quadrature 0 c 0 $probe_gm" \
        "Lprobe quadrature 0 $probe_henry" \
        "Cprobe quadrature 0 1e-12"] \n]
}

# Control lines of the Z and noise runs at each frequency, collected into twoport.raw
proc ::lewtrim::twoport::measurements {frequencies} {
    variable vectors
    set count [llength $frequencies]
    set lines [list "setplot new" "set results = \$curplot"]
    foreach name $vectors {
        lappend lines "let $name = vector($count)"
    }

    set i 0
    foreach frequency $frequencies {
        set sweep "lin 1 $frequency $frequency"
        set farad [format %.15g [probe_capacitance $frequency]]
        lappend lines \
            "let frequency\[$i\] = $frequency" \
            "let probe_farad\[$i\] = $farad"

        # Z from a current drive at one port, the other open
        foreach {drive column} {2 2 1 1} {
            set other [expr {3 - $drive}]
            lappend lines \
                "alter i$drive acmag = 1" \
                "alter i$other acmag = 0" \
                "ac $sweep" \
                "set last = \$curplot" \
                "setplot \$results" \
                "let z1${column}_re\[$i\] = real({\$last}.v(b))" \
                "let z1${column}_im\[$i\] = imag({\$last}.v(b))" \
                "let z2${column}_re\[$i\] = real({\$last}.v(c))" \
                "let z2${column}_im\[$i\] = imag({\$last}.v(c))"
        }

        # Open-circuit noise voltages
        lappend lines "alter cprobe = $farad" "option sparse"
        foreach {output name} {v(b) noise_1 v(c) noise_2 v(b,sum) noise_sum v(b,quadrature) noise_quadrature} {
            lappend lines \
                "noise $output i1 $sweep" \
                "set last = \$curplot" \
                "setplot \$results" \
                "let $name\[$i\] = {\$last}.onoise_spectrum"
        }
        lappend lines "option klu"
        incr i
    }
    lappend lines "write twoport.raw $vectors"
    return [join $lines \n]
}

proc ::lewtrim::twoport::control {lines} {
    return [join [list ".control" "set num_threads=1" "set filetype=ascii" {*}$lines ".endc" ".end"] \n]
}

# Deck of one bias point
proc ::lewtrim::twoport::deck {corner temp nx ic vce frequencies} {
    check_frequencies $frequencies
    set device q.xq.qnpn13g2
    set op {}
    foreach name {gm cbe cbex cbc cbcx cbep} {
        lappend op "let ${name}_op = @$device\[$name\]"
    }
    lappend op "let cbeo_op = @xq:npn13g2_nx_vbic\[cbeo\]" "let cbco_op = @xq:npn13g2_nx_vbic\[cbco\]"
    lappend op "print gm_op cbe_op cbex_op cbeo_op cbc_op cbcx_op cbep_op cbco_op"
    return [join [list \
        "* lewtrim two-port npn13G2 Nx=$nx IC=$ic VCE=$vce" \
        [::lewtrim::spec::models $corner] \
        ".temp $temp" \
        [::lewtrim::device::fixture $nx $vce] \
        [probes] \
        [control [list [::lewtrim::device::bias $ic] {*}$op [measurements $frequencies]]]] \n]
}

# Deck of any two-port between nodes b, c and ground, without models or bias
proc ::lewtrim::twoport::network_deck {netlist temp frequencies} {
    check_frequencies $frequencies
    return [join [list "* lewtrim two-port network" ".temp $temp" $netlist [probes] \
        [control [list "op" [measurements $frequencies]]]] \n]
}

proc ::lewtrim::twoport::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# The vectors of twoport.raw, checked against the frequencies asked for
proc ::lewtrim::twoport::measured {folder frequencies} {
    variable vectors
    set path [file join $folder twoport.raw]
    set data [::lewtrim::run::raw $path]
    foreach name $vectors {
        if {![dict exists $data $name]} {
            error "no vector $name in $path"
        }
        if {[llength [dict get $data $name]] != [llength $frequencies]} {
            error "vector $name in $path holds [llength [dict get $data $name]] values, not [llength $frequencies]"
        }
        foreach value [dict get $data $name] {
            if {![finite $value]} {
                error "vector $name in $path holds $value"
            }
        }
    }
    foreach expected $frequencies found [dict get $data frequency] {
        if {abs($found / $expected - 1.0) > 1e-9} {
            error "$path holds frequency $found where $expected was asked for"
        }
    }
    return $data
}

# Noise parameters from the open-circuit noise voltages and the Z-parameters. The noise
# factor's reference is 290 K whatever the simulation temperature, so a device that is
# hotter than 290 K adds its excess temperature as noise.
proc ::lewtrim::twoport::noise_parameters {z11 z21 power_1 power_2 power_sum power_quadrature gain} {
    variable boltzmann
    variable reference_kelvin
    set four_k_t [expr {4.0 * $boltzmann * $reference_kelvin}]

    # Correlation of v1 and v2
    # |v1 + v2|^2 gives the real part of <v1 v2*>, |v1 - j k v2|^2 its imaginary part.
    set cross [complex \
        [expr {($power_sum - $power_1 - $power_2) / 2.0}] \
        [expr {($power_1 + $gain * $gain * $power_2 - $power_quadrature) / (2.0 * $gain)}]]

    # Input-referred sources
    # en = v1 - (Z11/Z21) v2 and in = -v2/Z21
    set ratio [c::/ $z11 $z21]
    set ratio_conj [conj $ratio]
    set voltage_power [expr {$power_1 + [mod $ratio] ** 2 * $power_2 - 2.0 * [real [c::* $ratio_conj $cross]]}]
    set current_power [expr {$power_2 / [mod $z21] ** 2}]
    set correlation [c::/ [c::- [c::* $ratio_conj [complex $power_2 0]] [conj $cross]] $z21]
    if {$voltage_power <= 0 || $current_power <= 0} {
        error "noise powers not positive: en^2 $voltage_power, in^2 $current_power"
    }

    # Correlation admittance and optimum source
    set rn [expr {$voltage_power / $four_k_t}]
    set ycor [c::/ $correlation [complex $voltage_power 0]]
    set gcor [real $ycor]
    set gu [expr {($current_power - [mod $correlation] ** 2 / $voltage_power) / $four_k_t}]
    if {$gu < -1e-9 * $current_power / $four_k_t} {
        error "uncorrelated noise conductance is negative ($gu S)"
    }
    set gu [expr {max($gu, 0.0)}]
    set gopt [expr {sqrt($gu / $rn + $gcor * $gcor)}]
    set bopt [expr {-[imag $ycor]}]
    set fmin [expr {1.0 + 2.0 * $rn * ($gcor + $gopt)}]
    return [dict create nfmin_db [expr {10.0 * log10($fmin)}] rn_ohm $rn \
        gopt_ms [expr {$gopt * 1e3}] bopt_ms [expr {$bopt * 1e3}]]
}

# Points of a folder's twoport.raw: frequency -> {nfmin_db rn_ohm gopt_ms bopt_ms z11 z12 z21 z22}
proc ::lewtrim::twoport::points {folder frequencies} {
    check_frequencies $frequencies
    set data [measured $folder $frequencies]
    set result {}
    set i 0
    foreach frequency $frequencies {
        set values {}
        foreach name [dict keys $data] {
            dict set values $name [lindex [dict get $data $name] $i]
        }
        set z {}
        foreach name {z11 z12 z21 z22} {
            dict set z $name [complex [dict get $values ${name}_re] [dict get $values ${name}_im]]
        }
        set powers {}
        foreach name {noise_1 noise_2 noise_sum noise_quadrature} {
            lappend powers [expr {[dict get $values $name] ** 2}]
        }
        set gain [probe_gain $frequency [dict get $values probe_farad]]
        set point [noise_parameters [dict get $z z11] [dict get $z z21] {*}$powers $gain]
        dict set result $frequency [dict merge $point $z]
        incr i
    }
    return $result
}

proc ::lewtrim::twoport::h21 {point} {
    return [c::/ [c::* [complex -1 0] [dict get $point z21]] [dict get $point z22]]
}

# fT as f |h21| at the frequency where the local slope of |h21| is nearest -20 dB a decade.
# Only a frequency with a neighbour on each side has a local slope, and a tie goes to the lower
# frequency, being further from the excess phase. A slope more than 1 dB a decade off is refused.
proc ::lewtrim::twoport::transit_frequency {points} {
    if {[catch {dict keys $points} keys]} {
        error "fT needs a dictionary of points by frequency"
    }
    if {[llength $keys] < 3} {
        error "fT needs at least three frequencies, not [llength $keys]"
    }
    foreach frequency $keys {
        if {![finite $frequency] || $frequency <= 0} {
            error "fT: frequency '$frequency' is no positive number"
        }
    }
    if {[llength [lsort -real -unique $keys]] < [llength $keys]} {
        error "fT: a frequency is given twice in '[lsort -real $keys]'"
    }

    # |h21| at each frequency
    set frequencies [lsort -real $keys]
    set decades {}
    set magnitudes {}
    set gains {}
    foreach frequency $frequencies {
        set point [dict get $points $frequency]
        foreach name {z21 z22} {
            if {[catch {dict get $point $name} value] || [llength $value] != 2
                    || ![finite [lindex $value 0]] || ![finite [lindex $value 1]]} {
                error "fT: the point at $frequency Hz has no complex $name"
            }
        }
        if {[mod [dict get $point z22]] == 0} {
            error "fT: z22 is zero at $frequency Hz"
        }
        set gain [mod [h21 $point]]
        if {![finite $gain] || $gain <= 0} {
            error "fT: |h21| is $gain at $frequency Hz"
        }
        lappend decades [expr {log10($frequency)}]
        lappend magnitudes $gain
        lappend gains [expr {20.0 * log10($gain)}]
    }

    # Local slope of the parabola through a point and its neighbours, centred even on uneven steps
    set slopes {}
    set best {}
    for {set i 1} {$i < [llength $frequencies] - 1} {incr i} {
        lassign [lrange $decades $i-1 $i+1] u0 u1 u2
        lassign [lrange $gains $i-1 $i+1] g0 g1 g2
        set below [expr {($g1 - $g0) / ($u1 - $u0)}]
        set above [expr {($g2 - $g1) / ($u2 - $u1)}]
        set slope [expr {(($u2 - $u1) * $below + ($u1 - $u0) * $above) / ($u2 - $u0)}]
        lappend slopes $slope
        if {$best eq "" || abs($slope + 20.0) < abs([lindex $slopes $best] + 20.0)} {
            set best [expr {$i - 1}]
        }
    }

    if {abs([lindex $slopes $best] + 20.0) > 1.0} {
        error "|h21| falls at 20 dB a decade at none of the frequencies (local slopes [join [lmap s $slopes {format %.1f $s}] {, }] dB a decade)"
    }
    return [expr {[lindex $frequencies $best+1] * [lindex $magnitudes $best+1]}]
}

# Base resistance as Re(h11) at the highest frequency, h11 = det(Z) / Z22
proc ::lewtrim::twoport::base_resistance {points} {
    set point [dict get $points [lindex [lsort -real [dict keys $points]] end]]
    set determinant [c::- [c::* [dict get $point z11] [dict get $point z22]] \
        [c::* [dict get $point z12] [dict get $point z21]]]
    return [real [c::/ $determinant [dict get $point z22]]]
}

# Bias values of a log, refused on a failed bias or a log of another temperature
proc ::lewtrim::twoport::bias_values {log temp where} {
    if {[regexp -line {^\s*bias_failed\s*=} $log]} {
        error "bias failed in $where"
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $log]
    if {[llength $temperatures] == 0} {
        error "no analysis temperature in the log of $where"
    }
    foreach {- found} $temperatures {
        if {abs($found - $temp) > 1e-6} {
            error "the log of $where ran at $found C, not $temp C"
        }
    }
    set values [::lewtrim::run::values $log $where]
    foreach name {ic_bias ib_bias vbe_bias vce_bias} {
        if {![dict exists $values $name]} {
            error "no $name in the log of $where"
        }
    }
    if {[dict get $values ic_bias] <= 0 || [dict get $values ib_bias] <= 0} {
        error "no forward bias in $where: IC [dict get $values ic_bias], IB [dict get $values ib_bias]"
    }
    return $values
}

# Figures of one bias point: ic ib beta vbe ft_ghz rb_ohm points
proc ::lewtrim::twoport::figures {folder log frequencies temp} {
    set values [bias_values $log $temp $folder]
    set points [points $folder $frequencies]
    set ic [dict get $values ic_bias]
    set ib [dict get $values ib_bias]
    return [dict create ic $ic ib $ib beta [expr {$ic / $ib}] vbe [dict get $values vbe_bias] \
        ft_ghz [expr {[transit_frequency $points] / 1e9}] rb_ohm [base_resistance $points] points $points]
}

# Deck of ngspice's own sp analysis with noise at the same bias point. The ports are coupled
# through 1 F so that their 50 ohm terminations carry no DC and the chokes keep the bias.
proc ::lewtrim::twoport::sp_deck {corner temp nx ic vce frequencies} {
    check_frequencies $frequencies
    set lines [list [::lewtrim::device::bias $ic]]
    set count [llength $frequencies]

    # ngspice 45 gives wrong noise correlation from sp with noise under KLU (Rn off by a factor
    # of about 100 at 5 GHz), so this deck runs on Sparse
    lappend lines "option sparse" "setplot new" "set results = \$curplot"
    set names {frequency nfmin_sp rn_sp sopt_re sopt_im}
    foreach name $names {
        lappend lines "let $name = vector($count)"
    }
    set i 0
    foreach frequency $frequencies {
        lappend lines \
            "sp lin 1 $frequency $frequency 1" \
            "set last = \$curplot" \
            "setplot \$results" \
            "let frequency\[$i\] = $frequency" \
            "let nfmin_sp\[$i\] = real({\$last}.nfmin)" \
            "let rn_sp\[$i\] = real({\$last}.rn)" \
            "let sopt_re\[$i\] = real({\$last}.sopt)" \
            "let sopt_im\[$i\] = imag({\$last}.sopt)"
        incr i
    }
    lappend lines "write sp.raw $names"
    return [join [list \
        "* lewtrim sp noise npn13G2 Nx=$nx IC=$ic VCE=$vce" \
        [::lewtrim::spec::models $corner] \
        ".temp $temp" \
        [::lewtrim::device::fixture $nx $vce] \
        "Cport1 b port1 1" \
        "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50" \
        "Cport2 c port2 1" \
        "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50" \
        [control $lines]] \n]
}

# Points of sp.raw. ngspice normalises its noise correlation matrix by 4 k T at the simulation
# temperature, so its NFmin and Rn are taken back to the 290 K reference here; Yopt needs nothing.
proc ::lewtrim::twoport::sp_points {folder frequencies temp} {
    variable reference_kelvin
    check_frequencies $frequencies
    set path [file join $folder sp.raw]
    set data [::lewtrim::run::raw $path]
    foreach name {frequency nfmin_sp rn_sp sopt_re sopt_im} {
        if {![dict exists $data $name] || [llength [dict get $data $name]] != [llength $frequencies]} {
            error "no vector $name of [llength $frequencies] values in $path"
        }
        foreach value [dict get $data $name] {
            if {![finite $value]} {
                error "vector $name in $path holds $value"
            }
        }
    }
    set scale [expr {($temp + 273.15) / $reference_kelvin}]
    set y0 [complex 0.02 0]
    set result {}
    set i 0
    foreach frequency $frequencies {
        if {abs([lindex [dict get $data frequency] $i] / $frequency - 1.0) > 1e-9} {
            error "$path does not hold frequency $frequency at position $i"
        }
        set nfmin_sp [lindex [dict get $data nfmin_sp] $i]
        set rn_sp [lindex [dict get $data rn_sp] $i]
        set sopt [complex [lindex [dict get $data sopt_re] $i] [lindex [dict get $data sopt_im] $i]]
        set yopt [c::/ [c::* $y0 [c::- [complex 1 0] $sopt]] [c::+ [complex 1 0] $sopt]]
        set fmin [expr {1.0 + (10.0 ** ($nfmin_sp / 10.0) - 1.0) * $scale}]
        dict set result $frequency [dict create \
            nfmin_db [expr {10.0 * log10($fmin)}] rn_ohm [expr {$rn_sp * $scale}] \
            gopt_ms [expr {[real $yopt] * 1e3}] bopt_ms [expr {[imag $yopt] * 1e3}] \
            nfmin_sp_db $nfmin_sp rn_sp_ohm $rn_sp]
        incr i
    }
    return $result
}
