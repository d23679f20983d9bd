# The tool's ngspice runner and limits reader
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
set cases [file join $root tests cases]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2

proc resistor_deck {ohms} {
    return "resistor\nR1 a 0 $ohms\nV1 a 0 1\n.control\nset num_threads=1\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
}

test run-order {logs come back in the order of the jobs} -body {
    set jobs {}
    foreach ohms {1 2 4 8 16 32} {
        lappend jobs [list [::lewtrim::run::folder tests order_$ohms] [resistor_deck $ohms]]
    }
    set currents {}
    foreach log [::lewtrim::run::batch $jobs 3] {
        lappend currents [format %.4f [dict get [::lewtrim::run::values $log] current]]
    }
    set currents
} -result {1.0000 0.5000 0.2500 0.1250 0.0625 0.0312}

test run-spiceinit {the kit's start-up file lies beside each deck} -body {
    set folder [::lewtrim::run::folder tests spiceinit]
    ::lewtrim::run::batch [list [list $folder [resistor_deck 1]]]
    list [file exists [file join $folder .spiceinit]] [file exists [file join $folder deck.sp]] [file exists [file join $folder run.log]]
} -result {1 1 1}

test run-garbled-deck {a device line ngspice ignores fails the batch, naming the folder} -body {
    set good [::lewtrim::run::folder tests garbled_good]
    set bad [::lewtrim::run::folder tests garbled_bad]
    ::lewtrim::run::batch [list [list $good [resistor_deck 1]] [list $bad "garbled\nR1 a 0\n.control\nop\n.endc\n.end\n"]]
} -returnCodes error -match glob -result "ngspice failed: error (*not a valid resistor instance line*) in *garbled_bad"

test run-failed-analysis {a run that stops with an error fails} -body {
    set folder [::lewtrim::run::folder tests no_command]
    ::lewtrim::run::batch [list [list $folder "no command\nR1 a 0 1\n.control\nnosuchcommand\n.endc\n.end\n"]]
} -returnCodes error -match glob -result "ngspice failed:*no_command"

test run-stderr-apart {ngspice's stderr (here a warning, which fails nothing) is kept out of the value lines and added after them} -body {
    set folder [::lewtrim::run::folder tests stderr_apart]
    set deck "stderr apart\nR1 a 0 1\nV1 a 0 1\n.control\nset num_threads=1\nop\nlet current = -i(v1)\nprint current\nprint nosuchvector\n.endc\n.end\n"
    set outcome [lindex [::lewtrim::run::outcomes [list [list $folder $deck]] 1] 0]
    set log [dict get $outcome log]
    set stderr_text [string trim [::lewtrim::run::read_file [file join $folder stderr.log]]]
    list [dict get $outcome status] [expr {$stderr_text ne "" && [string first $stderr_text $log] > [string first "current =" $log]}] \
        [regexp -line {^current = 1\.0+e\+00$} $log]
} -result {ok 1 1}

test run-no-ngspice {a missing ngspice fails before any run} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $root build tests empty_path]
    file mkdir $::env(PATH)
    auto_reset
} -body {
    ::lewtrim::run::batch [list [list [::lewtrim::run::folder tests no_ngspice] [resistor_deck 1]]]
} -cleanup {
    set ::env(PATH) $saved
    file delete [file join $root build tests empty_path]
    auto_reset
} -returnCodes error -result "ngspice is not on PATH"

# gmin ladder for operating points that do not converge

proc no_solution_deck {gmin} {
    set line [expr {$gmin eq "" ? "* no gmin of its own" : "option gmin=$gmin"}]
    return "no solution\nI1 0 a 1\nB1 a 0 I = -1 - v(a)*v(a)\nR1 a 0 1e9\n.control\nset num_threads=1\n$line\nop\nprint v(a)\n.endc\n.end\n"
}

test run-gmin-next {a failed op under 1e-14 is tried under 1e-13, with the deck's line changed} -body {
    lassign [::lewtrim::run::next_gmin [no_solution_deck 1e-14] "Error: Transient op failed, timestep too small"] gmin text
    list $gmin [::lewtrim::run::current_gmin $text] [regexp -all {option gmin=} $text]
} -result {1e-13 1e-13 1}

test run-gmin-spent {after 1e-10, the last of the ladder, there is no further try} -body {
    ::lewtrim::run::next_gmin [no_solution_deck 1e-10] "Error: The operating point could not be simulated successfully."
} -result {}

