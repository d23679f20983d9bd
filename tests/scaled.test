# The command bench that runs our decks at each ibias scale and prints the worst
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches scaled.tcl]
set cases [file join $root tests cases]
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2

set rows [::scaled::rows [file join $root signoff darlington_amp.toml]]
set header [file join $cases scaled_header.spice]

# A fresh folder under build/tests for one case's runs
proc scratch {name} {
    set folder [file join $::root build tests scaled $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs of one figure over the scales, in the order given
proc runs_of {name pairs} {
    set runs {}
    foreach {scale value} $pairs {
        dict set runs $scale [list $name $value]
    }
    return $runs
}

# Rows

test scaled-rows-both-files {the rows of the configuration and of its locked limits are read} -body {
    set figures [lmap row $rows {dict get $row figure}]
    list [expr {"sp.sdd21_min_db" in $figures}] [expr {"stability.mu_min" in $figures}]
} -result {1 1}

# Merge over the scales

test scaled-min-least-first {a min row keeps the least, met first} -body {
    ::scaled::merge $rows sp [runs_of sdd21_min_db {0.97 13.63 1 13.70 1.03 13.77}]
} -result {sdd21_min_db 13.63}

test scaled-min-least-last {a min row keeps the least, met last} -body {
    ::scaled::merge $rows sp [runs_of sdd21_min_db {0.97 13.77 1 13.70 1.03 13.63}]
} -result {sdd21_min_db 13.63}

test scaled-max-greatest-first {a max row keeps the greatest, met first} -body {
    ::scaled::merge $rows sp [runs_of sdd22_max_db {0.97 -7.62 1 -7.63 1.03 -7.64}]
} -result {sdd22_max_db -7.62}

test scaled-max-greatest-last {a max row keeps the greatest, met last} -body {
    ::scaled::merge $rows sp [runs_of sdd22_max_db {0.97 -7.64 1 -7.63 1.03 -7.62}]
} -result {sdd22_max_db -7.62}

test scaled-other-nominal {a figure of no row keeps its value at nominal ibias} -body {
    ::scaled::merge $rows sp [runs_of vcm_in_v {0.97 1.73 1 1.71 1.03 1.70}]
} -result {vcm_in_v 1.71}

test scaled-window {a row with both limits keeps the value nearest to either, here the high one} -body {
    ::scaled::merge $rows dc [runs_of vsrc_in_diff_v {0.97 -0.5e-9 1 0.1e-9 1.03 0.8e-9}]
} -result {vsrc_in_diff_v 0.8e-9}

test scaled-sigma {a row on the sigma of samples keeps the sample furthest from zero} -body {
    ::scaled::merge $rows offset [runs_of offset_in_mv {0.97 -1.957 1 -1.964 1.03 -1.970}]
} -result {offset_in_mv -1.970}

test scaled-twice-in-a-run {a row's figure printed twice in one run counts at its worse value} -body {
    ::scaled::merge $rows sp [dict create 1 {sdd21_min_db 13.70 sdd21_min_db 13.50}]
} -result {sdd21_min_db 13.50}

test scaled-missing-at-one-scale {a figure that one scale did not print fails} -body {
    ::scaled::merge $rows sp [dict create 0.97 {sdd21_min_db 13.63} 1 {sdd21_min_db 13.70 sdd22_max_db -7.63} \
        1.03 {sdd21_min_db 13.77 sdd22_max_db -7.62}]
} -returnCodes error -result "sdd22_max_db is missing at ibias scale 0.97"

test scaled-nothing-printed {runs that print no figure fail} -body {
    ::scaled::merge $rows sp [dict create 0.97 {} 1 {} 1.03 {}]
} -returnCodes error -result "no figure was printed"

# Logs

test scaled-log-read {every figure of an sp run's log, past ngspice's notes and model warnings} -body {
    set readings [::scaled::readings [::lewtrim::run::read_file [file join $cases scaled_sp.log]] scaled_sp.log]
    list [llength $readings] [dict get $readings sdd21_min_db] [dict get $readings sdd22_max_db]
} -result {26 1.370187e+01 -7.63340e+00}

test scaled-log-cut {a number cut by another message fails} -body {
    ::scaled::readings [::lewtrim::run::read_file [file join $cases scaled_cut.log]] scaled_cut.log
} -returnCodes error -result "garbled line in scaled_cut.log: sdd11_max_db = -1.30093e+0Warning: singular matrix"

test scaled-log-two-words {a line with a second number after the value fails} -body {
    ::scaled::readings [::lewtrim::run::read_file [file join $cases scaled_two_words.log]] scaled_two_words.log
} -returnCodes error -result "garbled line in scaled_two_words.log: sdd21_min_db = 1.370187e+01 1.363030e+01"

test scaled-log-nan {a figure of nan fails} -body {
    ::scaled::readings [::lewtrim::run::read_file [file join $cases scaled_nan.log]] scaled_nan.log
} -returnCodes error -result "garbled line in scaled_nan.log: nf_5ghz_db = nan"

# Decks

test scaled-decks-one-draw {the decks of the three scales differ in their title and scale alone, so each sample keeps its draw} -body {
    set body [::lewtrim::bench::body [file join $root benches dc.sp]]
    set decks {}
    foreach scale {0.97 1 1.03} {
        set lines [split [::lewtrim::bench::on_header "dc at $scale" $header [file join $cases dc_ibias.spice] $body $scale] \n]
        lappend decks [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\.param ibias_scale=}]
    }
    list [expr {[lindex $decks 0] eq [lindex $decks 1] && [lindex $decks 1] eq [lindex $decks 2]}] \
        [lindex $decks 0 0] [lindex $decks 0 1]
} -result [list 1 ".include \"$header\"" ".include \"[file join $cases dc_ibias.spice]\""]

# Runs

# The stand-in draws 10 mA from vdd through 330 ohm, and ibias comes from vdd, so the supply row's
# worst is at 3% high: 10 mA + 206 uA at 27 C.
test scaled-supply-worst {the dc bench's supply current at its worst scale, in three runs} -body {
    set runs [::scaled::simulate dc [file join $root benches dc.sp] $header [file join $cases dc_ibias.spice] [scratch supply]]
    set merged [::scaled::merge $rows dc $runs]
    list [dict keys $runs] [format %.4f [dict get $merged idd_ma]] [expr {[dict get $merged idd_ma] == [dict get $runs 1.03 idd_ma]}]
} -result {{0.97 1 1.03} 10.2060 1}

test scaled-without-pin-once {a cell without the pin runs once, at nominal} -body {
    set folder [scratch self]
    set runs [::scaled::simulate dc [file join $root benches dc.sp] $header [file join $cases scaled_self.spice] $folder]
    list [dict keys $runs] [lmap path [glob -directory $folder ibias_*] {file tail $path}] \
        [format %.4f [dict get [::scaled::merge $rows dc $runs] idd_ma]]
} -result {1 ibias_1 10.0000}

test scaled-failed-run {a run that fails at one scale fails the bench, naming that scale} -body {
    ::scaled::simulate low [file join $cases scaled_fails_low.sp] $header [file join $cases dc_ibias.spice] [scratch fails_low]
} -returnCodes error -match glob -result "ngspice failed: error (*no_such_vector*) in the run at ibias scale 0.97 in *ibias_0.97"

# The command

# Runs the command as signoff does, with its settings in the environment, and returns its exit
# code and output
proc command {name netlist args} {
    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) $::header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) [scratch $name]
    set code 0
    if {[catch {exec tclsh [file join $::root benches scaled.tcl] {*}$args 2>@1} output options]} {
        set reason [dict get $options -errorcode]
        set code [expr {[lindex $reason 0] eq "CHILDSTATUS" ? [lindex $reason 2] : $reason}]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code $output]
}

test scaled-command-once {the command prints each figure once and exits with 0} -body {
    lassign [command command_dc [file join $cases dc_ibias.spice] dc] code output
    set names [lmap line [split $output \n] {lindex $line 0}]
    list $code [llength $names] [llength [lsort -unique $names]] [expr {"idd_ma" in $names}]
} -result {0 18 18 1}

test scaled-command-failed-run {the command exits with 1 when a run fails} -body {
    lassign [command command_fails [file join $cases dc_ibias.spice] low --deck [file join $cases scaled_fails_low.sp]] code output
    list $code [string match "scaled: ngspice failed: *ibias scale 0.97*" $output]
} -result {1 1}

test scaled-command-no-netlist {the command exits with 1 when signoff gives it no netlist} -body {
    lassign [command command_no_netlist "" dc] code output
    list $code $output
} -result {1 {scaled: SIGNOFF_NETLIST is not set}}

cleanupTests
