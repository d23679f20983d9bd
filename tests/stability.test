# Figures of the stability bench on stand-in cells whose answers are known by hand
package require tcltest 2.5
namespace import ::tcltest::*
package require math::complexnumbers
source [file join [file dirname [info script]] bench_harness.tcl]

set cases [file join $::harness(root) tests cases]
set stability [file join $::harness(root) benches stability.sp]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc db20 {value} {
    expr {20.0 * log10($value)}
}

namespace eval ::stability {
    namespace path ::math::complexnumbers
}

# Edwards-Sinsky mu of a two-port, each term a complex number
proc ::stability::mu {s11 s12 s21 s22} {
    set delta [- [* $s11 $s22] [* $s12 $s21]]
    expr {(1.0 - [mod $s11] ** 2) / ([mod [- $s22 [* $delta [conj $s11]]]] + [mod [* $s12 $s21]])}
}

# S-parameters of a real admittance matrix normalised to 50 ohm, as {s11 s12 s21 s22}
proc ::stability::from_admittance {y11 y12 y21 y22} {
    set denominator [expr {(1.0 + $y11) * (1.0 + $y22) - $y12 * $y21}]
    list [expr {((1.0 - $y11) * (1.0 + $y22) + $y12 * $y21) / $denominator}] \
        [expr {-2.0 * $y12 / $denominator}] [expr {-2.0 * $y21 / $denominator}] \
        [expr {((1.0 + $y11) * (1.0 - $y22) + $y12 * $y21) / $denominator}]
}

# The bench's edge starts at 100 ps and rises in 10 ps. Its early window runs 0.5 to 1.5 ns
# after that start, its late window 19 to 20 ns after it.
set rise 10e-12
set early {0.5e-9 1.5e-9}
set late {19.0e-9 20.0e-9}

# A share a of the output lagging through tau after a ramp of the rise time: the lag is
# a (tau / rise) (exp(rise / tau) - 1) exp(-t / tau) of the step, largest at the late window's start.
proc lag_residual_pct {share tau} {
    expr {100.0 * $share * $tau / $::rise * (exp($::rise / $tau) - 1.0) * exp(-[lindex $::late 0] / $tau)}
}

# Tank of L, C and loss G fed a current of gm times the input: its voltage per volt of input step
# is gm / (C w) exp(-a t) sin(w t), with a = G / 2C, and the ramp averages it over the rise time
proc tank_share {t gm inductance capacitance loss} {
    set alpha [expr {$loss / (2.0 * $capacitance)}]
    set omega [expr {sqrt(1.0 / ($inductance * $capacitance) - $alpha ** 2)}]
    set integral {{x alpha omega} {
        if {$x <= 0} {return 0.0}
        expr {($omega - exp(-$alpha * $x) * ($alpha * sin($omega * $x) + $omega * cos($omega * $x))) / ($alpha ** 2 + $omega ** 2)}
    }}
    set area [expr {[apply $integral $t $alpha $omega] - [apply $integral [expr {$t - $::rise}] $alpha $omega]}]
    expr {$gm / ($capacitance * $omega) * $area / $::rise}
}

# Largest |share| over a window, on a grid of 0.05 ps
proc tank_largest {window gm inductance capacitance loss} {
    lassign $window start stop
    set largest 0.0
    for {set t $start} {$t <= $stop} {set t [expr {$t + 0.05e-12}]} {
        set largest [expr {max($largest, abs([tank_share $t $gm $inductance $capacitance $loss]))}]
    }
    return $largest
}

# Matched halves with loop product p = y12 y21 (normalised): S11 = S22 = p / (4 - p), and mu
# reduces to (2 - p) / p, least where the bandpass in the reverse path peaks
test stability-mu-above-low {mu just above 1, least at 1 GHz} -body {
    set values [run_bench stability_mu_low $stability [file join $cases stability_mu_low.spice]]
    list [near [dict get $values mu_min] [expr {(2.0 - 0.995) / 0.995}] 1e-6] \
        [expr {[dict get $values mu_min] > 1}] [near_relative [dict get $values mu_min_ghz] 1.0 1e-6]
} -result {1 1 1}

