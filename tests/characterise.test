# Optimum pick, parabola fit and table check of the characterisation
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
set cases [file join $root tests cases]
namespace eval ::lewtrim::characterisation {
    namespace export read_table optima optimum refined_optima refined_optimum parabola compare
}
namespace import ::lewtrim::characterisation::*

# Optimum current per emitter at each frequency of a table's Nx = 4 and 27 C
proc best_currents {name} {
    set result {}
    dict for {key row} [optima [read_table [file join $::cases $name]]] {
        lassign $key temp nx f
        lappend result $f [format %g [dict get $row ic_per_emitter_ma]]
    }
    return [lsort -stride 2 -real $result]
}

# Refined optimum {current nfmin edge} at each frequency of a table's Nx = 4 and 27 C
proc refined_currents {name} {
    set result {}
    dict for {key best} [refined_optima [read_table [file join $::cases $name]]] {
        lassign $key temp nx f
        lassign $best current nfmin edge
        lappend result $f [list [format %.4g $current] [format %.4f $nfmin] $edge]
    }
    return [lsort -stride 2 -real $result]
}

# Optimum pick

test optimum-first-last {least NFmin at the first current, then at the last} -body {
    best_currents char_least_first_last.csv
} -result {2 0.1 10 3}

test optimum-last-first {least NFmin at the last current, then at the first} -body {
    best_currents char_least_last_first.csv
} -result {2 3 10 0.1}

test optimum-tie {of two equal NFmin the lower current wins} -body {
    best_currents char_tie.csv
} -result {10 1}

test optimum-tie-order {the tie goes the same way whatever the order of the points} -body {
    list [optimum {{3 0.6} {1 0.6} {0.1 0.9}}] [optimum {{1 0.6} {3 0.6}}]
} -result {{1 0.6} {1 0.6}}

test optimum-no-points {no points to pick from} -body {
    optimum {}
} -returnCodes error -result {no points to pick an optimum from}

test optimum-not-a-number {a point that is no pair of numbers} -body {
    optimum {{1 0.6} {3 low}}
} -returnCodes error -result {point '3 low' is not a pair of numbers}

# Refinement between grid points

test refine-edge {a least point at either end of the grid is kept and marked, an inner one refined} -body {
    refined_currents char_least_edge.csv
} -result {1 {0.05 0.2000 1} 5 {0.15 0.3000 0} 20 {0.5 0.6500 1}}

test refine-edge-first-last {least NFmin at the first current, then at the last} -body {
    refined_currents char_least_first_last.csv
} -result {2 {0.1 0.5000 1} 10 {3 0.9000 1}}

test refine-edge-last-first {least NFmin at the last current, then at the first} -body {
    refined_currents char_least_last_first.csv
} -result {2 {3 0.5000 1} 10 {0.1 0.9000 1}}

test refine-above-below {optimum above its grid point at 2 GHz and below it at 10 GHz} -body {
    refined_currents char_refine_above_below.csv
} -result {2 {0.3 0.4000 0} 10 {0.8 0.6000 0}}

test refine-below-above {optimum below its grid point at 2 GHz and above it at 10 GHz} -body {
    refined_currents char_refine_below_above.csv
} -result {2 {0.15 0.4000 0} 10 {1.3 0.6000 0}}

# Of the tie at 1 and 3 mA the lower current is the least point. The parabola through it and its
# neighbours has equal values at 1 and 3 mA, so its least point is at sqrt(1 * 3) = 1.732 mA.
test refine-tie {the tie refines to the midpoint in log(IC) of the tied currents} -body {
    refined_currents char_tie.csv
} -result {10 {1.732 0.5884 0}}

test refine-tie-order {the refined tie is the same whatever the order of the points} -body {
    lmap points {{{3 0.6} {1 0.6} {0.1 0.9}} {{0.1 0.9} {1 0.6} {3 0.6}} {{1 0.6} {0.1 0.9} {3 0.6}}} {
        format %.4g [lindex [refined_optimum $points] 0]
    }
} -result {1.732 1.732 1.732}

test refine-no-points {no points to refine} -body {
    refined_optimum {}
} -returnCodes error -result {no points to pick an optimum from}

test refine-not-a-number {a point that is no pair of numbers} -body {
    refined_optimum {{0.1 0.9} {1 0.6} {3 low}}
} -returnCodes error -result {point '3 low' is not a pair of numbers}

