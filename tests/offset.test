# Figures of the offset bench on linear stand-in cells with a built-in input offset
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] bench_harness.tcl]

set cases [file join $::harness(root) tests cases]
set offset [file join $::harness(root) benches offset.sp]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A stand-in with an open-output gain A from its pins and an input offset vos. The 50 ohm source
# against the 950 ohm inputs passes 0.95 of the source voltage, and the 50 ohm load halves the
# output, so the bench must read A * vos / 2 at the output, 0.475 * A as the gain, and vos / 0.95
# at the input.
proc expected {gain offset_mv} {
    list [expr {$gain * $offset_mv / 2.0}] [expr {0.475 * $gain}] [expr {$offset_mv / 0.95}]
}

proc figures {values} {
    list [dict get $values offset_out_mv] [dict get $values gain_dc] [dict get $values offset_in_mv]
}

proc matches {values gain offset_mv} {
    set result {}
    foreach value [figures $values] reference [expected $gain $offset_mv] {
        lappend result [near $value $reference 1e-4]
    }
    return $result
}

test offset-positive {input offset +2 mV, inverting, the output offset negative} -body {
    set values [run_bench offset_positive $offset [file join $cases offset_positive.spice]]
    list {*}[matches $values -8 2.0] [expr {[dict get $values offset_out_mv] < 0}] \
        [expr {[dict get $values offset_in_mv] > 0}] [expr {[dict get $values vsrc_in_diff_v] == 0}]
} -result {1 1 1 1 1 1}

test offset-negative {input offset -3 mV, inverting, the output offset positive} -body {
    set values [run_bench offset_negative $offset [file join $cases offset_negative.spice]]
    list {*}[matches $values -6 -3.0] [expr {[dict get $values offset_out_mv] > 0}] \
        [expr {[dict get $values offset_in_mv] < 0}] [expr {[dict get $values vsrc_in_diff_v] == 0}]
} -result {1 1 1 1 1 1}

test offset-noninverting {input offset -3 mV, noninverting, the gain positive} -body {
    set values [run_bench offset_noninverting $offset [file join $cases offset_noninverting.spice]]
    list {*}[matches $values 6 -3.0] [expr {[dict get $values gain_dc] > 0}] \
        [expr {[dict get $values offset_in_mv] < 0}]
} -result {1 1 1 1 1}

test offset-source-levels {both inputs at the open-port mean, both outputs at theirs} -body {
    set values [run_bench offset_levels $offset [file join $cases offset_positive.spice]]
    list [near [dict get $values vcm_in_v] 1.6 1e-9] [near [dict get $values vcm_out_v] 1.2 1e-9] \
        [expr {[dict get $values vsrc_out_diff_v] == 0}] [near [dict get $values vout_open_mv] -16.0 1e-4]
} -result {1 1 1 1}

test offset-missing-cell {a missing cell netlist fails} -body {
    run_bench offset_missing $offset [file join $cases no_such_cell.spice]
} -returnCodes error -result "missing input: [file join $cases no_such_cell.spice]"

test offset-garbled {a garbled cell fails the run} -body {
    run_bench offset_garbled $offset [file join $cases garbled.spice]
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