test stability-mu-below-high {mu just below 1, least at 100 GHz} -body {
    set values [run_bench stability_mu_high $stability [file join $cases stability_mu_high.spice]]
    list [near [dict get $values mu_min] [expr {(2.0 - 1.005) / 1.005}] 1e-6] \
        [expr {[dict get $values mu_min] < 1}] [near_relative [dict get $values mu_min_ghz] 100.0 1e-6]
} -result {1 1 1}

# The reverse path's bandpass peaks at 400 GHz, so mu falls to the top of the sweep. The bench
# reads it at 200 GHz, between its grid points of 199.5 and 211.3 GHz, and leaves out the lower mu
# at 211.3 GHz. By hand at 200 GHz: H = 1 / (1 + j (f / f0 - f0 / f)), y21 = -10, y12 = 50 x
# -2.01 mS x H, and the S-parameters follow from the normalised admittances. The interpolation in
# log frequency is good to about 1e-4 of mu here, and mu at the last grid point below 200 GHz
# differs from the edge's by 4e-3 of it.
proc ::stability::at_edge {ghz} {
    set ratio [expr {$ghz / 400.0}]
    set bandpass [/ [complex 1 0] [complex 1 [expr {$ratio - 1.0 / $ratio}]]]
    set one [complex 1 0]
    set y11 $one
    set y22 $one
    set y21 [complex -10 0]
    set y12 [* [complex [expr {50 * -2.01e-3}] 0] $bandpass]
    set loop [* $y12 $y21]
    set denominator [- [* [+ $one $y11] [+ $one $y22]] $loop]
    set s11 [/ [+ [* [- $one $y11] [+ $one $y22]] $loop] $denominator]
    set s22 [/ [+ [* [+ $one $y11] [- $one $y22]] $loop] $denominator]
    set s12 [/ [* [complex -2 0] $y12] $denominator]
    set s21 [/ [* [complex -2 0] $y21] $denominator]
    mu $s11 $s12 $s21 $s22
}

test stability-mu-edge {mu falling to the top of the sweep is read at 200 GHz, not at 211 GHz} -body {
    set values [run_bench stability_mu_edge $stability [file join $cases stability_mu_edge.spice]]
    set edge [::stability::at_edge 200.0]
    set past [::stability::at_edge 211.35]
    set last_point [::stability::at_edge 199.526]
    list [near_relative [dict get $values mu_min] $edge 2e-4] [expr {$past < $edge - 0.1}] \
        [expr {abs($last_point - $edge) > 10 * 2e-4 * $edge}] \
        [near_relative [dict get $values mu_min_ghz] 200.0 1e-9]
} -result {1 1 1 1}

