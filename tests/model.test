# Equation model of the half circuit and the sizer bench's comparison
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2
set cases [file join $root tests cases]
source [file join $root benches sizer.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Half circuit with ideal devices: gm of 1 kS, beta of 1e12, no capacitance and an ideal sink
proc ideal_values {rla rlb rf re} {
    set device {gm 1e3 rpi 1e9 cpi 0 cmu_internal 0 cmu_external 0 cmu_parasitic 0 ccs 0 ro 1e12 rb 1e-3
        rbx 0.5e-3 re 1e-3 rc 1e-3 ic 0 ib 0 kelvin 300}
    set values [dict create kelvin 300 wiring {} ce 0 cb {farad 0 across rf1} q1 $device q2 $device \
        sink {siemens 0 farad 0 psd 0}]
    foreach {key ohm} [list rla $rla rlb $rlb rf1 [expr {$rf / 2.0}] rf2 [expr {$rf / 2.0}] re $re] {
        dict set values resistors $key [dict create ohm $ohm farad_end 0]
    }
    return $values
}

# With ideal devices the Darlington draws v_in / RE from the output. Seen from the tap, RLB and
# the 50 ohm load RL turn this into G' = RL / (RLB + RL) / RE and a load of
# Rt = RLA || (RLB + RL), so the textbook shunt-feedback figures hold at the tap:
#   Rin = (RF + Rt) / (1 + G' Rt),  v_t / v_in = -(G' RF - 1) Rt / (RF + Rt)
#   v_out / v_in = (v_t / v_in - RLB / RE) RL / (RLB + RL)
#   S21 = 2 Rin / (Rin + 50) v_out / v_in, negative (inverting)
# For RLA 140, RLB 60, RF 400 and RE 5 ohm: G' = 0.0909 S, Rt = 61.6 ohm, loop gain 5.6,
# Rin = 69.9 ohm, v_t / v_in = -4.72 and S21 = -8.86 (18.9 dB).
test model-hand-shunt-feedback {low-frequency gain and input resistance against the textbook formulas} -body {
    lassign {140.0 60.0 400.0 5.0 50.0} rla rlb rf re load
    set transconductance [expr {$load / ($rlb + $load) / $re}]
    set tap_load [expr {1.0 / (1.0 / $rla + 1.0 / ($rlb + $load))}]
    set rin [expr {($rf + $tap_load) / (1 + $transconductance * $tap_load)}]
    set tap_gain [expr {-($transconductance * $rf - 1) * $tap_load / ($rf + $tap_load)}]
    set output_gain [expr {($tap_gain - $rlb / $re) * $load / ($rlb + $load)}]
    set s21 [expr {2 * $rin / ($rin + 50.0) * $output_gain}]

    set elements [::lewtrim::model::half_circuit [ideal_values $rla $rlb $rf $re]]
    lassign [lindex [::lewtrim::model::sparameters $elements 1e6] 0] frequency s11 model_s21
    set gamma [::math::complexnumbers::real $s11]
    set model_rin [expr {50.0 * (1 + $gamma) / (1 - $gamma)}]
    list [near $model_rin $rin 0.02] [near [::math::complexnumbers::real $model_s21] $s21 0.02] \
        [expr {abs([::math::complexnumbers::imag $model_s21]) < 0.01}] [format %.1f $rin] [format %.2f $s21]
} -result {1 1 1 69.9 -8.86}

test model-largest-error-last {the bench takes the larger of two unequal errors, larger second} -body {
    ::sizer::largest_error {1.0 10.0 2.0 12.0} {1.0 10.5 2.0 11.0}
} -result 1.0

test model-largest-error-first {the bench takes the larger of two unequal errors, larger first} -body {
    ::sizer::largest_error {1.0 12.0 2.0 10.0} {1.0 11.0 2.0 10.5}
} -result 1.0

test model-largest-error-unpredicted {a simulated point without a prediction fails} -body {
    ::sizer::largest_error {1.0 12.0} {1.0 11.0 2.0 10.5}
} -returnCodes error -result "no prediction at 2.0 GHz"

# The stand-in sinks ibias into 1 kohm and draws 10 mA besides, so 3% high at 27 C reads 206 mV
# on the pin and 10.206 mA from the supply.
test model-sizer-ibias-pin {the sizer feeds a cell's ibias pin from the generator at the scale asked} -setup {
    set ::env(SIGNOFF_DIR) [file join $root build tests sizer_pin]
    file delete -force $::env(SIGNOFF_DIR)
    file mkdir $::env(SIGNOFF_DIR)
} -body {
    set body [::sizer::body [file join $root benches dc.sp] {"let pin_mv = v(ibias) * 1e3" "print pin_mv"}]
    lassign [::sizer::simulate dc [file join $cases scaled_header.spice] [file join $cases dc_ibias.spice] $body 1.03] folder log
    set values [::lewtrim::run::values $log]
    set deck [::lewtrim::run::read_file [file join $folder deck.sp]]
    list [regexp -line {^Xdut inp inn outp outn vdd 0 ibias darlington_amp$} $deck] \
        [format %.2f [dict get $values pin_mv]] [format %.4f [dict get $values idd_ma]]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {1 206.00 10.2060}

test model-rppd {rppd from the kit's expressions: 199.115 ohm, as ngspice's op gives for w=2u l=1.27u} -body {
    set kit [::lewtrim::model::kit {name typical process tt hbt typ res typ cap typ temp 27 vdd 3.3}]
    format %.3f [dict get [::lewtrim::model::rppd $kit {w 2u l 1.27u}] ohm]
} -result 199.115

test model-cmim {cap_cmim of 3.3 um square: 1.5 fF/um2 times 10.89 plus 40 aF/um times 13.2} -body {
    set kit [::lewtrim::model::kit {name typical process tt hbt typ res typ cap typ temp 27 vdd 3.3}]
    format %.4g [expr {[::lewtrim::model::cmim $kit {w 3.3u l 3.3u}] * 1e15}]
} -result 16.86

test model-parasitics-stamps {a mirror pair counts twice, a capacitor inside a half couples its nets} -body {
    set sums {}
    foreach stamp [::lewtrim::model::parasitics [file join $cases parasitics_unit.spice] darlington_amp] {
        lassign $stamp row column farad
        if {![dict exists $sums $row,$column]} {
            dict set sums $row,$column 0.0
        }
        dict set sums $row,$column [expr {[dict get $sums $row,$column] + $farad * 1e15}]
    }
    lmap key {t,t t,f f,f f,t} {format %.2f [dict get $sums $key]}
} -result {3.00 -0.50 0.50 -0.50}

test model-parasitics-unit-emitter {a capacitor on a unit's emitter net counts on e2} -body {
    set sums {}
    foreach stamp [::lewtrim::model::parasitics [file join $cases wiring_hand.spice] darlington_amp] {
        lassign $stamp row column farad
        if {![dict exists $sums $row,$column]} {
            dict set sums $row,$column 0.0
        }
        dict set sums $row,$column [expr {[dict get $sums $row,$column] + $farad * 1e15}]
    }
    lmap key {e2,e2 out,out in,in} {format %.2f [dict get $sums $key]}
} -result {0.50 1.00 1.00}

# Hand values of wiring_hand.spice: RE units of 1.4 and 2.6 ohm in half p and 3 and 5 ohm in
# half n, so (2.0 / 2 + 4.0 / 2) / 2 = 1.5 ohm; RLB 16 and 24 ohm; RF2 5 and 7 ohm at the input
# and 15 and 8 ohm at f; RF1 10 and 0 ohm at f; CB 6 and 0 ohm at f. The tap of half n is not
# exact, so it is left out.
# RE's ground returns are shared by both halves and stay out of the half circuit. On tn RLBN sits
# on the main node, so the trunk is 0 and RF1N and CBN keep their 2 and 3 ohm as arms; tp has
# none, so the means of the halves are 1 and 1.5 ohm.
test model-wire-resistances {units in parallel and the mean of the halves} -body {
    set netlist [::lewtrim::run::read_file [file join $cases wiring_schematic.spice]]
    set wires [::lewtrim::model::wire_resistances [file join $cases wiring_hand.spice] darlington_amp $netlist]
    lmap key [lsort [dict keys $wires]] {list $key [format %.4f [dict get $wires $key]]}
} -result {{cb.f 3.0000} {cb.t 1.5000} {re.e2 1.5000} {rf1.f 5.0000} {rf1.t 1.0000} {rf2.f 11.5000} {rf2.in 6.0000} {rlb.out 20.0000}}

# wiring_mesh.spice: both taps are meshes. The links are the hand values of its header, the mean
# of the halves where they differ (RF1 at 5 and 7 ohm), and the series values from tp stay for the
# operating point: RLB 2 + 3 ohm, CB 2 + 4 ohm, RF1 the mean of 5 and 7 ohm.
test model-wire-mesh {a tap that is a mesh in both halves gives the links between its terminals} -body {
    set netlist [::lewtrim::run::read_file [file join $cases wiring_schematic.spice]]
    set wires [::lewtrim::model::wire_resistances [file join $cases wiring_mesh.spice] darlington_amp $netlist]
    lmap key [lsort [dict keys $wires *.t*]] {list $key [format %.4f [dict get $wires $key]]}
} -result {{cb.t 6.0000} {link.t.cb.main 8.6667} {link.t.cb.rlb 13.0000} {link.t.main.rf1 6.0000} {link.t.main.rlb 6.5000} {rf1.t 6.0000} {rlb.t 5.0000}}

test model-wire-resistances-c-only {a C-only extraction has no wire resistance} -body {
    ::lewtrim::model::wire_resistances [file join $cases parasitics_unit.spice] darlington_amp ""
} -result {}

proc low_frequency {values} {
    lassign [lindex [::lewtrim::model::sparameters [::lewtrim::model::half_circuit $values] 1e6] 0] frequency s11 s21
    lmap value [list $s21 $s11] {format %.6f [::math::complexnumbers::real $value]}
}

test model-wire-in-series {wire resistance at RE, RLB and RF2 acts as that much more resistance} -body {
    set wired [ideal_values 140.0 60.0 400.0 5.0]
    dict set wired wires {re.e2 5.0 rlb.out 10.0 rf2.in 20.0}
    set bare [low_frequency [ideal_values 140.0 60.0 400.0 5.0]]
    list [expr {[low_frequency $wired] eq [low_frequency [ideal_values 140.0 70.0 420.0 10.0]]}] \
        [expr {[low_frequency $wired] ne $bare}]
} -result {1 1}

test model-wire-mesh-one-link {a mesh of one link acts as that much series resistance} -body {
    set linked [ideal_values 140.0 60.0 400.0 5.0]
    dict set linked wires {link.out.main.rlb 10.0 rlb.out 10.0}
    set series [ideal_values 140.0 60.0 400.0 5.0]
    dict set series wires {rlb.out 10.0}
    expr {[low_frequency $linked] eq [low_frequency $series]}
} -result 1

# gm of one Nx=4 unit at about 1.5 mA, self-heating off, against ngspice's own op at 27 C. The
# classic knee (q1 taken as 1) reads it about 1% low at this current, the qb of VBIC within 0.2%.
test model-stage-gm {gm of the stage against ngspice's VBIC op} -body {
    set limits [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]]
    set corner [::lewtrim::spec::corner $limits typical]
    set deck [join [list "* gm of one npn13G2" [::lewtrim::spec::models $corner] ".temp 27" \
        "Ibase 0 b dc 2e-6" "Vcollector c 0 dc 1.2" "Xunit c b 0 0 npn13G2 Nx=4 selft=0" \
        ".control" "op" "let unit_ic = @q.xunit.qnpn13g2\[ic\]" "let unit_gm = @q.xunit.qnpn13g2\[gm\]" \
        "let unit_vbe = v(b)" "let unit_vbc = v(b) - v(c)" "print unit_ic unit_gm unit_vbe unit_vbc" ".endc" ".end"] \n]
    set folder [::lewtrim::run::folder tests stage_gm]
    set values [::lewtrim::run::values [lindex [::lewtrim::run::batch [list [list $folder $deck]] 1] 0] $folder]
    set kit [::lewtrim::model::kit $corner]
    set device [dict create vbe [dict get $values unit_vbe] beta 800 ft 2e11 rb 16.0]
    set stage [::lewtrim::model::stage $kit 1 4 [dict get $values unit_ic] $device 0.0 [expr {-[dict get $values unit_vbc]}] 1.2]
    list [expr {[dict get $values unit_ic] > 1e-3}] [near [dict get $stage gm] [dict get $values unit_gm] 2e-3]
} -result {1 1}

test model-missing-table {a missing device table fails} -body {
    ::lewtrim::predict --tables [file join $cases no_tables]
} -returnCodes error -match glob -result "missing table: *npn13g2_typ.csv"

test model-missing-corner {a corner the specification does not name fails} -body {
    ::lewtrim::predict --corner nowhere
} -returnCodes error -result "no corner named nowhere"

test model-garbled-parasitics {a capacitor line without a value fails} -body {
    ::lewtrim::predict --parasitics [file join $cases parasitics_garbled.spice]
} -returnCodes error -match glob -result "*parasitics_garbled.spice line 4: unparsed capacitor 'Cw1 tp vss'"

test model-parasitics-other-block {a netlist without the block fails} -body {
    ::lewtrim::predict --parasitics [file join $cases parasitics_other_block.spice]
} -returnCodes error -match glob -result "*holds no subcircuit darlington_amp"

test model-missing-parasitics {a missing parasitics netlist fails} -body {
    ::lewtrim::predict --parasitics [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result "missing parasitics netlist: *"

test model-predict-typical {the reference block at typical prints every figure once} -body {
    set log [exec tclsh [file join $root bin lewtrim] predict]
    set values [::lewtrim::run::values $log]
    list [llength [dict keys $values sdd21_db_*]] [llength [dict keys $values sdd11_db_*]] \
        [dict exists $values nf_5ghz_db] [expr {[dict get $values ic_q1_ma] > 0}]
} -result {10 10 1 1}


test model-predict-stability {the reference block prints mu, Q2's collector-base capacitance and CN} -body {
    set values [::lewtrim::run::values [exec tclsh [file join $root bin lewtrim] predict]]
    list [expr {[dict get $values mu_min] > 0}] [expr {[dict get $values cbc_q2_ff] > 0}] [expr {[dict get $values cn_ff] > 0}]
} -result {1 1 1}

# Edwards-Sinsky mu by hand. A unilateral two-port has mu = 1 / |S22|, which needs the conjugate
# of S11 when S11 is not real (without it this case gives 1.2). A matched pad of 0.5 each way
# gives 1 / 0.25; a matched two-port with S12 S21 = 2 gives 0.5.
test model-mu-hand {mu of three two-ports whose mu is known} -body {
    set points {}
    foreach {s11 s21 s12 s22} {{0 0.5} {3 0} {0 0} {0.5 0}  {0 0} {0.5 0} {0.5 0} {0 0}  {0 0} {4 0} {0.5 0} {0 0}} {
        lappend points [list 1e9 [::math::complexnumbers::complex {*}$s11] [::math::complexnumbers::complex {*}$s21] \
            [::math::complexnumbers::complex {*}$s12] [::math::complexnumbers::complex {*}$s22]]
    }
    lmap point $points {format %.4f [lindex [::lewtrim::model::stability [list $point]] 0]}
} -result {2.0000 4.0000 0.5000}

# Neutralisation on ideal devices. CN runs from the other half's output, which carries -v(out),
# to b2. With CN equal to Q2's Cbc, Cbc draws jw Cbc (v_b2 - v_out) from b2 and CN draws
# jw CN (v_b2 + v_out), so the v_out terms cancel: b2 sees 2 Cbc to ground, and the output sees
# 2 Cbc to ground in the same way, with no Miller term left. With ideal devices b2 and e2 follow
# the input, Q2 draws v_in / RE from the output, and Q1 draws the current of b2's 2 Cbc from the
# tap. With a source of 1 V behind 50 ohm and 50 ohm at the output:
#   in:  (v_in - 1) / 50 + (v_in - v_t) / RF = 0
#   t:   v_t / RLA + (v_t - v_in) / RF + (v_t - v_out) / RLB + jw 2 Cbc v_in = 0
#   out: v_out (1 / 50 + jw 2 Cbc) + (v_out - v_t) / RLB + v_in / RE = 0
#   S21 = 2 v_out, S11 = 2 v_in - 1
# For RLA 140, RLB 60, RF 400, RE 5 ohm and Cbc = CN = 100 fF at 10 GHz this gives
# S21 = -8.059 + 2.600j (18.56 dB) and S11 = 0.230 + 0.119j. Without CN the model gives 18.77 dB
# and S11 at -42 degrees, and with CN stamped as a plain capacitor 18.29 dB and S11 at -72 degrees.
test model-hand-neutralisation {CN equal to Cbc cancels the Miller term, against the hand solution} -body {
    namespace eval hand {
        namespace path ::math::complexnumbers
        lassign {140.0 60.0 400.0 5.0 50.0 100e-15 10e9} rla rlb rf re load cbc frequency

        # Hand solution: v_t and v_out put in terms of v_in through the in and out equations
        set capacitive [complex 0 [expr {2 * acos(-1) * $frequency * 2 * $cbc}]]
        set a [complex [expr {1 + $rf / $load}] 0]
        set b [complex [expr {-$rf / $load}] 0]
        set output_admittance [+ [complex [expr {1 / $load + 1 / $rlb}] 0] $capacitive]
        set tap_admittance [complex [expr {1 / $rla + 1 / $rf + 1 / $rlb}] 0]
        set rlb_complex [complex $rlb 0]
        set numerator [* $b [- [/ [complex 1 0] [* [* $rlb_complex $rlb_complex] $output_admittance]] $tap_admittance]]
        set denominator [+ [- [- [* $a $tap_admittance] [complex [expr {1 / $rf}] 0]] \
            [/ [- [/ $a $rlb_complex] [complex [expr {1 / $re}] 0]] [* $rlb_complex $output_admittance]]] $capacitive]
        set v_in [/ $numerator $denominator]
        set v_out [/ [- [/ [+ [* $a $v_in] $b] $rlb_complex] [/ $v_in [complex $re 0]]] $output_admittance]
        set hand [list [- [* [complex 2 0] $v_in] [complex 1 0]] [* [complex 2 0] $v_out]]

        set values [::ideal_values $rla $rlb $rf $re]
        dict set values q2 cmu_external $cbc
        set matches {}
        foreach cn [list $cbc 0.0] {
            dict set values cn $cn
            lassign [lindex [::lewtrim::model::sparameters [::lewtrim::model::half_circuit $values] $frequency] 0] \
                at s11 s21
            foreach model [list $s11 $s21] expected $hand {
                lappend matches [expr {[mod [- $model $expected]] / [mod $expected] < 1e-3}]
            }
        }
        list {*}$matches [format %.3f [real [lindex $hand 1]]] [format %.3f [imag [lindex $hand 1]]]
    }
} -cleanup {
    namespace delete hand
} -result {1 1 0 0 -8.059 2.600}

# Tail form

set tail_case [file join $cases tail_start.tcl]

proc probe_sum {pattern count} {
    set terms {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend terms [format $pattern $unit]
    }
    return [join $terms " + "]
}

proc tail_corner {result} {
    global root
    set spec [::lewtrim::result::load [file join $root [dict get $result spec]]]
    return [::lewtrim::spec::corner [::lewtrim::spec::read [file join $root [dict get $spec limits]]] typical]
}

# The tail trial at typical from the model and from ngspice on its written netlist, schematic
# and without wiring. The dc, sp and noise benches are run as signoff assembles them, with the
# ibias generator at its nominal current, and with probes added before their last .endc: the
# device currents, node voltages and Q2's junction capacitances of half p after dc.sp's second
# op, and Sdd12 and a raw file of the four Sdd curves in sp.sp. Both are worked out once, and a
# failure fails every test that asks for them.
proc tail_figures {{path ""}} {
    global tail_case tail_outcome
    if {$path eq ""} {
        set path $tail_case
    }
    if {![info exists tail_outcome($path)]} {
        set tail_outcome($path) [list [catch {tail_runs $path} figures] $figures]
    }
    lassign $tail_outcome($path) code figures
    if {$code} {
        error $figures
    }
    return $figures
}

proc tail_runs {path} {
    global root
    set result [::lewtrim::result::sizing $path]
    set corner [tail_corner $result]
    set folder [file join $root build tests model_[file rootname [file tail $path]]]
    file delete -force $folder
    file mkdir $folder
    set cell [file join $folder darlington_amp.spice]
    ::lewtrim::run::write $cell [::lewtrim::write::spice $result $path]

    set q1 [probe_sum {@q.xdut.xq1p_%d.qnpn13g2[ic]} [dict get $result q1 units]]
    set q2 [probe_sum {@q.xdut.xq2p_%d.qnpn13g2[ic]} [dict get $result q2 units]]
    set tail [probe_sum {@n.xdut.xmt_%d.nsg13_hv_nmos[ids]} [dict get $result mt units]]
    set junctions [probe_sum \
        {@q.xdut.xq2p_%1$d.qnpn13g2[cbc] + @q.xdut.xq2p_%1$d.qnpn13g2[cbcx] + @q.xdut.xq2p_%1$d.qnpn13g2[cbep]} \
        [dict get $result q2 units]]
    set source [expr {[dict get $result mp] eq "none" ? 0 : "@n.xdut.xmpp.nsg13_hv_pmos\[ids\]"}]
    set probes(dc) [list \
        "let probe_ic1 = $q1" "let probe_ic2 = $q2" "let probe_tail = $tail" \
        "let probe_sink = @n.xdut.xmbp.nsg13_hv_nmos\[ids\]" "let probe_source = $source" \
        "let probe_tap = v(xdut.tp)" "let probe_input = v(inp)" "let probe_base2 = v(xdut.b2p)" \
        "let probe_tail_node = v(xdut.s)" "let probe_output = v(outp)" "let probe_junctions = $junctions" \
        "print probe_ic1 probe_ic2 probe_tail probe_sink probe_source probe_tap probe_input probe_base2" \
        "print probe_tail_node probe_output probe_junctions"]
    if {[dict get $result pair] ne "none"} {
        lappend probes(dc) "let probe_pair = @n.xdut.xmpair.nsg13_hv_nmos\[ids\]" "let probe_pair_node = v(xdut.pair)" \
            "print probe_pair probe_pair_node"
    }
    set probes(sp) {
        "let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4) / 2"
        "set filetype=ascii"
        "write tail_sp.raw sdd11 sdd21 sdd12 sdd22"
    }
    set probes(noise) {}
    set jobs {}
    foreach bench {dc sp noise} {
        set run [file join $folder $bench]
        file mkdir $run
        file copy [::lewtrim::run::spiceinit] $run
        lappend jobs [list $run [::lewtrim::bench::deck "tail trial $bench" $corner $cell \
            [::sizer::body [file join $root benches $bench.sp] $probes($bench)]]]
    }
    lassign [::lewtrim::run::batch $jobs 3] dc_log sp_log noise_log
    set dc [::lewtrim::run::values $dc_log "the dc run"]
    set noise [::lewtrim::run::values $noise_log "the noise run"]
    set raw [file join $folder sp tail_sp.raw]
    set vectors [::lewtrim::run::raw $raw]
    foreach name {frequency sdd11 sdd21 sdd12 sdd22} {
        if {![dict exists $vectors $name]} {
            error "$raw holds no $name"
        }
    }
    set simulated {}
    foreach frequency [dict get $vectors frequency] s11 [dict get $vectors sdd11] s21 [dict get $vectors sdd21] \
            s12 [dict get $vectors sdd12] s22 [dict get $vectors sdd22] {
        lappend simulated [list [lindex $frequency 0] {*}[lmap value [list $s11 $s21 $s12 $s22] {
            ::math::complexnumbers::complex {*}$value
        }]]
    }
    if {[llength $simulated] != 91} {
        error "$raw holds [llength $simulated] points, not 91 from 1 to 10 GHz"
    }

    # Model on the same frequencies
    set tables [::lewtrim::model::device_table [file join $root char tables npn13g2_[dict get $corner hbt].csv] \
        [dict get $corner temp]]
    set kit [::lewtrim::model::kit $corner]
    set sweeps [::lewtrim::model::sweeps $result $corner tail_test]
    set values [::lewtrim::model::values $result $corner $kit $tables $sweeps tail_test {}]
    set elements [::lewtrim::model::half_circuit $values]
    set predicted [::lewtrim::model::sparameters $elements [lmap point $simulated {lindex $point 0}]]

    set model [dict get $values bias]
    dict set model junctions [dict get $values cbc_q2]
    dict set model nf [dict get [::lewtrim::model::noise_figure $elements 5e9] db]
    dict set model mu [lindex [::lewtrim::model::stability $predicted] 0]
    set ngspice {}
    set keys {ic1 ic2 tail sink source tap input base2 tail_node output junctions}
    if {[dict get $result pair] ne "none"} {
        lappend keys pair pair_node
        dict set model pair [expr {2 * [dict get $model pair_half]}]
    }
    foreach key $keys {
        if {![dict exists $dc probe_$key]} {
            error "the dc run printed no probe_$key"
        }
        dict set ngspice $key [dict get $dc probe_$key]
    }

    # The card's overlap capacitance cbco is a constant element that ngspice's op does not list
    set card [::lewtrim::model::npn_card $kit [dict get $result q2 nx]]
    dict set ngspice junctions [expr {[dict get $ngspice junctions] + [dict get $result q2 units] * [dict get $card cbco]}]
    if {![dict exists $noise nf_5ghz_db]} {
        error "the noise run printed no nf_5ghz_db"
    }
    dict set ngspice nf [dict get $noise nf_5ghz_db]
    dict set ngspice mu [lindex [::lewtrim::model::stability $simulated] 0]
    return [dict create model $model ngspice $ngspice predicted $predicted simulated $simulated \
        values $values corner $corner folder $folder cell $cell]
}

proc degrees {value} {
    expr {[::math::complexnumbers::arg $value] * 180 / acos(-1)}
}

# Angle from one complex value to another, from -180 to 180 degrees
proc angle_between {value reference} {
    set difference [expr {[degrees $value] - [degrees $reference]}]
    expr {$difference - 360 * round($difference / 360)}
}

proc point_at {points ghz} {
    foreach point $points {
        if {abs([lindex $point 0] - $ghz * 1e9) < 1e3} {
            return $point
        }
    }
    error "no point at $ghz GHz"
}

# Currents within 1% and voltages within 10 mV. The model agrees to 0.05% and 1 mV, and a
# current of the pmos source counted with the wrong sign moves the tap by 58 mV and Q2's current
# by 5%.
test model-tail-bias {the tail trial's bias point against ngspice's op at typical} -body {
    set figures [tail_figures]
    set checks {}
    foreach key {ic1 ic2 tail sink source} {
        lappend checks [near [dict get $figures model $key] [dict get $figures ngspice $key] 0.01]
    }
    foreach key {tap input base2 tail_node output} {
        lappend checks [expr {abs([dict get $figures model $key] - [dict get $figures ngspice $key]) <= 0.01}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1}

# Within 0.3 dB and 5 degrees at 1, 5 and 10 GHz. The model is within 0.11 dB and 1 degree.
# Dropping CN moves the 10 GHz gain by 0.8 dB, doubling it by 0.8 dB and stamping it as a
# plain capacitor by 1.9 dB, and a gain of the wrong sign is 180 degrees off.
test model-tail-sdd21 {the tail trial's Sdd21 against ngspice at typical} -body {
    set figures [tail_figures]
    set checks {}
    foreach ghz {1 5 10} {
        set model [lindex [point_at [dict get $figures predicted] $ghz] 2]
        set simulated [lindex [point_at [dict get $figures simulated] $ghz] 2]
        lappend checks [expr {abs([::lewtrim::model::db $model] - [::lewtrim::model::db $simulated]) <= 0.3}] \
            [expr {abs([angle_between $model $simulated]) <= 5}]
    }
    set checks
} -result {1 1 1 1 1 1}

# Largest Sdd11 from 1 to 10 GHz within 0.5 dB, and its angle at 1 GHz within 5 degrees. The
# model is within 0.2 dB and 1 degree.
test model-tail-sdd11 {the tail trial's largest Sdd11 against ngspice at typical} -body {
    set figures [tail_figures]
    set largest {}
    foreach source {predicted simulated} {
        dict set largest $source [::tcl::mathfunc::max {*}[lmap point [dict get $figures $source] {
            ::lewtrim::model::db [lindex $point 1]
        }]]
    }
    set model [lindex [point_at [dict get $figures predicted] 1] 1]
    set simulated [lindex [point_at [dict get $figures simulated] 1] 1]
    list [expr {abs([dict get $largest predicted] - [dict get $largest simulated]) <= 0.5}] \
        [expr {abs([angle_between $model $simulated]) <= 5}]
} -result {1 1}

# Within 0.6 dB. The model reads 0.4 dB low. Twice or half the noise that the block adds moves
# the figure by 1.9 or 1.4 dB, which the 1.5 dB of the sizer bench would not always catch.
test model-tail-nf {the tail trial's noise figure at 5 GHz against ngspice at typical} -body {
    set figures [tail_figures]
    expr {abs([dict get $figures model nf] - [dict get $figures ngspice nf]) <= 0.6}
} -result 1

test model-tail-mu {the tail trial's least mu against ngspice's S-parameters, within 0.05} -body {
    set figures [tail_figures]
    expr {abs([dict get $figures model mu] - [dict get $figures ngspice mu]) <= 0.05}
} -result 1

# Q2's Cbc of half p in ngspice is cbc, cbcx and cbep of every unit at its op, plus the card's
# overlap cbco of each unit. Within 2%; the model is within 0.2%.
test model-tail-cbc {Q2's collector-base capacitance of one half against ngspice's op} -body {
    set figures [tail_figures]
    near [dict get $figures model junctions] [dict get $figures ngspice junctions] 0.02
} -result 1

test model-tail-ibias-scale {the tail current follows the ibias generator's scale} -body {
    set result [::lewtrim::result::sizing $tail_case]
    set corner [tail_corner $result]
    set currents {}
    foreach scale {1 1.03} {
        set sweep [dict get [::lewtrim::model::sweeps $result $corner tail_scale $scale] mt]
        lappend currents [::lewtrim::model::sink_current $sweep 1.0]
    }
    near [expr {[lindex $currents 1] / [lindex $currents 0]}] 1.03 0.005
} -result 1

test model-predict-tail {the tail trial at typical prints every figure once} -body {
    set values [::lewtrim::run::values [exec tclsh [file join $root bin lewtrim] predict $tail_case]]
    list [llength [dict keys $values sdd21_db_*]] [llength [dict keys $values sdd11_db_*]] \
        {*}[lmap key {nf_5ghz_db mu_min cbc_q2_ff cn_ff i_tail_ma i_source_ma v_tail_v} {dict exists $values $key}]
} -result {10 10 1 1 1 1 1 1 1}

# The output pair on the committed block at typical against ngspice on the written netlist,
# schematic and without wiring. Its current and node within 2% and 10 mV. Sdd21 within 0.3 dB and
# 5 degrees at 1, 5 and 10 GHz, as for the tail trial. Sdd22 sits near -15 dB with the pair, where
# a small error reads large in dB, so it is held within 1 dB and 8 degrees. The model is within
# 0.04 dB and 0.6 degrees on Sdd21 and 0.72 dB and 5.3 degrees on Sdd22 (at 10 GHz). Without the
# pair the block reads 0.99 dB less Sdd21 and 4.5 dB more Sdd22 at 1 GHz.
set pair_case [file join $cases pair_start.tcl]

test model-pair-bias {the pair's current and emitter node against ngspice's op at typical} -body {
    set figures [tail_figures $pair_case]
    list [near [dict get $figures model pair] [dict get $figures ngspice pair] 0.02] \
        [expr {abs([dict get $figures model pair_node] - [dict get $figures ngspice pair_node]) <= 0.01}] \
        [expr {abs([dict get $figures model output] - [dict get $figures ngspice output]) <= 0.01}] \
        [near [dict get $figures model ic2] [dict get $figures ngspice ic2] 0.01]
} -result {1 1 1 1}

test model-pair-sparameters {the block with the pair: Sdd21 and Sdd22 against ngspice at typical} -body {
    set figures [tail_figures $pair_case]
    set checks {}
    foreach ghz {1 5 10} {
        foreach position {2 4} {
            set model [lindex [point_at [dict get $figures predicted] $ghz] $position]
            set simulated [lindex [point_at [dict get $figures simulated] $ghz] $position]
            lassign [expr {$position == 2 ? {0.3 5} : {1.0 8}}] decibels degrees
            lappend checks [expr {abs([::lewtrim::model::db $model] - [::lewtrim::model::db $simulated]) <= $decibels}] \
                [expr {abs([angle_between $model $simulated]) <= $degrees}]
        }
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# The pair alone, its outputs driven in opposite phase at the block's output level: the admittance
# that one output sees, against the model's stamp with the base on the mirror node. Its real part
# at 1 GHz (about -gm of one device) within 10% and its capacitance at 10 GHz within 15%. The model
# gives -5.868 mS and 17.7 fF, ngspice -5.866 mS and 16.9 fF. A stamp with the base on the output
# itself reads a positive conductance.
test model-pair-admittance {the pair's differential admittance against ngspice at typical} -body {
    set figures [tail_figures $pair_case]
    set values [dict get $figures values]
    set corner [dict get $figures corner]
    set result [::lewtrim::result::sizing $pair_case]
    set level [dict get $values bias output]
    set folder [file join [dict get $figures folder] pair_alone]
    file mkdir $folder
    file copy -force [::lewtrim::run::spiceinit] $folder
    set mref [dict get $result mref]
    set sink [dict get $result mpair]
    set nx [dict get $result pair nx]
    set deck [join [list "* output pair alone" [::lewtrim::spec::models $corner] ".temp [dict get $corner temp]" \
        "Iref 0 ibias dc [::lewtrim::bench::ibias_at [dict get $corner temp] 1]" \
        "XMREF ibias ibias 0 0 sg13_hv_nmos [::lewtrim::model::mos_size $mref]" \
        "XMPAIR pair ibias 0 0 sg13_hv_nmos [::lewtrim::model::mos_size $sink]" \
        "XQXP outp outn pair 0 npn13G2 Nx=$nx" "XQXN outn outp pair 0 npn13G2 Nx=$nx" \
        "Vp outp 0 dc $level ac 1" "Vn outn 0 dc $level ac 1 180" \
        ".control" "set num_threads=1" "option klu" "ac lin 10 1e9 10e9" \
        "let pair_y_real = real(-i(vp)\[0\])" "let pair_y_imag = imag(-i(vp)\[9\])" \
        "print pair_y_real pair_y_imag" ".endc" ".end" ""] \n]
    set log [lindex [::lewtrim::run::batch [list [list $folder $deck]] 1] 0]
    set simulated [::lewtrim::run::values $log "the pair run"]

    set elements [concat [::lewtrim::model::transistor pair -out out 0 [dict get $values pair]] {{g in 0 1.0}}]
    set index [::lewtrim::model::nodes $elements]
    set predicted {}
    foreach frequency {1e9 10e9} {
        set y [::lewtrim::model::admittance $elements $index $frequency]
        set response [::lewtrim::model::solve $y [::lewtrim::model::unit_vector [dict size $index] [dict get $index out] 1.0]]
        set z [lindex $response [dict get $index out]]
        lappend predicted [::math::complexnumbers::- [::math::complexnumbers::/ [::math::complexnumbers::complex 1.0 0.0] $z] \
            [::math::complexnumbers::complex [expr {1.0 / 50}] 0.0]]
    }
    set omega [expr {2 * acos(-1) * 10e9}]
    set conductance [::math::complexnumbers::real [lindex $predicted 0]]
    set capacitance [expr {[::math::complexnumbers::imag [lindex $predicted 1]] / $omega}]
    list [near $conductance [dict get $simulated pair_y_real] 0.10] \
        [near $capacitance [expr {[dict get $simulated pair_y_imag] / $omega}] 0.15] \
        [expr {[dict get $simulated pair_y_real] < 0}]
} -result {1 1 1}

foreach {name expected} {
    pair_garbled "*: pair must be none or an npn13G2 pair {nx N} with N from 1 to 10, not: nx 0"
    pair_alone "* has no mpair"
} {
    test model-$name "a tail result with a [string map {_ { }} $name] entry fails" -body {
        ::lewtrim::predict [file join $cases $name.tcl]
    } -returnCodes error -match glob -result $expected
}

test model-self-ibias-scale {an ibias scale for the self-biased form fails} -body {
    ::lewtrim::predict [file join $cases self_block.tcl] --ibias-scale 1.03
} -returnCodes error -match glob -result "--ibias-scale applies to the tail form only; * is biased by self"

test model-tail-bad-ibias-scale {an ibias scale that is no positive number fails} -body {
    ::lewtrim::predict $tail_case --ibias-scale -1
} -returnCodes error -result "--ibias-scale needs a number above zero, not '-1'"

foreach {name expected} {
    missing_mt "* has no mt"
    garbled_mt "*: mt has no ng"
    missing_cn "* has no cn"
    garbled_cn "*: cn must be none or a cap_cmim {w W l L}, not: w 5u"
    missing_mp "* has no mp"
    garbled_mp "*: mp ng must be a whole number of at least 1, not four"
} {
    test model-tail-$name "a tail result with a [string map {_ { }} $name] entry fails" -body {
        ::lewtrim::predict [file join $cases tail_$name.tcl]
    } -returnCodes error -match glob -result $expected
}

cleanupTests
