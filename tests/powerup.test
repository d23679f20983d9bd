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

# Runs the bench on a stand-in cell as signoff does, and returns its figures and the node of the
# largest difference that it judged
proc power_up {name cell} {
    set folder [file join $::root build tests powerup $name]
    file delete -force $folder
    file mkdir $folder
    set path [file join $::cases $cell]
    set figures [::powerup::run $::powerup $::header $path $folder [file join $::root signoff darlington_amp.toml]]
    set where [lindex [::powerup::judge [file join $folder ibias_1] [::powerup::floating $path]] 1]
    list $figures $where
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
    lassign [power_up inside powerup_inside.spice] figures where
    set error [dict get $figures powerup_error_mv]
    list [near_relative $error [residual_mv 15.9e-9] 5e-3] [expr {$error < 1}] [expr {$where in {xdut.kick xdut.lag}}]
} -result {1 1 1}

# Both past cases keep the larger of the two nodes, met first above its level and last below it
test powerup-past-above {a node kicked through 16 ns ends 1.017 mV above its level, just past} -body {
    lassign [power_up past_above powerup_past_above.spice] figures where
    set error [dict get $figures powerup_error_mv]
    list [near_relative $error [residual_mv 16e-9] 5e-3] [expr {$error > 1}] $where
} -result {1 1 xdut.kick}

test powerup-past-below {a node lagging through 16 ns ends 1.017 mV below its level, just past} -body {
    lassign [power_up past_below powerup_past_below.spice] figures where
    set error [dict get $figures powerup_error_mv]
    list [near_relative $error [residual_mv 16e-9] 5e-3] [expr {$error > 1}] $where
} -result {1 1 xdut.lag}

test powerup-node-count {every node of the stand-in and the bench is compared} -body {
    lassign [power_up count powerup_inside.spice] figures where
    list [format %.0f [dict get $figures powerup_nodes]] [format %.0f [dict get $figures powerup_judged_nodes]] \
        [format %.0f [dict get $figures powerup_floating_nets]]
} -result {12 12 0}

# A piece that only a capacitor from vdd and a 1e15 ohm tie reach ends the ramp at 3.3 V and sits
# at 0 V in the op. It and a node behind exactly 1e12 ohm are counted and left out, while a node
# behind 0.99e12 ohm is judged.
test powerup-floating-piece {the extraction's unconnected piece is counted and left out, the rest judged} -body {
    lassign [power_up floating powerup_floating.spice] figures where
    list [expr {[dict get $figures powerup_all_mv] > 3000}] [near_relative [dict get $figures powerup_error_mv] [residual_mv 15.9e-9] 5e-3] \
        [format %.0f [dict get $figures powerup_floating_nets]] [format %.0f [dict get $figures powerup_judged_nodes]]
} -result {1 1 2 13}

test powerup-floating-nets {nets behind capacitors and ties of 1e12 ohm or more are floating, behind 0.99e12 ohm they are not} -body {
    ::powerup::floating [file join $cases powerup_floating.spice]
} -result {edge piece}

# Second DC state

# The latch swings 1 V between its states, and its outputs follow at half of it
test powerup-latch {a latch that powers up into the state the op does not pick reads far past the limit} -body {
    lassign [power_up latch powerup_latch.spice] figures where
    list [format %.1f [dict get $figures powerup_error_mv]] [expr {$where in {xdut.xa xdut.xb}}]
} -result {1000.0 1}

# Failures

test powerup-garbled-cell {a garbled cell fails the run} -body {
    power_up garbled powerup_garbled.spice
} -returnCodes error -match glob -result {*powerup_garbled.spice line 3: unparsed resistor 'Rsupply vdd vss'}

test powerup-missing-cell {a missing cell netlist fails} -body {
    power_up missing powerup_absent.spice
} -returnCodes error -result "missing file: [file join $cases powerup_absent.spice]"

# Logs

test powerup-log-complete {a run's log gives its two figures, and the lines naming raw files are no figure} -body {
    set log [::lewtrim::run::read_file [file join $cases powerup_complete.log]]
    ::scaled::readings $log powerup_complete.log
} -result {vcm_in_v 1.650000e+00 vcm_out_v 1.100000e+00}

test powerup-log-cut {a figure cut by another message fails} -body {
    set log [::lewtrim::run::read_file [file join $cases powerup_cut.log]]
    ::scaled::readings $log powerup_cut.log
} -returnCodes error -result {garbled line in powerup_cut.log: vcm_out_v = 1.1000Warning: Interpolated raw file data!}

test powerup-log-missing {a missing log fails} -body {
    ::lewtrim::run::read_file [file join $cases powerup_absent.log]
} -returnCodes error -result "missing file: [file join $cases powerup_absent.log]"

test powerup-raw-missing {a run without its raw files is no figure} -body {
    set folder [file join $root build tests powerup raw_missing]
    file delete -force $folder
    file mkdir $folder
    ::powerup::judge $folder {}
} -returnCodes error -result "[file join $root build tests powerup raw_missing] holds 0 raw files of the op plot, not one"

# Raw files of a run: the op and the end of the power-up, each of one point
proc raw_folder {name op end} {
    set folder [file join $::root build tests powerup $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file levels} [list levels_op2.raw $op levels_tran2.raw $end] {
        set lines [list "Title: power-up test" "Plotname: test" "Flags: real" "No. Variables: [expr {[llength $levels] / 2}]" \
            "No. Points: 1" "Variables:"]
        set index 0
        foreach {name value} $levels {
            lappend lines "\t$index\t$name\tvoltage"
            incr index
        }
        lappend lines "Values:" " 0\t[lindex $levels 1]"
        foreach {name value} [lrange $levels 2 end] {
            lappend lines "\t$value"
        }
        ::lewtrim::run::write [file join $folder $file] "[join $lines \n]\n"
    }
    return $folder
}

test powerup-judge-order {the larger of two unequal differences is taken, whichever node comes first} -body {
    set first [raw_folder order_first {v(xdut.a) 1.0 v(xdut.b) 2.0} {v(xdut.a) 1.002 v(xdut.b) 2.001}]
    set last [raw_folder order_last {v(xdut.a) 1.0 v(xdut.b) 2.0} {v(xdut.a) 1.001 v(xdut.b) 2.002}]
    lmap folder [list $first $last] {
        lassign [::powerup::judge $folder {}] largest where
        list [format %.3f $largest] $where
    }
} -result {{2.000 xdut.a} {2.000 xdut.b}}

test powerup-judge-floating {a floating net is left out however far it ends} -body {
    set folder [raw_folder floating {v(xdut.a) 1.0 v(xdut.piece) 0.0} {v(xdut.a) 1.0005 v(xdut.piece) 3.3}]
    lassign [::powerup::judge $folder piece] largest where compared count
    list [format %.3f $largest] $where $compared $count
} -result {0.500 xdut.a 1 1}

test powerup-judge-garbled {a raw file with a value that is no number fails} -body {
    set folder [raw_folder garbled {v(xdut.a) 1.0 v(xdut.b) 2.0} {v(xdut.a) 1.0 v(xdut.b) nan?}]
    ::powerup::judge $folder {}
} -returnCodes error -match glob -result "unparsed value nan? in *levels_tran2.raw"

test powerup-judge-node-missing {an end of the power-up without a node of the op fails} -body {
    set folder [raw_folder short {v(xdut.a) 1.0 v(xdut.b) 2.0} {v(xdut.a) 1.0}]
    ::powerup::judge $folder {}
} -returnCodes error -match glob -result "the end of the power-up in * holds no xdut.b"

cleanupTests