# y11 = 2 (25 ohm), y22 = 0.5 (100 ohm), y21 = -10, y12 = -0.05: S11 = -1/4, S12 = 1/40, S21 = 5,
# S22 = 1/2, so mu = 0.9375 / (0.4375 + 0.125) = 5/3, and with S11 and S22 exchanged 0.75 / 0.25 = 3
test stability-mu-unequal {mu of a two-port with S11 and S22 unequal, and its S-parameters} -body {
    set values [run_bench stability_mu_unequal $stability [file join $cases stability_mu_unequal.spice]]
    lassign [::stability::from_admittance 2.0 -0.05 -10.0 0.5] s11 s12 s21 s22
    set expected [::stability::mu {*}[lmap value [list $s11 $s12 $s21 $s22] {list $value 0.0}]]
    set swapped [::stability::mu {*}[lmap value [list $s22 $s12 $s21 $s11] {list $value 0.0}]]
    set printed {}
    foreach term {sdd11 sdd12 sdd21 sdd22} value [list $s11 $s12 $s21 $s22] {
        lappend printed [near [dict get $values check_${term}_re] $value 1e-4] \
            [near [dict get $values check_${term}_im] 0.0 1e-6]
    }
    list [near $expected [expr {5.0 / 3}] 1e-12] [near $swapped 3.0 1e-12] \
        [near [dict get $values mu_min] $expected 1e-4] [near [dict get $values check_mu] $expected 1e-4] \
        [expr {abs([dict get $values mu_min] - $swapped) > 1}] {*}$printed
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

# Common mode sees each 100 ohm arm plus twice the tap's tank, so Scc = (2 + 50 G) / (2 + 150 G)
# at the tank's resonance, where it peaks
test stability-cm-input {common-mode reflection just over 0 dB at the input pair, 1 GHz} -body {
    set values [run_bench stability_cm_input $stability [file join $cases stability_cm_input.spice]]
    set input [db20 [expr {(2.0 - 50 * 1e-4) / (2.0 - 150 * 1e-4)}]]
    set output [db20 [expr {(2.0 - 50 * 0.5e-4) / (2.0 - 150 * 0.5e-4)}]]
    list [near [dict get $values cm_reflection_in_max_db] $input 1e-5] \
        [near [dict get $values cm_reflection_out_max_db] $output 1e-5] \
        [near [dict get $values cm_reflection_max_db] $input 1e-5] [expr {[dict get $values cm_reflection_max_db] > 0}] \
        [near_relative [dict get $values cm_reflection_max_ghz] 1.0 1e-6]
} -result {1 1 1 1 1}

# Each port of a pair sees its 100 ohm arm plus twice the tap's impedance, so
# Scc = (50 Y + 2) / (150 Y + 2) with Y the tap's admittance. The output tank's resonance at
# 400 GHz lies past the sweep, so |Scc| of the outputs rises to the top and is read at 200 GHz.
proc ::stability::cm_edge_db {ghz} {
    set ratio [expr {$ghz / 400.0}]
    set admittance [complex -1e-4 [expr {($ratio - 1.0 / $ratio) / 100.0}]]
    set reflection [/ [+ [* [complex 50 0] $admittance] [complex 2 0]] [+ [* [complex 150 0] $admittance] [complex 2 0]]]
    expr {20.0 * log10([mod $reflection])}
}

test stability-cm-edge {common-mode reflection rising to the top of the sweep is read at 200 GHz} -body {
    set values [run_bench stability_cm_edge $stability [file join $cases stability_cm_edge.spice]]
    set edge [::stability::cm_edge_db 200.0]
    list [near [dict get $values cm_reflection_out_max_db] $edge 2e-3] \
        [expr {[::stability::cm_edge_db 211.35] > $edge + 0.05}] \
        [expr {abs([::stability::cm_edge_db 199.526] - $edge) > 0.01}] \
        [near [dict get $values cm_reflection_in_max_db] [db20 0.5] 1e-4] \
        [near [dict get $values cm_reflection_max_db] $edge 2e-3] \
        [near_relative [dict get $values cm_reflection_max_ghz] 200.0 1e-9]
} -result {1 1 1 1 1 1}

test stability-cm-output {common-mode reflection just over 0 dB at the output pair, 100 GHz} -body {
    set values [run_bench stability_cm_output $stability [file join $cases stability_cm_output.spice]]
    set input [db20 [expr {(2.0 - 50 * 0.5e-4) / (2.0 - 150 * 0.5e-4)}]]
    set output [db20 [expr {(2.0 - 50 * 1e-4) / (2.0 - 150 * 1e-4)}]]
    list [near [dict get $values cm_reflection_in_max_db] $input 1e-5] \
        [near [dict get $values cm_reflection_out_max_db] $output 1e-5] \
        [near [dict get $values cm_reflection_max_db] $output 1e-5] \
        [near_relative [dict get $values cm_reflection_max_ghz] 100.0 1e-6]
} -result {1 1 1 1}

test stability-cm-under {common-mode reflection just under 0 dB, the output pair the larger} -body {
    set values [run_bench stability_cm_under $stability [file join $cases stability_cm_under.spice]]
    set input [db20 [expr {(2.0 + 50 * 1e-4) / (2.0 + 150 * 1e-4)}]]
    set output [db20 [expr {(2.0 + 50 * 0.5e-4) / (2.0 + 150 * 0.5e-4)}]]
    list [near [dict get $values cm_reflection_in_max_db] $input 1e-5] \
        [near [dict get $values cm_reflection_max_db] $output 1e-5] [expr {[dict get $values cm_reflection_max_db] < 0}] \
        [near_relative [dict get $values cm_reflection_max_ghz] 100.0 1e-6]
} -result {1 1 1 1}

# The windows start on time points of their own, so the residual is read at 19 ns
test stability-step-settles {43% lagging through 5 ns leaves just under 1% after 19 ns} -body {
    set values [run_bench stability_step_settles $stability [file join $cases stability_step_settles.spice]]
    list [near_relative [dict get $values step_residual_pct] [lag_residual_pct 0.43 5e-9] 2e-3] \
        [expr {[dict get $values step_residual_pct] < 1}] \
        [near_relative [dict get $values step_ring_ratio] [expr {exp(-18.5 / 5.0)}] 2e-3] \
        [near [dict get $values step_overshoot_pct] 0.0 1e-9]
} -result {1 1 1 1}

test stability-step-slow {46% lagging through 5 ns leaves just over 1% after 19 ns} -body {
    set values [run_bench stability_step_slow $stability [file join $cases stability_step_slow.spice]]
    list [near_relative [dict get $values step_residual_pct] [lag_residual_pct 0.46 5e-9] 2e-3] \
        [expr {[dict get $values step_residual_pct] > 1}]
} -result {1 1}

# Both windows of a flat cell are under the 0.1% floor
test stability-step-flat {an output without dynamics reads a ratio of 1 and no residual} -body {
    set values [run_bench stability_step_flat $stability [file join $cases stability_mu_unequal.spice]]
    list [near [dict get $values step_ring_ratio] 1.0 1e-9] [near [dict get $values step_residual_pct] 0.0 1e-6] \
        [near [dict get $values step_overshoot_pct] 0.0 1e-9]
} -result {1 1 1}

test stability-ring-decaying {ringing that decays at 0.0025 per ns reads just under 1} -body {
    set values [run_bench stability_ring_decaying $stability [file join $cases stability_ring_decaying.spice]]
    set ratio [expr {[tank_largest $late 1e-3 1e-9 1e-12 0.005e-3] / [tank_largest $early 1e-3 1e-9 1e-12 0.005e-3]}]
    list [near_relative [dict get $values step_ring_ratio] $ratio 2e-3] [expr {[dict get $values step_ring_ratio] < 1}]
} -result {1 1}

# The growing ringing overshoots most in its last period, so the late window holds its peak
test stability-ring-growing {ringing that grows at 0.0025 per ns reads just over 1} -body {
    set values [run_bench stability_ring_growing $stability [file join $cases stability_ring_growing.spice]]
    set ratio [expr {[tank_largest $late 1e-3 1e-9 1e-12 -0.005e-3] / [tank_largest $early 1e-3 1e-9 1e-12 -0.005e-3]}]
    set overshoot 0.0
    for {set t [lindex $late 0]} {$t <= [lindex $late 1]} {set t [expr {$t + 0.05e-12}]} {
        set overshoot [expr {max($overshoot, 100.0 * [tank_share $t 1e-3 1e-9 1e-12 -0.005e-3])}]
    }
    list [near_relative [dict get $values step_ring_ratio] $ratio 2e-3] [expr {[dict get $values step_ring_ratio] > 1}] \
        [near_relative [dict get $values step_overshoot_pct] $overshoot 2e-3]
} -result {1 1 1}

# mu at the sweep point nearest 10 GHz, recomputed from the printed S-parameters of the block's
# own schematic at the typical corner
test stability-block-hand-check {mu of darlington_amp at 10 GHz from its printed Sdd terms} -body {
    set values [run_bench stability_block $stability \
        [file join $::harness(root) design darlington_amp darlington_amp.spice]]
    set terms {}
    foreach term {sdd11 sdd12 sdd21 sdd22} {
        lappend terms [list [dict get $values check_${term}_re] [dict get $values check_${term}_im]]
    }
    set recomputed [::stability::mu {*}$terms]
    list [expr {abs(log10([dict get $values check_ghz] / 10.0)) <= 1.0 / 80}] \
        [near_relative [dict get $values check_mu] $recomputed 1e-3] \
        [expr {[dict get $values mu_min] <= [dict get $values check_mu]}]
} -result {1 1 1}

test stability-garbled {a garbled cell fails the run} -body {
    run_bench stability_garbled $stability [file join $cases stability_garbled.spice]
} -returnCodes error -match glob -result {ngspice*}

test stability-missing-cell {a missing cell netlist fails} -body {
    run_bench stability_missing $stability [file join $cases stability_absent.spice]
} -returnCodes error -result "missing input: [file join $cases stability_absent.spice]"

cleanupTests