test run-gmin-other-failure {a run that fails for another reason is not tried again} -body {
    ::lewtrim::run::next_gmin [no_solution_deck 1e-14] "Error: unknown subckt: xdut"
} -result {}

test run-gmin-no-line {a deck without its own gmin line is not tried again} -body {
    ::lewtrim::run::next_gmin [no_solution_deck ""] "Error: Transient op failed, timestep too small"
} -result {}

test run-gmin-ladder {a circuit with no operating point fails under every gmin of the ladder, each try logged} -body {
    set folder [::lewtrim::run::folder tests gmin_ladder]
    set outcome [lindex [::lewtrim::run::outcomes [list [list $folder [no_solution_deck 1e-14]]] 1] 0]
    list [dict get $outcome status] [dict get $outcome failed_gmin] \
        [file exists [file join $folder run_gmin_1e-14.log]] [file exists [file join $folder run_gmin_1e-13.log]] \
        [::lewtrim::run::current_gmin [::lewtrim::run::read_file [file join $folder deck.sp]]]
} -result {failed {1e-14 1e-13 1e-12 1e-11} 1 1 1e-10}

test run-gmin-ladder-no-line {the same circuit without a gmin line fails once} -body {
    set folder [::lewtrim::run::folder tests gmin_none]
    set outcome [lindex [::lewtrim::run::outcomes [list [list $folder [no_solution_deck ""]]] 1] 0]
    list [dict get $outcome status] [dict get $outcome failed_gmin] [llength [glob -nocomplain [file join $folder run_gmin_*]]]
} -result {failed {} 0}

test values-garbled {a value that is no number fails} -body {
    ::lewtrim::run::values "current = 1.0e-3\nvoltage = abc\n" test
} -returnCodes error -result "unparsed value of voltage in test: voltage = abc"

test values-empty {an empty output gives no values} -body {
    ::lewtrim::run::values "" test
} -result {}

test raw-complete {complex vectors of an ASCII raw file} -body {
    set vectors [::lewtrim::run::raw [file join $cases complete.raw]]
    list [dict get $vectors frequency] [dict get $vectors v(b)]
} -result {{{1.000000000000000e+09 0.000000000000000e+00} {2.000000000000000e+09 0.000000000000000e+00}} {{1.000000000000000e+01 -2.000000000000000e+00} {9.000000000000000e+00 -3.000000000000000e+00}}}

test raw-empty {an empty raw file fails} -body {
    ::lewtrim::run::raw [file join $cases empty.raw]
} -returnCodes error -match glob -result "no vectors in raw file *empty.raw"

test raw-truncated {a raw file with fewer points than it announces fails} -body {
    ::lewtrim::run::raw [file join $cases truncated.raw]
} -returnCodes error -match glob -result "raw file *truncated.raw holds 6 words, not 3 points of 2 vectors"

test raw-garbled {a raw value that is no number fails} -body {
    ::lewtrim::run::raw [file join $cases garbled.raw]
} -returnCodes error -match glob -result "unparsed complex value 9.0e+00,minus3 in *garbled.raw"

test raw-missing {a missing raw file fails} -body {
    ::lewtrim::run::raw [file join $cases no_such.raw]
} -returnCodes error -match glob -result "missing file: *no_such.raw"

test spec-corners {the locked limits give seven corners with their sections} -body {
    set spec [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]]
    set slow [::lewtrim::spec::corner $spec slow_hot]
    list [llength [::lewtrim::spec::corners $spec]] [dict get $slow hbt] [dict get $slow temp] \
        [dict get [::lewtrim::spec::corner $spec typical] hbt] [dict get [::lewtrim::spec::row $spec sdd21_min] min]
} -result {7 wcs 125 typ 18}

test spec-missing {a missing limits file fails} -body {
    ::lewtrim::spec::read [file join $cases no_such.toml]
} -returnCodes error -match glob -result "missing specification file: *no_such.toml"

test spec-garbled {a garbled limits file fails} -body {
    ::lewtrim::spec::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result "cannot read *garbled.toml*"

test spec-no-corner {a limits file without corners fails} -body {
    ::lewtrim::spec::corners [::lewtrim::spec::read [file join $cases no_corner.toml]]
} -returnCodes error -result "the specification names no corner"

test spec-unknown-corner {an unknown corner name fails} -body {
    ::lewtrim::spec::corner [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]] nokit_hot
} -returnCodes error -result "no corner named nokit_hot"

cleanupTests
