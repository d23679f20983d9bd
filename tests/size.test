# lewtrim size: decision rules, the reading of bench logs, failed runs and the block spec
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

proc read_case {name} {
    ::lewtrim::run::read_file [file join $::cases $name]
}

set limits [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]]
set rows [concat [::lewtrim::size::binding_rows $limits] $::lewtrim::size::rules]

proc row {name} {
    ::lewtrim::size::find_row $::rows $name
}

proc passes {name corner figure value} {
    set verdict [::lewtrim::size::verdict [list [row $name]] [dict create $corner [dict create $figure $value]]]
    dict get $verdict pass
}

# Rows

test size-rows {the binding rows of the benches come from the locked limits, stretch rows left out} -body {
    lmap row $rows {dict get $row name}
} -result {sdd21_min sdd21_flatness sdd11_max sdd22_max nf_5ghz supply_current vce_max vcb_q2_min cn_over_cbc rppd_density}

test size-limits-read {each limit is the locked file's own} -body {
    list [dict get [row supply_current] max] [dict get [row vce_max] max] [dict get [row sdd11_max] max] [dict get [row sdd21_min] min]
} -result {30 1.4 -10 18}

# Verdict just past and just inside each limit

test size-supply-past {30.01 mA is rejected} -body {
    passes supply_current fast_hot dc.idd_ma 30.01
} -result 0

test size-supply-inside {29.99 mA is accepted} -body {
    passes supply_current fast_hot dc.idd_ma 29.99
} -result 1

test size-vce-past {1.401 V is rejected} -body {
    passes vce_max slow_cold dc.vce_max_v 1.401
} -result 0

test size-vce-inside {1.399 V is accepted} -body {
    passes vce_max slow_cold dc.vce_max_v 1.399
} -result 1

test size-sdd11-past {-9.99 dB is rejected} -body {
    passes sdd11_max slow_hot sp.sdd11_max_db -9.99
} -result 0

test size-sdd11-inside {-10.01 dB is accepted} -body {
    passes sdd11_max slow_hot sp.sdd11_max_db -10.01
} -result 1

test size-gain-past {17.99 dB is rejected} -body {
    passes sdd21_min slow_hot sp.sdd21_min_db 17.99
} -result 0

test size-gain-inside {18.01 dB is accepted} -body {
    passes sdd21_min slow_hot sp.sdd21_min_db 18.01
} -result 1

test size-vcb-every-corner {Q2's VCB is held at every corner, just past and just inside} -body {
    list [passes vcb_q2_min fast_hot dc.vcb_q2_min_v -0.001] [passes vcb_q2_min slow_cold dc.vcb_q2_min_v -0.001] \
        [passes vcb_q2_min typical dc.vcb_q2_min_v 0.001]
} -result {0 0 1}

# Limits that the search holds tighter than the rows (review rows H4 and H5)

proc searched {name} {
    set config [file join $::root signoff darlington_amp.toml]
    set all [concat $::rows [::lewtrim::size::own_rows $config]]
    ::lewtrim::size::searched [::lewtrim::size::find_row $all $name]
}

proc holds {row corner figure value} {
    dict get [::lewtrim::size::verdict [list $row] [dict create $corner [dict create $figure $value]]] pass
}

test size-supply-reserve {the search holds the supply 0.3 mA under the row, for the comparator's preamplifier} -body {
    set row [searched supply_current]
    list [dict get $row max] [dict get $row locked] [holds $row fast_hot dc.idd_ma 29.71] [holds $row fast_hot dc.idd_ma 29.69]
} -result {29.7 30 0 1}

test size-supply-reserve-guard {the guard band counts from the reserve: 29.51 mA scores as infeasible, 29.49 mA does not} -body {
    set judged [list [searched supply_current] [row sdd21_min]]
    list [expr {[::lewtrim::size::score $judged {fast_hot {dc.idd_ma 29.51 sp.sdd21_min_db 16}} {sdd21_min} {supply_current}] < -100}] \
        [expr {[::lewtrim::size::score $judged {fast_hot {dc.idd_ma 29.49 sp.sdd21_min_db 16}} {sdd21_min} {supply_current}] > -100}]
} -result {1 1}

test size-mu-floor {the search holds mu at 1.05, just past and just inside} -body {
    set row [searched stability_mu]
    list [dict get $row min] [dict get $row locked] [holds $row fast_cold stability.mu_min 1.049] \
        [holds $row fast_cold stability.mu_min 1.051]
} -result {1.05 1 0 1}

test size-mu-floor-score {mu just under 1.05 scores as infeasible, just over it does not} -body {
    set judged [list [searched stability_mu] [row sdd21_min]]
    list [expr {[::lewtrim::size::score $judged {fast_cold {stability.mu_min 1.049 sp.sdd21_min_db 16}} {sdd21_min} {stability_mu}] < -100}] \
        [expr {[::lewtrim::size::score $judged {fast_cold {stability.mu_min 1.051 sp.sdd21_min_db 16}} {sdd21_min} {stability_mu}] > -100}]
} -result {1 1}

