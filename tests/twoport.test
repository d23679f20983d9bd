# Two-port figures of npn13G2 against a second method, and the reader's refusals
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require lewtrim

set cases [file normalize [file join [file dirname [info script]] cases]]
set frequencies {1e9 2e9 5e9 10e9 20e9}
set typical {process tt hbt typ res typ cap typ}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

# A result matches when it is at most the expected bound, so that a failure shows the number
proc at_most {bound value} {
    expr {[string is double -strict $value] && $value <= $bound}
}
customMatch at_most at_most

# Z-method and sp runs of Nx=4 at 1 mA an emitter, VCE 1.2 V, 27 C
proc hbt_runs {} {
    variable hbt
    if {[info exists hbt]} {
        return $hbt
    }
    set folder [::lewtrim::run::folder twoport-tests hbt]
    set sp_folder [::lewtrim::run::folder twoport-tests hbt_sp]
    lassign [::lewtrim::run::batch [list \
        [list $folder [::lewtrim::twoport::deck $::typical 27 4 4e-3 1.2 $::frequencies]] \
        [list $sp_folder [::lewtrim::twoport::sp_deck $::typical 27 4 4e-3 1.2 $::frequencies]]] 4] log sp_log
    set hbt [dict create folder $folder log $log \
        figures [::lewtrim::twoport::figures $folder $log $::frequencies 27] \
        sp [::lewtrim::twoport::sp_points $sp_folder $::frequencies 27]]
    return $hbt
}

# Points with a real |h21| = product / f at each of the test frequencies
proc h21_points {products} {
    set points {}
    foreach frequency $::frequencies product $products {
        dict set points $frequency [list z21 [list [expr {-$product / $frequency}] 0] z22 {1 0}]
    }
    return $points
}

# Figures of a network netlist between b, c and ground
proc network_points {name netlist temp} {
    set folder [::lewtrim::run::folder twoport-tests $name]
    ::lewtrim::run::batch [list [list $folder [::lewtrim::twoport::network_deck $netlist $temp $::frequencies]]] 4
    return [::lewtrim::twoport::points $folder $::frequencies]
}

