# Noise figure of the noise bench on stand-in cells whose answers are known by hand
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_harness.tcl]

set cases [file join $::harness(root) tests cases]
set noise [file join $::harness(root) benches noise.sp]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc db10 {value} {
    expr {10.0 * log10($value)}
}

proc kelvin {celsius} {
    expr {$celsius + 273.15}
}

# A noiseless amplifier behind a shunt resistor Rp at temperature T, fed from Rs = 50 ohm each
# side at 290 K: F = 1 + (T / 290) * Rs / Rp. The gain from the source's open-circuit voltage to
# the output is 4 * Rp / (Rp + Rs) = 3.2.
proc shunt_nf_db {celsius} {
    db10 [expr {1.0 + [kelvin $celsius] / 290.0 * 50.0 / 200.0}]
}

# A matched attenuator of loss L at temperature T: F = 1 + (L - 1) * T / 290, so F = L at 290 K.
# Its voltage gain from the open-circuit source is 1/2 of the matched port voltage, over sqrt(L).
set pad_loss [expr {10.0 ** 0.6}]
proc pad_nf_db {celsius} {
    db10 [expr {1.0 + ($::pad_loss - 1.0) * [kelvin $celsius] / 290.0}]
}

test noise-shunt {noise figure of a noiseless amplifier behind a shunt resistor, at 27 C} -body {
    set values [run_bench noise_shunt $noise [file join $cases noise_shunt.spice] -temp 27]
    list [near [dict get $values nf_5ghz_db] [shunt_nf_db 27] 0.01] \
        [near [dict get $values vgain_5ghz_db] [expr {20.0 * log10(3.2)}] 0.01] \
        [near [dict get $values vcm_in_v] 1.0 1e-9] [near [dict get $values vcm_out_v] 4.0 1e-9]
} -result {1 1 1 1}

test noise-shunt-hot {the source stays at 290 K while the shunt resistor is at 125 C} -body {
    set values [run_bench noise_shunt_hot $noise [file join $cases noise_shunt.spice] -temp 125]
    near [dict get $values nf_5ghz_db] [shunt_nf_db 125] 0.01
} -result 1

test noise-pad {a matched 6 dB pad at 290 K has a noise figure of 6 dB} -body {
    set values [run_bench noise_pad $noise [file join $cases noise_pad.spice] -temp 16.85]
    list [near [dict get $values nf_5ghz_db] 6.0 0.01] \
        [near [dict get $values vgain_5ghz_db] [expr {20.0 * log10(0.5) - 6.0}] 0.01]
} -result {1 1}

test noise-pad-hot {the same pad at 125 C} -body {
    set values [run_bench noise_pad_hot $noise [file join $cases noise_pad.spice] -temp 125]
    near [dict get $values nf_5ghz_db] [pad_nf_db 125] 0.01
} -result 1

# Open input levels of 1 V through 10 kohm and 0 V through 5 kohm, held at their mean of 0.5 V
# through 50 ohm
test noise-port-currents {port currents with the inputs held at their mean open level} -body {
    set values [run_bench noise_ports $noise [file join $cases noise_ports.spice]]
    list [near [dict get $values i_inp_ua] [expr {-0.5 / 10050.0 * 1e6}] 1e-3] \
        [near [dict get $values i_inn_ua] [expr {0.5 / 5050.0 * 1e6}] 1e-3] \
        [expr {[dict get $values vsrc_in_diff_v] == 0}]
} -result {1 1 1}

test noise-no-gain {a cell with fixed outputs has no noise figure and fails the run} -body {
    run_bench noise_no_gain $noise [file join $cases dc_q2n_worst.spice]
} -returnCodes error -match glob -result {ngspice error*divide*}

test noise-garbled {a garbled cell fails the run} -body {
    run_bench noise_garbled $noise [file join $cases garbled.spice]
} -returnCodes error -match glob -result {ngspice*}

test noise-missing-cell {a missing cell netlist fails} -body {
    run_bench noise_missing $noise [file join $cases no_such_cell.spice]
} -returnCodes error -result "missing input: [file join $cases no_such_cell.spice]"

cleanupTests