test size-mu-floor-worst-scale {mu is judged at its least over the ibias scales, in either order} -body {
    set row [searched stability_mu]
    set scales {}
    foreach order {{0.97 1.12 1 1.08 1.03 1.049} {1.03 1.049 1 1.08 0.97 1.12}} {
        set by_scale {}
        foreach {scale mu} $order {
            dict set by_scale fast_cold $scale stability.mu_min $mu
        }
        lappend scales [dict get [::lewtrim::bench::merge_scales [list $row] $by_scale] fast_cold stability.mu_min]
    }
    set scales
} -result {1.049 1.049}

test size-floor-under-a-tighter-row {a row tighter than the floor keeps its own limit} -body {
    set row [dict replace [searched stability_mu] min 1.1]
    dict unset row locked
    set held [::lewtrim::size::searched $row]
    list [dict get $held min] [dict exists $held locked]
} -result {1.1 0}

test size-stability-every-scale {the search runs every bench, stability too, at each ibias scale} -body {
    set ::lewtrim::size::nominal_only
} -result {}

test size-row-not-run {a row that no corner measured is not met} -body {
    set verdict [::lewtrim::size::verdict [list [row nf_5ghz]] {slow_hot {sp.sdd21_min_db 14.0}}]
    list [dict get $verdict pass] [dict get [lindex [dict get $verdict rows] 0] met]
} -result {0 0}

# Worst corner

test size-worst-min-first {the least gain, listed first} -body {
    ::lewtrim::size::worst [row sdd21_min] {slow_hot {sp.sdd21_min_db 13.85} fast_cold {sp.sdd21_min_db 16.89}}
} -result {slow_hot 13.85}

test size-worst-min-last {the least gain, listed last} -body {
    ::lewtrim::size::worst [row sdd21_min] {fast_cold {sp.sdd21_min_db 16.89} slow_hot {sp.sdd21_min_db 13.85}}
} -result {slow_hot 13.85}

test size-worst-max-first {the largest supply current, listed first} -body {
    ::lewtrim::size::worst [row supply_current] {fast_hot {dc.idd_ma 28.04} slow_cold {dc.idd_ma 19.77}}
} -result {fast_hot 28.04}

test size-worst-max-last {the largest supply current, listed last} -body {
    ::lewtrim::size::worst [row supply_current] {slow_cold {dc.idd_ma 19.77} fast_hot {dc.idd_ma 28.04}}
} -result {fast_hot 28.04}

# Score

set feasible {slow_hot {sp.sdd21_min_db 17.0 sp.sdd11_max_db -11.0 dc.idd_ma 29.0}}
set over {slow_hot {sp.sdd21_min_db 19.0 sp.sdd11_max_db -12.0 dc.idd_ma 30.5}}

test size-score-least {the least normalised margin binds} -body {
    ::lewtrim::size::score $rows $feasible {sdd21_min sdd11_max} {supply_current}
} -result -1.0

test size-score-shortfalls {a second missed row lowers the score by its whole shortfall} -body {
    ::lewtrim::size::score $rows {slow_hot {sp.sdd21_min_db 17.0 sp.sdd11_max_db -9.5}} {sdd21_min sdd11_max} {}
} -result -1.5

test size-score-hard {a current past its limit scores under any feasible candidate} -body {
    expr {[::lewtrim::size::score $rows $over {sdd21_min sdd11_max} {supply_current}] < \
        [::lewtrim::size::score $rows $feasible {sdd21_min sdd11_max} {supply_current}]}
} -result 1

test size-score-guard {a current inside the guard band scores under a feasible candidate} -body {
    set inside {slow_hot {sp.sdd21_min_db 19.0 sp.sdd11_max_db -12.0 dc.idd_ma 29.9}}
    expr {[::lewtrim::size::score $rows $inside {sdd21_min sdd11_max} {supply_current}] < \
        [::lewtrim::size::score $rows $feasible {sdd21_min sdd11_max} {supply_current}]}
} -result 1

test size-score-clear {a current just clear of the guard band does not count as hard} -body {
    set clear {slow_hot {sp.sdd21_min_db 17.0 sp.sdd11_max_db -11.0 dc.idd_ma 29.79}}
    ::lewtrim::size::score $rows $clear {sdd21_min sdd11_max} {supply_current}
} -result -1.0

# A start at 29.9 mA clears the supply row by 0.1 mA only, inside the 0.2 mA guard band, so the
# row is held at that margin: the start's own current stays feasible and 29.91 mA does not
test size-score-held {a hard row held at the start's margin inside the guard band} -body {
    set start {slow_hot {sp.sdd21_min_db 17.0 sp.sdd11_max_db -11.0 dc.idd_ma 29.9}}
    set worse {slow_hot {sp.sdd21_min_db 17.0 sp.sdd11_max_db -11.0 dc.idd_ma 29.91}}
    list [::lewtrim::size::score $rows $start {sdd21_min sdd11_max} {supply_current} 0 {supply_current 0.1}] \
        [expr {[::lewtrim::size::score $rows $worse {sdd21_min sdd11_max} {supply_current} 0 {supply_current 0.1}] < -100}]
} -result {-1.0 1}

# Phase one: the sum of every row's shortfall, a hard row counted from its guard band

proc figures {args} {
    set result {}
    foreach {corner figure value} $args {
        dict set result $corner $figure $value
    }
    return $result
}