test refine-twice {a current given twice} -body {
    refined_optimum {{0.1 0.9} {1 0.6} {1.0 0.7} {3 0.8}}
} -returnCodes error -result {a current appears twice in '{0.1 0.9} {1 0.6} {1.0 0.7} {3 0.8}'}

test refine-garbled-table {a garbled number in the table} -body {
    refined_currents char_garbled.csv
} -returnCodes error -result "table [file join $cases char_garbled.csv] line 4: nfmin_db is not a number: '0.6O00'"

test refine-missing-table {a missing table} -body {
    refined_currents no_such_table.csv
} -returnCodes error -result "missing table: [file join $cases no_such_table.csv]"

# Tables

test table-missing {a missing table} -body {
    read_table [file join $cases no_such_table.csv]
} -returnCodes error -result "missing table: [file join $cases no_such_table.csv]"

test table-missing-column {a table without NFmin} -body {
    best_currents char_missing_column.csv
} -returnCodes error -result "table [file join $cases char_missing_column.csv] has no column nfmin_db"

test table-garbled {a garbled number} -body {
    best_currents char_garbled.csv
} -returnCodes error -result "table [file join $cases char_garbled.csv] line 4: nfmin_db is not a number: '0.6O00'"

test table-empty {a header and no rows} -body {
    best_currents char_empty.csv
} -returnCodes error -result "table [file join $cases char_empty.csv] holds no rows"

# Parabola fit

test parabola-exact {an exact parabola gives back its coefficients} -body {
    set xs {1 2 5 10 20}
    set ys [lmap x $xs {expr {0.25 + 0.031 * $x + 0.0017 * $x * $x}}]
    lmap value [parabola $xs $ys] {format %.9f $value}
} -result {0.250000000 0.031000000 0.001700000}

test parabola-least-squares {the fit of a line with a symmetric error in the middle} -body {
    # y = x except +1 at the middle point of three pairs: the parabola through the means
    set xs {0 0 1 1 2 2}
    set ys {0 0 2 2 2 2}
    lmap value [parabola $xs $ys] {format %.9f $value}
} -result {0.000000000 3.000000000 -1.000000000}

test parabola-two-abscissae {three points on two frequencies fix no parabola} -body {
    parabola {2 2 10} {0.5 0.6 0.9}
} -returnCodes error -result {parabola fit needs at least three distinct abscissae, not '2 2 10'}

test parabola-lengths {unequal lists} -body {
    parabola {1 2 5} {0.5 0.6}
} -returnCodes error -result {parabola fit: 3 abscissae and 2 ordinates}

# Short-form comparison

set reference [read_table [file join $cases char_tie.csv]]

test compare-same {the table's own rows agree with it} -body {
    compare $reference $reference
} -result {}

test compare-nfmin {0.03 dB on NFmin is beyond its tolerance, 0.01 dB is not} -body {
    set rows {}
    foreach row $reference shift {0.01 0.03 0} {
        dict set row nfmin_db [expr {[dict get $row nfmin_db] + $shift}]
        lappend rows $row
    }
    compare $rows $reference
} -result {{nfmin_db at temp_c=27 nx=4 ic_ma=4.0000 ic_per_emitter_ma=1.000 freq_ghz=10.0: 0.6300 against 0.6000 in the table}}

test compare-relative {1% on beta is beyond its tolerance} -body {
    set row [lindex $reference 0]
    dict set row beta 505.0
    compare [list $row] $reference
} -result {{beta at temp_c=27 nx=4 ic_ma=0.4000 ic_per_emitter_ma=0.100 freq_ghz=10.0: 505.00 against 500.00 in the table}}

test compare-missing-point {a point that the table does not hold} -body {
    set row [lindex $reference 0]
    dict set row freq_ghz 2
    compare [list $row] $reference
} -result {{no point at temp_c=27 nx=4 ic_ma=0.4000 ic_per_emitter_ma=0.100 freq_ghz=2.0 in the table}}

# Report

test report-host {the report made from the committed tables is the committed one, without the host's core count or the time of the sweep} -body {
    set tables {}
    foreach corner {typ bcs wcs} {
        dict set tables $corner [read_table [file join $root char tables npn13g2_$corner.csv]]
    }
    set path [file join $root build tests report.md]
    file mkdir [file dirname $path]
    ::lewtrim::characterisation::write_report $path $tables "lewtrim characterise" {runs 918}
    set made [::lewtrim::run::read_file $path]
    list [expr {$made eq [::lewtrim::run::read_file [file join $root char report.md]]}] \
        [regexp -nocase {cores|wall time| min \d+ s} $made]
} -result {1 0}

cleanupTests