proc read_case {name} {
    set path [file join $::cases $name]
    if {![file readable $path]} {
        error "missing case: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The good run's log beside a raw file of a case
proc figures_of_case {name} {
    set folder [::lewtrim::run::folder twoport-tests case_[file rootname $name]]
    set path [file join $::cases $name]
    if {![file exists $path]} {
        error "missing case: $path"
    }
    file copy $path [file join $folder twoport.raw]
    ::lewtrim::twoport::figures $folder [dict get [hbt_runs] log] $::frequencies 27
}

# Against sp at 5 GHz
test twoport-sp-nfmin {NFmin within 0.1 dB of ngspice's sp analysis} -body {
    set ours [dict get [hbt_runs] figures points 5e9 nfmin_db]
    set theirs [dict get [hbt_runs] sp 5e9 nfmin_db]
    expr {abs($ours - $theirs) <= 0.1}
} -result 1

test twoport-sp-rn {Rn within 3% of ngspice's sp analysis} -body {
    relative [dict get [hbt_runs] figures points 5e9 rn_ohm] [dict get [hbt_runs] sp 5e9 rn_ohm]
} -match at_most -result 0.03

test twoport-sp-yopt {|Yopt| within 3% of ngspice's sp analysis} -body {
    set ours [dict get [hbt_runs] figures points 5e9]
    set theirs [dict get [hbt_runs] sp 5e9]
    relative [expr {hypot([dict get $ours gopt_ms], [dict get $ours bopt_ms])}] \
        [expr {hypot([dict get $theirs gopt_ms], [dict get $theirs bopt_ms])}]
} -match at_most -result 0.03

# Matched 6 dB pad
# At 290 K its noise factor is its loss whatever the frequency, at the matched source of 20 mS.
# Rn is that of en = v1 - (Z11/Z21) v2 worked out for the T.
set pad [read_case attenuator_6db.spice]
regexp -line {^R1 \S+ \S+ (\S+)} $pad -> series
regexp -line {^R3 \S+ \S+ (\S+)} $pad -> shunt
set pad_rn [expr {($series + $shunt) * ($series * $series + 2.0 * $series * $shunt) / $shunt ** 2}]

test twoport-attenuator-nfmin {NFmin of the pad at 290 K equals its loss} -body {
    set result {}
    dict for {frequency point} [network_points pad_290k $pad 16.85] {
        lappend result [expr {abs([dict get $point nfmin_db] - 6.0) <= 0.01}]
    }
    return $result
} -result {1 1 1 1 1}

test twoport-attenuator-source {Rn and Yopt of the pad by hand} -body {
    set result {}
    dict for {frequency point} [network_points pad_source $pad 16.85] {
        lappend result [expr {[relative [dict get $point rn_ohm] $pad_rn] <= 1e-3 \
            && abs([dict get $point gopt_ms] - 20.0) <= 0.02 && abs([dict get $point bopt_ms]) <= 0.02}]
    }
    return $result
} -result {1 1 1 1 1}

test twoport-attenuator-hot {at 27 C the pad adds its own temperature against 290 K} -body {
    set expected [expr {10.0 * log10(1.0 + (10.0 ** 0.6 - 1.0) * (27.0 + 273.15) / 290.0)}]
    set result {}
    dict for {frequency point} [network_points pad_300k $pad 27] {
        lappend result [expr {abs([dict get $point nfmin_db] - $expected) <= 0.01}]
    }
    return $result
} -result {1 1 1 1 1}

# fT and beta against the operating point
# All b-e and all b-c capacitances count: junction and diffusion, extrinsic, overlap and the
# parasitic transistor's base-collector junction (cbep).
test twoport-ft {fT within 25% of gm / (2 pi (Cbe + Cbc))} -body {
    set values [::lewtrim::run::values [dict get [hbt_runs] log]]
    set cbe [expr {[dict get $values cbe_op] + [dict get $values cbex_op] + [dict get $values cbeo_op]}]
    set cbc [expr {[dict get $values cbc_op] + [dict get $values cbcx_op] + [dict get $values cbep_op] \
        + [dict get $values cbco_op]}]
    set estimate [expr {[dict get $values gm_op] / (2.0 * acos(-1) * ($cbe + $cbc)) / 1e9}]
    relative [dict get [hbt_runs] figures ft_ghz] $estimate
} -match at_most -result 0.25

test twoport-beta {beta is IC over IB of the same run} -body {
    set values [::lewtrim::run::values [dict get [hbt_runs] log]]
    relative [dict get [hbt_runs] figures beta] [expr {[dict get $values ic_bias] / [dict get $values ib_bias]}]
} -match at_most -result 1e-12

test twoport-ft-refused {fT is refused when |h21| falls at 20 dB a decade nowhere} -body {
    set points {}
    foreach frequency $frequencies {
        dict set points $frequency {z11 {50 0} z12 {1 0} z21 {-100 0} z22 {50 0}}
    }
    ::lewtrim::twoport::transit_frequency $points
} -returnCodes error -match glob -result {|h21| falls at 20 dB a decade at none*}

# fT of Nx=10 at 3 mA, 27 C, on the frequencies of the characterisation. The second method is a
# run of the same point from 0.5 to 150 GHz: at 9 GHz the slopes of |h21| to 8 and to 10 GHz are
# both -19.97 dB a decade, and f |h21| there is 198.1 GHz. Reading fT from the slope between 1 and
# 2 GHz alone gives 190.9 GHz, 3.6% low, which the tolerance must catch.
test twoport-ft-second-method {fT within 0.5% of f |h21| where the slope reads -20 dB a decade at 9 GHz} -body {
    set grid $::lewtrim::characterisation::full
    set swept [lmap f [concat [dict get $grid frequencies_ghz] [dict get $grid rolloff_ghz]] {expr {$f * 1e9}}]
    set folder [::lewtrim::run::folder twoport-tests ft_nx10]
    ::lewtrim::run::batch [list [list $folder [::lewtrim::twoport::deck $typical 27 10 3e-3 1.2 $swept]]] 1
    relative [expr {[::lewtrim::twoport::transit_frequency [::lewtrim::twoport::points $folder $swept]] / 1e9}] 198.1
} -match at_most -result 0.005

# Local slope nearest -20 dB a decade on hand-made points. The local slopes at 2, 5 and 10 GHz are
# -19.28, -18.62 and -17.34 dB a decade in the first case and -22.15, -20.69 and -20.24 in the
# second.
test twoport-ft-low-end {the nearest slope at the lowest frequency that has one} -body {
    format %.3f [expr {[::lewtrim::twoport::transit_frequency [h21_points {150e9 155e9 158e9 170e9 190e9}]] / 1e9}]
} -result 155.000

test twoport-ft-high-end {the nearest slope at the highest frequency that has one} -body {
    format %.3f [expr {[::lewtrim::twoport::transit_frequency [h21_points {210e9 190e9 180e9 178e9 177e9}]] / 1e9}]
} -result 178.000

test twoport-ft-too-short {two frequencies give no local slope} -body {
    ::lewtrim::twoport::transit_frequency [dict filter [h21_points {150e9 155e9 158e9 170e9 190e9}] key 1e9 2e9]
} -returnCodes error -result {fT needs at least three frequencies, not 2}

test twoport-ft-garbled {a point with a garbled z21} -body {
    set points [h21_points {150e9 155e9 158e9 170e9 190e9}]
    dict set points 5e9 z21 {-31.6 O}
    ::lewtrim::twoport::transit_frequency $points
} -returnCodes error -result {fT: the point at 5e9 Hz has no complex z21}

test twoport-ft-missing {a point without z22} -body {
    set points [h21_points {150e9 155e9 158e9 170e9 190e9}]
    dict unset points 10e9 z22
    ::lewtrim::twoport::transit_frequency $points
} -returnCodes error -result {fT: the point at 10e9 Hz has no complex z22}

test twoport-ft-not-a-frequency {a key that is no frequency} -body {
    set points [h21_points {150e9 155e9 158e9 170e9 190e9}]
    dict set points 20GHz [dict get $points 20e9]
    ::lewtrim::twoport::transit_frequency $points
} -returnCodes error -result {fT: frequency '20GHz' is no positive number}

# Refusals
test twoport-garbled {a garbled raw file fails} -body {
    figures_of_case twoport_garbled.raw
} -returnCodes error -match glob -result {unparsed value *}

test twoport-empty {an empty raw file fails} -body {
    figures_of_case twoport_empty.raw
} -returnCodes error -match glob -result {no vectors in raw file *}

test twoport-missing-vector {a raw file without a vector fails} -body {
    figures_of_case twoport_missing.raw
} -returnCodes error -match glob -result {no vector noise_quadrature in *}

test twoport-missing-raw {a folder without its raw file fails} -body {
    set folder [::lewtrim::run::folder twoport-tests no_raw]
    ::lewtrim::twoport::figures $folder [dict get [hbt_runs] log] $frequencies 27
} -returnCodes error -match glob -result {missing file: *twoport.raw}

test twoport-bias-failed {a bias that does not converge fails} -body {
    set folder [::lewtrim::run::folder twoport-tests bias_failed]
    set deck [::lewtrim::twoport::deck $typical 27 4 4e-3 1.2 $frequencies]
    if {[string first "while step lt 12" $deck] < 0} {
        error "no bias loop to shorten in the deck"
    }
    set log [lindex [::lewtrim::run::batch [list [list $folder [string map {"while step lt 12" "while step lt 1"} $deck]]] 4] 0]
    ::lewtrim::twoport::figures $folder $log $frequencies 27
} -returnCodes error -match glob -result {bias failed in *}

test twoport-other-temperature {a log of another temperature fails} -body {
    set hbt [hbt_runs]
    ::lewtrim::twoport::figures [dict get $hbt folder] [dict get $hbt log] $frequencies 125
} -returnCodes error -match glob -result {*ran at 27* C, not 125 C}

cleanupTests