test size-settle-sum {two short rows add their normalised shortfalls, met rows add nothing} -body {
    set candidate [figures slow_hot sp.sdd21_min_db 15.0 fast_hot dc.idd_ma 31.0 slow_hot sp.sdd11_max_db -12.0]
    format %.3f [::lewtrim::size::settle_score $rows $candidate]
} -result -4.200

test size-settle-order {unequal shortfalls in either row give the same sum, and the smaller sum wins} -body {
    set first [figures slow_hot sp.sdd21_min_db 17.0 fast_hot dc.idd_ma 32.0]
    set second [figures slow_hot sp.sdd21_min_db 16.0 fast_hot dc.idd_ma 30.8]
    set third [figures slow_hot sp.sdd21_min_db 15.8 fast_hot dc.idd_ma 29.8]
    lmap record [list $first $second $third] {format %.3f [::lewtrim::size::settle_score $rows $record]}
} -result {-3.200 -3.000 -2.200}

test size-settle-guard {a hard row inside its guard band still falls short, just clear of it does not} -body {
    list [format %.3f [::lewtrim::size::settle_score $rows [figures fast_hot dc.idd_ma 29.9]]] \
        [format %.3f [::lewtrim::size::settle_score $rows [figures fast_hot dc.idd_ma 29.7]]]
} -result {-0.100 0.000}

test size-settle-kept {a row that the start met weighs ten times its loss, so closing a short row with it is refused} -body {
    set keeps [figures fast_hot dc.idd_ma 31.0 slow_hot sp.sdd11_max_db -11.0]
    set trades [figures fast_hot dc.idd_ma 29.7 slow_hot sp.sdd11_max_db -9.8]
    set kept {sdd11_max 0.0}
    list [format %.3f [::lewtrim::size::settle_score $rows $keeps 0 $kept]] [format %.3f [::lewtrim::size::settle_score $rows $trades 0 $kept]] \
        [format %.3f [::lewtrim::size::settle_score $rows $keeps]] [format %.3f [::lewtrim::size::settle_score $rows $trades]]
} -result {-1.200 -2.000 -1.200 -0.200}

test size-settle-failed {a failed evaluation scores the failed score in phase one too} -body {
    ::lewtrim::size::settle_score $rows {} 1
} -result $::lewtrim::size::failed_score

test size-held-row-lost {in phase two a candidate that loses a row the start met scores under the start} -body {
    set start [figures slow_hot sp.sdd21_min_db 14.5 slow_hot sp.sdd11_max_db -11.0 fast_hot dc.idd_ma 27.0]
    set lost [figures slow_hot sp.sdd21_min_db 15.5 slow_hot sp.sdd11_max_db -9.8 fast_hot dc.idd_ma 27.0]
    set hard {supply_current sdd11_max}
    expr {[::lewtrim::size::score $rows $lost sdd21_min $hard] < [::lewtrim::size::score $rows $start sdd21_min $hard]}
} -result 1

test size-missed-rows {the rows a record misses at the corners it ran, rows it did not run left out} -body {
    ::lewtrim::size::missed_rows $rows [figures slow_hot sp.sdd21_min_db 15.0 fast_hot dc.idd_ma 30.5 slow_cold dc.vce_max_v 1.2]
} -result {sdd21_min supply_current}

test size-settle-budget-short {phase one refuses to start when the budget leaves it too few evaluations} -body {
    set ::lewtrim::size::state [dict create rows $rows budget 100 count 1 phase_two_need 90 \
        variables {} began [clock milliseconds] bound 100]
    set origin [dict create id e0001 status ok figures {} result [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]]]
    ::lewtrim::size::settle $origin {} {}
} -returnCodes error -result {phase one needs 14 evaluations besides the 90 that phase two keeps of the budget of 100; raise --budget}

# Feasibility verdict on a small table of evaluations. e2 has the best gain, with the supply
# 0.1 mA inside its guard band and Sdd11 given up, at RLA 5.2 um against the pick's 5.93 um.

set variables {rla.l {real 3 8} rlb.l {real 1 3.5}}
proc sizing {rla rlb} {
    dict create rla [dict create w 12u l ${rla}u] rlb [dict create w 12u l ${rlb}u]
}
proc record {id rla rlb args} {
    dict create id $id status ok result [sizing $rla $rlb] figures [figures {*}$args]
}

foreach order {forward reverse} {
    test size-feasibility-$order "the best figure of a missed row, the rows that bind it and the lever, records in $order order" -body {
        set pick [record e0 5.93 2.2 slow_hot sp.sdd21_min_db 14.6 slow_hot sp.sdd11_max_db -11.5 fast_hot dc.idd_ma 24.5]
        set table [list $pick \
            [record e1 5.5 2.2 slow_hot sp.sdd21_min_db 14.9 slow_hot sp.sdd11_max_db -10.9 fast_hot dc.idd_ma 26.0] \
            [record e2 5.2 2.2 slow_hot sp.sdd21_min_db 15.2 slow_hot sp.sdd11_max_db -9.6 fast_hot dc.idd_ma 29.9] \
            [dict create id e3 status failed result [sizing 4.0 2.2] figures [figures slow_hot sp.sdd21_min_db 19.0]]]
        if {$order eq "reverse"} {
            set table [lreverse $table]
        }
        set entry [lindex [::lewtrim::size::feasibility $rows $variables $pick $table] 0]
        list [dict get $entry name] [dict get $entry id] [dict get $entry value] [dict get $entry binding] \
            [dict get $entry traded] [dict get $entry levers]
    } -result {sdd21_min e2 15.2 {{supply_current 29.9 fast_hot}} {{sdd11_max -9.6 slow_hot}} {{rla.l 5.93u 5.2u}}}
}

