# Figures of the sp and dc benches on stand-in cells whose answers are known by hand
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_harness.tcl]

set cases [file join $::harness(root) tests cases]
set sp [file join $::harness(root) benches sp.sp]
set dc [file join $::harness(root) benches dc.sp]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc db20 {value} {
    expr {20.0 * log10($value)}
}

# Each half: 100 ohm to ground at the input, 100 ohm source at the output, gain 4 * H(f) from port
# to port. Sdd21 is 4 * H, Sdd11 and Sdd22 are (100 - 50) / (100 + 50) = 1/3.
proc falling_db {f} {
    expr {[db20 4.0] - 10.0 * log10(1.0 + ($f / 5e9) ** 2)}
}
proc rising_db {f} {
    set x [expr {$f / 5e9}]
    expr {[db20 4.0] + 10.0 * log10($x ** 2 / (1.0 + $x ** 2))}
}

test sp-falling-least {least Sdd21 at 10 GHz when the gain falls} -body {
    set values [run_bench sp_falling $sp [file join $cases sp_falling.spice]]
    list [near [dict get $values sdd21_min_db] [falling_db 10e9] 0.01] \
        [near [dict get $values sdd21_ripple_db] [expr {([falling_db 1e9] - [falling_db 10e9]) / 2}] 0.01]
} -result {1 1}

test sp-rising-least {least Sdd21 at 1 GHz when the gain rises} -body {
    set values [run_bench sp_rising $sp [file join $cases sp_rising.spice]]
    list [near [dict get $values sdd21_min_db] [rising_db 1e9] 0.01] \
        [near [dict get $values sdd21_ripple_db] [expr {([rising_db 10e9] - [rising_db 1e9]) / 2}] 0.01]
} -result {1 1}

test sp-match {Sdd11 and Sdd22 of 100 ohm ports against 50 ohm} -body {
    set values [run_bench sp_match $sp [file join $cases sp_falling.spice]]
    list [near [dict get $values sdd11_max_db] [db20 [expr {1.0 / 3}]] 0.01] \
        [near [dict get $values sdd22_max_db] [db20 [expr {1.0 / 3}]] 0.01] \
        [near [dict get $values phase_imbalance_deg] 0.0 1e-6]
} -result {1 1 1}

test sp-phase {phase imbalance of halves with poles at 5 and 10 GHz} -body {
    set values [run_bench sp_phase $sp [file join $cases sp_phase.spice]]
    set expected [expr {(atan(2.0) - atan(1.0)) * 180.0 / acos(-1)}]
    near [dict get $values phase_imbalance_deg] $expected 0.01
} -result 1

# Open input levels of 1 V through 10 kohm and 0 V through 5 kohm, held at their mean of 0.5 V
# through 50 ohm: 0.5 V / 5050 ohm flows into the 5 kohm side.
set port_max_ua [expr {0.5 / 5050.0 * 1e6}]

test dc-q2n {largest VCE on Q2 of the n half, and the supply current} -body {
    set values [run_bench dc_q2n $dc [file join $cases dc_q2n_worst.spice]]
    list [near [dict get $values vce_max_v] 1.3 1e-6] [near [dict get $values idd_ma] 10.0 1e-3] \
        [expr {[dict get $values vsrc_in_diff_v] == 0}] [expr {[dict get $values vsrc_out_diff_v] == 0}]
} -result {1 1 1 1}

test dc-q1p {largest VCE on Q1 of the p half, the other order} -body {
    set values [run_bench dc_q1p $dc [file join $cases dc_q1p_worst.spice]]
    list [near [dict get $values vce_max_v] 1.45 1e-6] [near [dict get $values idd_ma] 20.0 1e-3]
} -result {1 1}

test dc-vcb-n {least Q2 VCB, negative on the n half} -body {
    set values [run_bench dc_vcb_n $dc [file join $cases dc_q2n_worst.spice]]
    near [dict get $values vcb_q2_min_v] -0.1 1e-6
} -result 1

test dc-vcb-p {least Q2 VCB, negative on the p half} -body {
    set values [run_bench dc_vcb_p $dc [file join $cases dc_q1p_worst.spice]]
    near [dict get $values vcb_q2_min_v] -0.2 1e-6
} -result 1

test dc-port-inn {largest port current on inn} -body {
    set values [run_bench dc_port_inn $dc [file join $cases dc_q2n_worst.spice]]
    list [near [dict get $values i_port_max_ua] $port_max_ua 1e-3] [near [dict get $values i_inn_ua] $port_max_ua 1e-3]
} -result {1 1}

test dc-port-inp {largest port current on inp, the other order} -body {
    set values [run_bench dc_port_inp $dc [file join $cases dc_q1p_worst.spice]]
    list [near [dict get $values i_port_max_ua] $port_max_ua 1e-3] [near [dict get $values i_inp_ua] $port_max_ua 1e-3]
} -result {1 1}

test dc-emitters {Q2's emitters 100 mV apart, the p half above} -body {
    set values [run_bench dc_emitters_p $dc [file join $cases dc_q2n_worst.spice]]
    near [dict get $values ve2_difference_mv] 100.0 1e-6
} -result 1

test dc-emitters-other-order {Q2's emitters 20 mV apart, the n half above} -body {
    set values [run_bench dc_emitters_n $dc [file join $cases dc_q1p_worst.spice]]
    near [dict get $values ve2_difference_mv] 20.0 1e-6
} -result 1

test dc-missing-net {a probe of a missing net fails the run} -body {
    run_bench dc_missing $dc [file join $cases dc_missing_net.spice]
} -returnCodes error -match glob -result {ngspice*}

test sp-garbled {a garbled cell fails the run} -body {
    run_bench sp_garbled $sp [file join $cases garbled.spice]
} -returnCodes error -match glob -result {ngspice*}

test sp-missing-cell {a missing cell netlist fails} -body {
    run_bench sp_missing $sp [file join $cases no_such_cell.spice]
} -returnCodes error -result "missing input: [file join $cases no_such_cell.spice]"

cleanupTests
