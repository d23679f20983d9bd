# SPICE numbers, sizes and counts
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim

test number-suffixes {each SI suffix in either case, meg apart from m} -body {
    lmap text {1.27u 2U 3meg 3MEG 3m 4k 5n 6p 7f 8g 9t 1e-3 .5 -2u +1.5e2k 12} {format %.6g [::lewtrim::spice::number $text]}
} -result {1.27e-06 2e-06 3e+06 3e+06 0.003 4000 5e-09 6e-12 7e-15 8e+09 9e+12 0.001 0.5 -2e-06 150000 12}

test number-garbled {a word, a letter O for a zero, two points and a unit are not numbers} -body {
    lmap text {abc 1O.5 1.2.3 1.2x7u 2uu 10ohm {} u} {catch {::lewtrim::spice::number $text}}
} -result {1 1 1 1 1 1 1 1}

test number-message {the error gives the text} -body {
    ::lewtrim::spice::number 1.2x7u
} -returnCodes error -result "not a number: 1.2x7u"

test number-infinite {a number beyond the doubles is refused} -body {
    ::lewtrim::spice::number 1e999
} -returnCodes error -result "not a finite number: 1e999"

test size-least {the least size above zero is taken} -body {
    ::lewtrim::spice::size "rf1 w" 1e-15
} -result 1e-15

test size-zero {a size of zero is refused, naming the key} -body {
    ::lewtrim::spice::size "rf1 w" 0u
} -returnCodes error -result "rf1 w must be above zero, not 0u"

test size-negative {a negative size is refused, naming the key} -body {
    ::lewtrim::spice::size "rf1 w" -2u
} -returnCodes error -result "rf1 w must be above zero, not -2u"

test size-garbled {a size that is no number is refused, naming the key} -body {
    ::lewtrim::spice::size "rf1 l" 1.2x7u
} -returnCodes error -result "rf1 l is not a number: 1.2x7u"

test count-limits {counts at each end of a range are taken} -body {
    list [::lewtrim::spice::count "q1 nx" 1 1 10] [::lewtrim::spice::count "q1 nx" 10 1 10] [::lewtrim::spice::count "mb ng" 1]
} -result {1 10 1}

test count-above {a count one above the range is refused} -body {
    ::lewtrim::spice::count "q1 nx" 11 1 10
} -returnCodes error -result "q1 nx must be a whole number from 1 to 10, not 11"

test count-below {a count one below the least is refused} -body {
    ::lewtrim::spice::count "mb ng" 0
} -returnCodes error -result "mb ng must be a whole number of at least 1, not 0"

test count-fraction {a count that is no whole number is refused} -body {
    ::lewtrim::spice::count "mb ng" 2.5
} -returnCodes error -result "mb ng must be a whole number of at least 1, not 2.5"

# Netlist reader

proc read_case {name} {
    ::lewtrim::run::read_file [file join $::root tests cases $name]
}

test reader-cell {only the named cell is read, in either case, with its continuation joined} -body {
    lmap device [::lewtrim::spice::devices [read_case reader_two_cells.spice] darlington_amp] {
        list [dict get $device name] [dict get $device letter] [dict get $device nodes] [dict get $device model] \
            [dict get $device value] [dict get $device parameters] [dict get $device line]
    }
} -result {{XQ1P_1 x {tp inp b2p vss} npn13G2 {} {Nx 2} 8} {XRLAP x {vdd tp vss} rppd {} {w 12u l 6.03u b 0 m 1} 10} {Cw1 c {tp vss} {} 1.5f {} 11} {Rw1 r {tp tp__a} {} 2.5 {} 12}}

test reader-whole {without a cell every device of the text is read} -body {
    lmap device [::lewtrim::spice::devices [read_case reader_two_cells.spice]] {dict get $device name}
} -result {XQ9 XQ1P_1 XRLAP Cw1 Rw1}

test reader-missing-cell {a cell that the text does not hold fails} -body {
    ::lewtrim::spice::devices [read_case reader_two_cells.spice] nosuch_amp
} -returnCodes error -result "holds no subcircuit nosuch_amp"

test reader-garbled {a word after the parameters that is none fails, naming the line} -body {
    ::lewtrim::spice::devices [read_case reader_garbled.spice] darlington_amp
} -returnCodes error -result "line 2: unparsed device 'XRLAP vdd tp vss rppd w=12u l 6.03u'"

test reader-continuation-first {a continuation of no statement fails} -body {
    ::lewtrim::spice::devices "+ Nx=2\n"
} -returnCodes error -result "line 1: continuation of no statement"

test reader-empty {an empty text has no devices} -body {
    ::lewtrim::spice::devices ""
} -result {}

test reader-layout-counts {the layout's emitter counts come from the same reader} -body {
    exec tclsh [file join $root layout emitter_counts.tcl] [file join $root tests cases reader_two_cells.spice]
} -result "2\n9"

test reader-layout-no-npn {a netlist without npn13G2 gives the layout no counts} -body {
    exec tclsh [file join $root layout emitter_counts.tcl] [file join $root tests cases attenuator_6db.spice]
} -returnCodes error -match glob -result "*attenuator_6db.spice holds no npn13G2*"

cleanupTests