test size-feasibility-met {a pick that misses no row has no verdict to give} -body {
    set pick [record e0 5.93 2.2 slow_hot sp.sdd21_min_db 18.5]
    ::lewtrim::size::feasibility $rows $variables $pick [list $pick]
} -result {}

# VCE: a pick above the row is never returned; another record measured everywhere that holds it
# is, and with none the search fails naming the least VCE seen and where

proc vce_record {id score vce {status ok}} {
    dict create id $id status $status score $score result {} figures [figures slow_cold dc.vce_max_v $vce]
}

proc vce_state {records} {
    set cache {}
    foreach record $records {
        dict set cache [dict get $record id] $record
    }
    set ::lewtrim::size::state [dict create rows $::rows cache $cache count 0 bound 0 began [clock milliseconds]]
}

test size-vce-pick-kept {a pick that holds VCE is kept} -body {
    set pick [vce_record e5 1.0 1.39]
    vce_state [list $pick]
    dict get [::lewtrim::size::hold_vce $pick [list [vce_record e1 2.0 1.2]]] id
} -result e5

foreach order {forward reverse} {
    test size-vce-fallback-$order "a pick above 1.4 V gives way to the best other record that holds it, listed $order" -body {
        set pick [vce_record e5 3.0 1.45]
        set others [list [vce_record e1 1.0 1.30] [vce_record e2 2.0 1.39] [vce_record e3 2.5 1.41]]
        if {$order eq "reverse"} {
            set others [lreverse $others]
        }
        vce_state [concat [list $pick] $others]
        dict get [::lewtrim::size::hold_vce $pick $others] id
    } -output {*e5 misses the VCE row*e2 is taken*} -match glob -result e2
}

foreach order {forward reverse} {
    test size-vce-none-$order "with no record at or under 1.4 V the search fails and names the least VCE and where, listed $order" -body {
        set pick [vce_record e5 3.0 1.45]
        set others [list [vce_record e1 1.0 1.571] [vce_record e2 2.0 1.41 failed]]
        set cached [concat [list $pick] $others [list [vce_record e9 0.0 1.42] [vce_record e7 0.5 1.48]]]
        if {$order eq "reverse"} {
            set cached [lreverse $cached]
        }
        vce_state $cached
        ::lewtrim::size::hold_vce $pick $others
    } -returnCodes error -result {no sizing measured at every corner holds VCE at or under 1.4 V, so none is written; the least was 1.420 V at slow_cold in e9}
}

test size-score-failed {a failed evaluation scores the failed score} -body {
    ::lewtrim::size::score $rows $feasible {sdd21_min} {supply_current} 1
} -result $::lewtrim::size::failed_score

test size-best-never-failed {a failed record is never the best, whatever its score} -body {
    set records [list {id e1 status failed score 5.0 drawable 1} {id e2 status ok score -3.0 drawable 1}]
    dict get [::lewtrim::size::best $records] id
} -result e2

test size-drawable-forms {both forms are drawn, but neither with the diode or the bypass, nor the tail form with pmos sources} -body {
    set self [::lewtrim::result::sizing [file join $cases self_block.tcl]]
    set tail [dict replace [::lewtrim::result::sizing [file join $cases write_tail.tcl]] mp none mpref none]
    list [::lewtrim::size::drawable $self] [::lewtrim::size::drawable [dict replace $self diode {nx 2}]] \
        [::lewtrim::size::drawable [dict replace $self re_bypass {w 20u l 20u}]] [::lewtrim::size::drawable $tail] \
        [::lewtrim::size::drawable [dict replace $tail mp {w 10u l 0.5u ng 2} mpref {w 10u l 0.5u ng 2}]]
} -result {1 0 0 1 0}

test size-drawable-pair {the tail form with the output pair is not drawn yet} -body {
    set tail [::lewtrim::result::sizing [file join $cases pair_start.tcl]]
    list [::lewtrim::size::drawable $tail] [::lewtrim::size::drawable [dict replace $tail pair none mpair none]]
} -result {0 1}

test size-put-pair {choosing the pair adds it with its first sink, and none takes both away} -body {
    set result [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]]
    set paired [::lewtrim::size::put $result pair npn]
    set dropped [::lewtrim::size::put $paired pair none]
    list [::lewtrim::size::get $result pair] [dict get $paired pair] [dict get $paired mpair] \
        [::lewtrim::size::get $paired pair] [dict get $dropped pair] [dict get $dropped mpair]
} -result {none {nx 1} {w 10u l 0.5u ng 2} npn none none}

test size-put-pair-sink {the pair's sink keeps its finger width: 10 um of 2 fingers to 20 um takes 4} -body {
    set paired [::lewtrim::size::put [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]] pair npn]
    dict get [::lewtrim::size::put $paired mpair.w 20] mpair
} -result {w 20u l 0.5u ng 4}

