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
    set device {gm 1e3 rpi 1e9 cpi 0 cmu_internal 0 cmu_external 0 ccs 0 ro 1e12 rb 1e-3 re 1e-3 rc 1e-3
        ic 0 ib 0 kelvin 300}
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

cleanupTests
