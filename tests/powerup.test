# Figures of the power-up bench on stand-in cells whose answers are known by hand
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches powerup.tcl]
set cases [file join $root tests cases]
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2

set rows [::scaled::rows [file join $root signoff darlington_amp.toml]]
set header [file join $cases scaled_header.spice]
set powerup [file join $root benches powerup.sp]

# Runs the bench on a stand-in cell as signoff does, and returns its figures and the lines of its
# log that name the nodes at the largest difference
proc power_up {name cell} {
    set folder [file join $::root build tests powerup $name]
    file delete -force $folder
    file mkdir $folder
    set figures [::powerup::run $::powerup $::header [file join $::cases $cell] $folder \
        [file join $::root signoff darlington_amp.toml]]
    set log [::lewtrim::run::read_file [file join $folder ibias_1 run.log]]
    set named {}
    foreach {- node} [regexp -all -inline -line {^op\d+\.v\((\S+)\)\[0\] = } $log] {
        lappend named $node
    }
    list $figures $named
}

proc near_relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The bench ramps vdd over 100 ns and holds it for 100 ns. A node that follows vdd through tau
# (or that vdd kicks through a high-pass of tau) is then off its level by
# 3.3 V tau / 100 ns (1 - exp(-100 ns / tau)) exp(-100 ns / tau), in mV here. Trapezoidal steps of
# 1 ns read it about 0.2% low.
proc residual_mv {tau} {
    expr {3.3e3 * $tau / 100e-9 * (1.0 - exp(-100e-9 / $tau)) * exp(-100e-9 / $tau)}
}

# Limit

test powerup-inside {nodes lagging and kicked through 15.9 ns end 0.972 mV off, just inside} -body {
    lassign [power_up inside powerup_inside.spice] figures named
    set error [dict get $figures powerup_error_mv]
    list [near_relative $error [residual_mv 15.9e-9] 5e-3] [expr {$error < 1}] [lsort $named]
} -result {1 1 {xdut.kick xdut.lag}}

# Both past cases keep the larger of the two nodes, met first above its level and last below it
test powerup-past-above {a node kicked through 16 ns ends 1.017 mV above its level, just past} -body {
    lassign [power_up past_above powerup_past_above.spice] figures named
    set error [dict get $figures powerup_error_mv]
    list [near_relative $error [residual_mv 16e-9] 5e-3] [expr {$error > 1}] $named
} -result {1 1 xdut.kick}

test powerup-past-below {a node lagging through 16 ns ends 1.017 mV below its level, just past} -body {
    lassign [power_up past_below powerup_past_below.spice] figures named
    set error [dict get $figures powerup_error_mv]
    list [near_relative $error [residual_mv 16e-9] 5e-3] [expr {$error > 1}] $named
} -result {1 1 xdut.lag}

test powerup-node-count {every node of the stand-in and the bench is compared} -body {
    lassign [power_up count powerup_inside.spice] figures named
    list [format %.0f [dict get $figures powerup_nodes]] [format %.0f [dict get $figures powerup_judged_nodes]] \
        [format %.0f [dict get $figures powerup_floating_nets]]
} -result {12 12 0}

# A piece that only a capacitor from vdd and a 1e15 ohm tie reach ends the ramp at 3.3 V and sits
# at 0 V in the op. It is counted and left out, while a node behind 1e11 ohm is judged.
test powerup-floating-piece {the extraction's unconnected piece is counted and left out, the rest judged} -body {
    lassign [power_up floating powerup_floating.spice] figures named
    list [expr {[dict get $figures powerup_all_mv] > 3000}] [near_relative [dict get $figures powerup_error_mv] [residual_mv 15.9e-9] 5e-3] \
        [format %.0f [dict get $figures powerup_floating_nets]] [format %.0f [dict get $figures powerup_judged_nodes]]
} -result {1 1 1 13}

test powerup-floating-nets {nets behind capacitors and ties of 1e12 ohm or more are floating, behind 1e11 ohm they are not} -body {
    ::powerup::floating [file join $cases powerup_floating.spice]
} -result piece

# Second DC state

# The latch swings 1 V between its states, and its outputs follow at half of it
test powerup-latch {a latch that powers up into the state the op does not pick reads far past the limit} -body {
    lassign [power_up latch powerup_latch.spice] figures named
    list [format %.1f [dict get $figures powerup_error_mv]] [lsort $named]
} -result {1000.0 {xdut.xa xdut.xb}}

# Failures

test powerup-garbled-cell {a garbled cell fails the run} -body {
    power_up garbled powerup_garbled.spice
} -returnCodes error -match glob -result {*powerup_garbled.spice line 3: no resistance in 'Rsupply vdd vss'}

test powerup-missing-cell {a missing cell netlist fails} -body {
    power_up missing powerup_absent.spice
} -returnCodes error -result "missing file: [file join $cases powerup_absent.spice]"

# Logs

test powerup-log-complete {a run's log gives its four figures, and the lines naming nodes are no figure} -body {
    set log [::lewtrim::run::read_file [file join $cases powerup_complete.log]]
    ::scaled::readings $log powerup_complete.log
} -result {vcm_in_v 1.650000e+00 vcm_out_v 1.100000e+00 powerup_nodes 1.200000e+01 powerup_all_mv 1.015290e+00}

test powerup-log-cut {a figure cut by another message fails} -body {
    set log [::lewtrim::run::read_file [file join $cases powerup_cut.log]]
    ::scaled::readings $log powerup_cut.log
} -returnCodes error -result {garbled line in powerup_cut.log: powerup_all_mv = 1.0152Warning: Interpolated raw file data!}

test powerup-log-missing {a missing log fails} -body {
    ::lewtrim::run::read_file [file join $cases powerup_absent.log]
} -returnCodes error -result "missing file: [file join $cases powerup_absent.log]"

test powerup-raw-missing {a run without its raw files is no figure} -body {
    set folder [file join $root build tests powerup raw_missing]
    file delete -force $folder
    file mkdir $folder
    ::powerup::judge $folder {}
} -returnCodes error -result "[file join $root build tests powerup raw_missing] holds 0 raw files of the op plot, not one"

cleanupTests