test size-best-drawable {the best drawable record when asked} -body {
    set records [list {id e1 status ok score 1.0 drawable 0} {id e2 status ok score -3.0 drawable 1}]
    list [dict get [::lewtrim::size::best $records] id] [dict get [::lewtrim::size::best $records 1] id]
} -result {e1 e2}

# Bench logs

test size-figures-missing {a log without a row's figure fails} -body {
    ::lewtrim::size::figures [read_case size_sp_missing.log] $rows sp
} -returnCodes error -result "no sdd11_max_db in the log"

test size-figures-nan {a figure that is no finite number fails} -body {
    ::lewtrim::size::figures [read_case size_sp_nan.log] $rows sp
} -returnCodes error -result "sdd21_min_db is no finite number: nan"

# Untrimmed offset

set offset_row [::lewtrim::size::offset_row $limits]

test size-offset-row {the offset row is a sigma over the locked count of samples} -body {
    list [dict get $offset_row figure] [dict get $offset_row samples] [dict get $offset_row max]
} -result {offset.offset_in_mv 40 2}

test size-sigma {sample sigma of four values, by hand 1.290994} -body {
    format %.6f [::lewtrim::size::sigma {1.0 2.0 3.0 4.0}]
} -result 1.290994

test size-sigma-one {one sample gives no sigma} -body {
    ::lewtrim::size::sigma {1.0}
} -returnCodes error -result "a sigma needs two samples or more"

test size-offset-past {a sigma of 2.01 mV is rejected, 1.99 mV accepted} -body {
    list [dict get [::lewtrim::size::verdict [list $offset_row] {slow_hot {offset.offset_in_mv 2.01}}] pass] \
        [dict get [::lewtrim::size::verdict [list $offset_row] {slow_hot {offset.offset_in_mv 1.99}}] pass]
} -result {0 1}

# Transform of the simplex

test size-transform-range {every unbounded value maps into the range} -body {
    set inside 1
    foreach value {-1e3 -20 -1 0 1 20 1e3} {
        set mapped [::lewtrim::size::outward $value 0.5 40]
        if {$mapped < 0.5 || $mapped > 40} {
            set inside 0
        }
    }
    set inside
} -result 1

test size-transform-back {a value inside the range maps back to itself} -body {
    format %.6f [::lewtrim::size::outward [::lewtrim::size::inward 6.21 0.5 40] 0.5 40]
} -result 6.210000

# Evaluations through ngspice

set options [dict create spec [file join $root specs darlington_amp.tcl] start [file join $cases check_sizing_first_cut.tcl] \
    wiring [file join $cases self_wiring.tcl] budget 3 jobs 2 log [file join $root build tests size_evaluations.txt] group size-tests]

test size-evaluation-failed {a run that ngspice fails counts as failed and never as a pass, and its batch neighbour still runs} -body {
    ::lewtrim::size::prepare $options
    set start [dict get $::lewtrim::size::state start]
    set broken [dict set start block no_such_block]
    set records [::lewtrim::size::evaluate test [list [dict get $::lewtrim::size::state start] $broken] {dc typical} supply_current]
    close [dict get $::lewtrim::size::state log]
    lassign $records good bad
    set verdict [::lewtrim::size::verdict [list [row supply_current]] [dict get $bad figures]]
    list [dict get $good status] [dict exists $good figures typical dc.idd_ma] \
        [dict get $bad status] [dict get $bad score] [dict get $verdict pass] \
        [string match "dc at typical: *" [dict get $bad reason]]
} -result [list ok 1 failed $::lewtrim::size::failed_score 0 1]

# A run that fails at one corner only, as an operating point that does not converge would, fails
# the candidate; the corner that ran is never scored on its own
test size-evaluation-one-corner-failed {a candidate whose run fails at one corner of two fails as a whole} -body {
    ::lewtrim::size::prepare $options
    set corners [dict get $::lewtrim::size::state corners]
    dict set corners fast_hot hbt nosection
    dict set ::lewtrim::size::state corners $corners
    set records [::lewtrim::size::evaluate test [list [dict get $::lewtrim::size::state start]] {dc {typical fast_hot}} supply_current]
    close [dict get $::lewtrim::size::state log]
    set record [lindex $records 0]
    list [dict get $record status] [dict get $record score] [string match "dc at fast_hot*" [dict get $record reason]]
} -result [list failed $::lewtrim::size::failed_score 1]

test size-budget-spent {an evaluation past the budget is refused, not run} -body {
    ::lewtrim::size::prepare [dict replace $options budget 0]
    try {
        ::lewtrim::size::evaluate test [list [dict get $::lewtrim::size::state start]] {dc typical} {}
    } finally {
        close [dict get $::lewtrim::size::state log]
    }
} -returnCodes error -errorCode {LEWTRIM SIZE BUDGET} -result "the budget of 0 evaluations is spent"

test size-progress {a batch prints the runs done of its total and the evaluations of the budget} -setup {
    set saved $::lewtrim::size::tick_seconds
    set ::lewtrim::size::tick_seconds 0
} -body {
    ::lewtrim::size::prepare $options
    try {
        ::lewtrim::size::evaluate test [list [dict get $::lewtrim::size::state start]] {dc {typical fast_hot}} {}
    } finally {
        close [dict get $::lewtrim::size::state log]
    }
    return
} -cleanup {
    set ::lewtrim::size::tick_seconds $saved
} -match regexp -output {^ *\d+:\d\d     1 of 3 evaluations  stage test: 1 of 2 runs
 *\d+:\d\d     1 of 3 evaluations  stage test: 2 of 2 runs
$}

# The fault "both shunt feedback resistors halved" of the specification, as the gain row sees it at
# slow_hot on the sizer's netlist of the committed block with its own wiring. The row is missed
# without the fault too, so this case fails and stands as a listed miss.
test halved-feedback-gain {halving RF1 and RF2 turns the gain row from met to missed} -body {
    ::lewtrim::size::prepare [dict replace $options spec [file join $root specs darlington_amp_tail.tcl] \
        start [file join $root design darlington_amp sizing.tcl] wiring [file join $root design darlington_amp wiring.tcl] budget 2]
    set start [dict get $::lewtrim::size::state start]
    set halved [::lewtrim::size::put [::lewtrim::size::put $start rf1.w 4] rf2.w 4]
    try {
        set records [::lewtrim::size::evaluate test [list $start $halved] {sp slow_hot} sdd21_min]
    } finally {
        close [dict get $::lewtrim::size::state log]
    }
    lmap record $records {dict get [::lewtrim::size::verdict [list [row sdd21_min]] [dict get $record figures]] pass}
} -result {1 0}

# Results of a failed search

proc put_text {path text} {
    file mkdir [file dirname $path]
    ::lewtrim::run::write $path $text
}

test size-failed-keeps-result {a failed search leaves the last good result and its evaluations beside it as they were, and says so} -setup {
    set folder [file join $root build tests size_kept]
    file delete -force $folder
    put_text [file join $folder sizing.tcl] "earlier result\n"
    put_text [file join $folder evaluations.txt] "earlier evaluations\n"
    set default_log [file join $root build size evaluations.txt]
    set before [expr {[file exists $default_log] ? [file mtime $default_log] : "none"}]
} -body {
    set code [catch {::lewtrim::size [file join $cases size_unknown_hbt.tcl] --out [file join $folder sizing.tcl] --jobs 4} message]
    list $code [::lewtrim::run::read_file [file join $folder sizing.tcl]] \
        [::lewtrim::run::read_file [file join $folder evaluations.txt]] \
        [string match "evaluations of lewtrim size *" [::lewtrim::run::read_file [file join $folder evaluations.txt.partial]]] \
        [lindex [split $message \n] end] \
        [expr {([file exists $default_log] ? [file mtime $default_log] : "none") eq $before}]
} -result [list 1 "earlier result\n" "earlier evaluations\n" 1 \
    "the last good result [file join $root build tests size_kept sizing.tcl] and its evaluations are as they were; the evaluations of this run are in [file join $root build tests size_kept evaluations.txt.partial]" 1]

test size-failed-no-result {a failed first search writes no result and says so} -setup {
    set folder [file join $root build tests size_none]
    file delete -force $folder
} -body {
    catch {::lewtrim::size [file join $cases size_unknown_hbt.tcl] --out [file join $folder sizing.tcl] --jobs 4} message
    list [file exists [file join $folder sizing.tcl]] [file exists [file join $folder evaluations.txt]] \
        [lindex [split $message \n] end]
} -result [list 0 0 "no result is written; the evaluations of this run are in [file join $root build tests size_none evaluations.txt.partial]"]

# The progress lines that follow the note come every 5 s of runs, so their count depends on the
# machine's speed
test size-earlier-partial {a run beside the evaluations of an unfinished one says so} -setup {
    set folder [file join $root build tests size_partial]
    file delete -force $folder
    put_text [file join $folder sizing.tcl] "earlier result\n"
    put_text [file join $folder evaluations.txt.partial] "unfinished evaluations\n"
} -body {
    catch {::lewtrim::size [file join $cases size_unknown_hbt.tcl] --out [file join $folder sizing.tcl] --jobs 4}
    ::lewtrim::run::read_file [file join $folder sizing.tcl]
} -match glob -output "an earlier run that did not finish left [file join $root build tests size_partial evaluations.txt.partial], which this run replaces; sizing.tcl and evaluations.txt beside it are from the last run that finished\n*" \
    -result "earlier result\n"

# Block spec and options

test size-spec-garbled {a garbled block spec fails} -body {
    ::lewtrim::size [file join $cases size_garbled_spec.tcl]
} -returnCodes error -result "[file join $cases size_garbled_spec.tcl] is not a list of keys and values"

test size-spec-range {a range whose least is above its most fails} -body {
    ::lewtrim::size [file join $cases size_bad_range.tcl]
} -returnCodes error -result "[file join $cases size_bad_range.tcl]: rla.l has no positive range from least to most: {real 40u 0.5u}"

test size-spec-value {a range that is no number fails} -body {
    ::lewtrim::size [file join $cases size_bad_value.tcl]
} -returnCodes error -result "[file join $cases size_bad_value.tcl]: rla.l has no positive range from least to most: {real 0.5u 4O}"

test size-spec-limits {a garbled limits file fails} -body {
    ::lewtrim::size [file join $cases size_garbled_limits.tcl]
} -returnCodes error -match glob -result "cannot read *garbled.toml*"

test size-spec-missing {a missing block spec fails} -body {
    ::lewtrim::size [file join $cases no_such_spec.tcl]
} -returnCodes error -match glob -result "missing file: *no_such_spec.tcl"

test size-budget-small {a budget under the fixed stages fails before any run} -body {
    ::lewtrim::size --budget 20
} -returnCodes error -match glob -result "a budget of 20 evaluations is under the * that the stages need"

test size-option-unknown {an unknown option fails} -body {
    ::lewtrim::size --fast
} -returnCodes error -match glob -result "unexpected argument '--fast'*"

# Wiring table

test size-wiring-sums {each net gets the sum of the capacitors that touch it} -body {
    set out [file join $root build tests wiring.tcl]
    ::lewtrim::wiring [file join $cases parasitics_unit.spice] --out $out
    set nets [dict get [::lewtrim::result::load $out] nets]
    list [dict get $nets tp] [dict get $nets tn] [dict get $nets fp] [dict get $nets inp] [dict exists $nets vss]
} -result {3.0 1.0 1.0 0.0 0}

test size-wiring-garbled {a garbled capacitor line fails and writes nothing} -body {
    set out [file join $root build tests wiring_garbled.tcl]
    file delete $out
    list [catch {::lewtrim::wiring [file join $cases parasitics_garbled.spice] --out $out} message] \
        [string match "*unparsed capacitor*" $message] [file exists $out]
} -result {1 1 0}

# ibias scales and neutralisation

# A max row keeps the largest over the scales and a min row the least, in either order; a figure
# of no row keeps its value at nominal ibias.
test size-merge-scales-high-last {the worst of three scales, the worst one last} -body {
    set merged [::lewtrim::bench::merge_scales $rows {typical {0.97 {dc.idd_ma 29.0 sp.sdd21_min_db 16.2 dc.vcm_in_v 1.9} 1 {dc.idd_ma 29.5 sp.sdd21_min_db 16.0 dc.vcm_in_v 2.0} 1.03 {dc.idd_ma 30.1 sp.sdd21_min_db 15.8 dc.vcm_in_v 2.1}}}]
    dict get $merged typical
} -result {dc.idd_ma 30.1 sp.sdd21_min_db 15.8 dc.vcm_in_v 2.0}

test size-merge-scales-high-first {the worst of three scales, the worst one first} -body {
    set merged [::lewtrim::bench::merge_scales $rows {typical {1.03 {dc.idd_ma 30.1 sp.sdd21_min_db 15.8 dc.vcm_in_v 2.1} 1 {dc.idd_ma 29.5 sp.sdd21_min_db 16.0 dc.vcm_in_v 2.0} 0.97 {dc.idd_ma 29.0 sp.sdd21_min_db 16.2 dc.vcm_in_v 1.9}}}]
    dict get $merged typical
} -result {dc.idd_ma 30.1 sp.sdd21_min_db 15.8 dc.vcm_in_v 2.0}

test size-merge-supply-past {30.1 mA at +3% ibias misses the supply row that 29.5 mA at nominal meets} -body {
    set merged [::lewtrim::bench::merge_scales $rows {fast_hot {1 {dc.idd_ma 29.5} 1.03 {dc.idd_ma 30.1}}}]
    dict get [::lewtrim::size::verdict [list [row supply_current]] $merged] pass
} -result 0

# cap_cmim of 8 um square: 1.5 fF/um2 times 64 plus 40 aF/um times 32 is 97.28 fF at 27 C. Each of
# ten Q2 units adds the card's overlap of 2.95 fF to its junctions, so junctions of 6.778 fF a unit
# match it exactly.
proc cn_ratio {cbc_ff} {
    set corner [::lewtrim::spec::corner [::lewtrim::spec::read [file join $::root signoff darlington_amp.limits.toml]] typical]
    set ::lewtrim::size::state [dict create corners [dict create typical $corner] kits {}]
    set result [::lewtrim::result::sizing [file join $::cases write_tail.tcl]]
    set result [dict replace $result cn {w 8u l 8u}]
    ::lewtrim::size::neutralisation $result typical [dict create dc.cbc_q2_unit_ff $cbc_ff]
}

test size-neutralisation-under {CN under Q2's collector-base capacitance: 97.28 / 99.5} -body {
    format %.4f [cn_ratio 7.0]
} -result 0.9777

test size-neutralisation-over {CN over Q2's collector-base capacitance: 97.28 / 94.5, which the row rejects} -body {
    set ratio [cn_ratio 6.5]
    list [format %.4f $ratio] [passes cn_over_cbc typical dc.cn_over_cbc $ratio]
} -result {1.0294 0}

test size-neutralisation-none {no CN is no neutralisation} -body {
    set result [::lewtrim::result::sizing [file join $cases write_tail.tcl]]
    ::lewtrim::size::neutralisation [dict replace $result cn none] typical {}
} -result 0.0

# rppd current density from the first units of Q1 and Q2, against hand values on the committed
# tail case (Q1 6 units, Q2 10 units, RLA and RLB 12 um wide, RE 1000 um over 10 units). At 12 um
# each head holds 35 contacts, 10.5 mA, under the body's 14.4 mA.
proc rppd_values {ic_q2} {
    dict create dc.ic_q1_unit_ma 0.45 dc.ib_q1_unit_ma 0.0006 dc.ic_q2_unit_ma $ic_q2 dc.ie_q2_unit_ma [expr {$ic_q2 * 1.01}]
}

test size-rppd-use {RLA carries 10 x 0.72 + 6 x (0.45 + 0.0006) mA = 9.9036 mA over its heads' 35 x 0.3 mA} -body {
    set result [::lewtrim::result::sizing [file join $cases write_tail.tcl]]
    format %.5f [::lewtrim::size::rppd_use $result [rppd_values 0.72]]
} -result [format %.5f [expr {(10 * 0.72 + 6 * 0.4506) / 10.5}]]

test size-rppd-past {RLA just past its heads' 10.5 mA is refused by the hard row, just under it is taken} -body {
    set result [::lewtrim::result::sizing [file join $cases write_tail.tcl]]
    set past [::lewtrim::size::rppd_use $result [rppd_values [expr {(10.5 * 1.001 - 6 * 0.4506) / 10}]]]
    set under [::lewtrim::size::rppd_use $result [rppd_values [expr {(10.5 * 0.999 - 6 * 0.4506) / 10}]]]
    list [passes rppd_density fast_hot dc.rppd_use $past] [passes rppd_density fast_hot dc.rppd_use $under]
} -result {0 1}

test size-rppd-heads {one rppd head holds 1 contact at 0.5 um, 35 at 12 um and 47 at 16 um} -body {
    list [::lewtrim::density::head_cuts 0.5] [::lewtrim::density::head_cuts 12] [::lewtrim::density::head_cuts 16]
} -result {1 35 47}

test size-put-load-width {widening RLA from 12 to 16 um takes its length from 5.93 to 7.91 um, so l/w holds} -body {
    set result [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]]
    dict get [::lewtrim::size::put $result rla.w 16] rla
} -result {w 16u l 7.91u}

test size-rppd-missing {a dc log without a unit's current fails} -body {
    set result [::lewtrim::result::sizing [file join $cases write_tail.tcl]]
    ::lewtrim::size::rppd_use $result [dict remove [rppd_values 1.72] dc.ib_q1_unit_ma]
} -returnCodes error -result "no ib_q1_unit_ma in the log"

test size-neutralisation-missing {a dc log without Q2's capacitance fails} -body {
    set corner [::lewtrim::spec::corner [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]] typical]
    set ::lewtrim::size::state [dict create corners [dict create typical $corner] kits {}]
    ::lewtrim::size::neutralisation [::lewtrim::result::sizing [file join $cases write_tail.tcl]] typical {dc.idd_ma 20}
} -returnCodes error -result "no cbc_q2_unit_ff in the log"

test size-wiring-moved-cb {CB moved across RF2 drops its tap entry of the table and keeps its feedback one} -body {
    set result [::lewtrim::result::sizing [file join $cases self_block.tcl]]
    dict set result cb across rf2
    set wiring [::lewtrim::size::wiring [file join $cases self_wiring.tcl] darlington_amp]
    set text [::lewtrim::size::netlist $result $wiring test]
    list [regexp {Rwire_XCBP_tp } $text] [regexp {Rwire_XCBP_fp } $text] [regexp -line {^XCBP fp_w_XCBP inp } $text]
} -result {0 1 1}

test size-wiring-moved-cb-links {CB moved across RF2 drops the tap's links that name it and keeps the others} -body {
    set result [::lewtrim::result::sizing [file join $cases self_block.tcl]]
    dict set result cb across rf2
    set wiring [::lewtrim::size::wiring [file join $cases wiring_link_moved_cb.tcl] darlington_amp]
    set text [::lewtrim::size::netlist $result $wiring test]
    list [regexp -all -line {^Rlink_\S+ } $text] [regexp {Rlink_\S*XCBP|tp_w_XCBP} $text] \
        [regexp -line {^Rlink_tp_main_XRF1P tp tp_w_XRF1P 5$} $text] [regexp -line {^Rlink_tp_main_XRLBP tp tp_w_XRLBP 6.5$} $text] \
        [regexp -line {^XCBP fp_w_XCBP inp } $text] [regexp -line {^XRLBP tp_w_XRLBP outp } $text]
} -result {2 0 1 1 1 1}

# The self-biased layout's wiring for a tail-form candidate

test size-tail-wiring {nbias's capacitance goes to ibias and RREF's supply path is dropped} -body {
    set result [::lewtrim::result::sizing [file join $cases write_tail.tcl]]
    set wiring [::lewtrim::size::wiring [file join $cases self_wiring.tcl] darlington_amp]
    set text [::lewtrim::size::netlist $result $wiring test]
    list [regexp -line {^Cwire_ibias ibias vss 100.3f$} $text] [regexp {nbias|XRREF} $text] [regexp -line {^Cwire_s } $text]
} -result {1 0 0}

test size-own-rows-missing {a configuration without one of our stability rows fails} -body {
    ::lewtrim::size::own_rows [file join $cases no_corner.toml]
} -returnCodes error -match glob -result "*no_corner.toml has no row stability_mu"

test size-own-rows {our stability rows come from the sign-off configuration, the unitless ones as ratios} -body {
    lmap row [::lewtrim::size::own_rows [file join $root signoff darlington_amp.toml]] {list [dict get $row name] [dict get $row unit]}
} -result {{stability_mu ratio} {cm_reflection dB} {step_residual %} {step_ringing ratio}}

cleanupTests
