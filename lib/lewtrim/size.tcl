# lewtrim size: search of a sizing over the corners, every figure from ngspice
package require math::optimize

namespace eval ::lewtrim::size {
    variable benches {sp dc noise stability}

    # Q2's collector must not sit below its base at any corner; it comes nearest when hot and fast.
    # The neutralisation must not exceed Q2's collector-base capacitance, or the pair is
    # over-neutralised and its stability goes.
    variable rules {
        {name vcb_q2_min figure dc.vcb_q2_min_v min 0 unit V}
        {name cn_over_cbc figure dc.cn_over_cbc max 1 unit ratio}
        {name rppd_density figure dc.rppd_use max 1 unit ratio}
    }
    variable hard_rows {supply_current vce_max vcb_q2_min cn_over_cbc rppd_density stability_mu cm_reflection step_residual step_ringing}

    # Benches that the search runs at nominal ibias only. None since the output pair, whose
    # negative conductance grows with its current, so mu is judged at every scale.
    variable nominal_only {}

    # Limits that the search holds tighter than the rows. The supply row holds while the block
    # calibrates, when the comparator's preamplifier draws up to 0.3 mA more at fast_hot and +3%
    # ibias, so the search leaves that much below the row (review row H4). mu is held at 1.05 or
    # more at every corner and ibias scale, because the pair's negative conductance grows when cold
    # and at +3% ibias and the next layout's wiring moves mu as well (row H5). That bound is its
    # guard band, so mu takes none of its own.
    variable reserves {supply_current 0.3}
    variable floors {stability_mu 1.05}
    variable guards {stability_mu 0.0}

    # Our own rows of the sign-off configuration that the search also holds
    variable own_rows {stability_mu cm_reflection step_residual step_ringing}

    # Port levels that the next block must meet, reported over the corners
    variable levels {dc {vcm_in_v vcm_out_v} offset {offset_out_mv}}

    # Figures that the search computes from others rather than reads from a log, and the lines it
    # adds to a bench for them: the junction capacitances from base to collector of Q2's first unit
    # in the p half. VBIC's cbep is the extrinsic base-collector junction, which it models as the
    # parasitic pnp's emitter junction. The constant overlap cbco is not among the op values, so
    # it is added from the model card.
    variable derived {dc.cn_over_cbc dc.rppd_use}
    variable probes {
        dc {
            "let cbc_q2_unit_ff = (@q.xdut.xq2p_1.qnpn13g2[cbc] + @q.xdut.xq2p_1.qnpn13g2[cbcx] + @q.xdut.xq2p_1.qnpn13g2[cbep]) * 1e15"
            "print cbc_q2_unit_ff"
            "let ic_q1_unit_ma = @q.xdut.xq1p_1.qnpn13g2[ic] * 1e3"
            "print ic_q1_unit_ma"
            "let ib_q1_unit_ma = @q.xdut.xq1p_1.qnpn13g2[ib] * 1e3"
            "print ib_q1_unit_ma"
            "let ic_q2_unit_ma = @q.xdut.xq2p_1.qnpn13g2[ic] * 1e3"
            "print ic_q2_unit_ma"
            "let ie_q2_unit_ma = abs(@q.xdut.xq2p_1.qnpn13g2[ie]) * 1e3"
            "print ie_q2_unit_ma"
        }
    }

    # Current of one um of rppd width in mA (IMRPPD of the SG13G2 Process Specification, section
    # 2.8, for 11 years at 105 C)
    variable rppd_ma_per_um 1.2

    # One normalised unit of margin: a dB, a mA or 100 mV
    variable scales {dB 1.0 mA 1.0 V 0.1 mV 1.0 uA 1.0 % 1.0 ratio 1.0}
    variable shortfall_weight 1.0
    variable failed_score -1000.0

    # Hard rows must clear their limits by this many units, because the search sees the wiring
    # only through the table of the last extraction, and the new layout will differ from it.
    variable guard 0.2

    # Phase one, when the start misses a hard row: its share of the budget, the first and least
    # share of a variable's value that its descent moves by, and the weight of a row that the
    # start met against one it missed
    variable settle_share 0.34
    variable settle_steps {0.2 0.02}
    variable kept_weight 10.0

    # Evaluations that held VCE at their own corners and are measured at every corner when no
    # sizing measured there holds it
    variable vce_tries 3

    # Stage a: Q1 emitter sizes and sink currents, as factors of the start's sink width
    variable q1_nx {2 3 4 6}
    variable sink_factors {1.0 1.5 2.0}
    variable noise_margin 0.2

    # Stage c: unit counts above the start's, tried in turn
    variable unit_steps {0 2 4}

    # Stage b: RLB lengths as factors of the start's, with RLA held or shortened by as much
    variable rlb_factors {0.8 1.0 1.25 1.5 1.8}

    # Stage d: discrete shapes of Q2 as {units nx}, besides the start's own, and the continuous
    # variables of the simplex
    variable q2_shapes {{4 2} {4 3} {6 2} {3 9} {5 5}}
    variable tuned {rla.l rlb.l rf1.l rf2.l cb.w re.l}
    variable bypass {w 20u l 20u}

    # Devices that a choice adds, at their first size
    variable added {cn {w 4u l 4u} mp {w 10u l 0.5u ng 2} mpref {w 10u l 0.5u ng 2} pair {nx 1} mpair {w 10u l 0.5u ng 2}}
    variable grid_um 0.01

    # Corners that the stages' plans name
    variable stage_corners {slow_hot fast_hot slow_cold typical_cold}

    # Counts that the kit can draw, by the variable's field: npn13G2 takes Nx from 1 to 10
    variable count_ranges {nx {1 10} units {1 ""} ng {1 ""}}

    # Seconds between the progress lines of a batch
    variable tick_seconds 5

    variable state
}

# Options

proc ::lewtrim::size {args} {
    set root $::lewtrim::run::root
    set usage [::lewtrim::usage::line size]
    set options [dict create spec [file join $root specs darlington_amp_tail.tcl] \
        out [file join $root build size sizing.tcl] start "" wiring "" budget 200 jobs cores undrawn 0]
    set given 0
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --out - --start - --wiring - --budget - --jobs {
                if {[llength $args] == 0} {
                    error "$option needs a value ($usage)"
                }
                set args [lassign $args value]
                dict set options [string range $option 2 end] $value
            }
            --undrawn {
                dict set options undrawn 1
            }
            default {
                if {[string match -* $option] || $given} {
                    error "unexpected argument '$option' ($usage)"
                }
                dict set options spec $option
                set given 1
            }
        }
    }
    set budget [dict get $options budget]
    if {![string is integer -strict $budget] || $budget < 1} {
        error "--budget needs a whole number of at least 1, not '$budget'"
    }
    if {[dict get $options jobs] ne "cores"} {
        ::lewtrim::usage::jobs [dict get $options jobs]
    }
    ::lewtrim::usage::out_file --out [dict get $options out]
    foreach name {spec start wiring} {
        if {[dict get $options $name] ne ""} {
            ::lewtrim::usage::in_file [dict get $options $name]
        }
    }
    ::lewtrim::size::search $options
}

# Block spec

# The block spec's structure and variables, each variable checked for its kind and range. The
# range of a device's w or l is written with units and given back in um, as the search works.
proc ::lewtrim::size::block_spec {path} {
    variable count_ranges
    set spec [::lewtrim::result::load $path {variables variable}]
    foreach key {block limits variables} {
        if {![dict exists $spec $key]} {
            error "$path has no $key"
        }
    }
    if {[catch {dict size [dict get $spec variables]}]} {
        error "$path: variables is not a list of names and ranges"
    }
    dict for {name range} [dict get $spec variables] {
        set kind [lindex $range 0]
        switch -- $kind {
            integer - real {
                if {[llength $range] != 3} {
                    error "$path: $name needs {$kind LEAST MOST}, not {$range}"
                }
                if {[regexp {\.(w|l)$} $name]} {
                    if {[catch {::lewtrim::result::size_range $name $range} microns]} {
                        error "$path: $microns"
                    }
                    dict set spec variables $name $microns
                    continue
                }
                lassign $range kind low high
                set test [expr {$kind eq "integer" ? "integer" : "double"}]
                if {![string is $test -strict $low] || ![string is $test -strict $high] || $low > $high || $low <= 0} {
                    error "$path: $name has no positive range from least to most: {$range}"
                }
                set field [lindex [split $name .] end]
                if {[dict exists $count_ranges $field]} {
                    lassign [dict get $count_ranges $field] least most
                    if {$kind ne "integer"} {
                        error "$path: $name is a count, so its kind must be integer, not $kind"
                    }
                    if {$low < $least || ($most ne "" && $high > $most)} {
                        error "$path: $name range {$range} is outside the kit's $field of $least to [expr {$most eq "" ? "any" : $most}]"
                    }
                }
            }
            choice {
                if {[llength $range] != 2 || [llength [lindex $range 1]] == 0} {
                    error "$path: $name needs {choice {VALUES}}, not {$range}"
                }
            }
            default {
                error "$path: $name is of unknown kind '$kind'"
            }
        }
    }
    return $spec
}

# Wiring table: {nets {NET fF ...} resistance {INSTANCE.NET ohm ... link.NET.A.B ohm ...}}, where a
# link joins two points of a net, each an instance's terminal or main, the net's own node. Older
# tables give trunk.NET instead of links. A table without the resistance section gives none. When a
# sizing result is given, a trial netlist of it checks that every entry names a net or terminal of
# the block.
proc ::lewtrim::size::wiring {path block {result ""}} {
    set table [::lewtrim::result::load $path]
    if {![dict exists $table block] || [dict get $table block] ne $block} {
        error "$path is no wiring table of $block"
    }
    if {![dict exists $table nets] || [catch {dict size [dict get $table nets]}]} {
        error "$path has no nets"
    }
    set total 0.0
    dict for {net femto} [dict get $table nets] {
        if {![string is double -strict $femto] || !($femto >= 0 && $femto < Inf)} {
            error "$path: capacitance of $net is no number of fF: $femto"
        }
        set total [expr {$total + $femto}]
    }
    if {$total == 0} {
        error "$path: every net reads 0 fF, as a table of a netlist without extraction would"
    }

    set resistance {}
    if {[dict exists $table resistance]} {
        set resistance [dict get $table resistance]
        if {[catch {dict size $resistance}]} {
            error "$path: resistance is not a list of terminals and ohms"
        }
    }
    set linked {}
    set pairs {}
    dict for {key ohm} $resistance {
        if {[string match link.* $key]} {
            if {![regexp {^link\.([a-z]\w*)\.(main|X\w+)\.(main|X\w+)$} $key -> net first second] || $first eq $second} {
                error "$path: resistance key $key is not link.NET.A.B with A and B two of main and the instances"
            }
            if {$net in {vdd vss}} {
                error "$path: resistance of $key is on a supply, where the sizer inserts only the vdd paths of RLA and RREF"
            }
            if {![string is double -strict $ohm] || !($ohm > 0 && $ohm < Inf)} {
                error "$path: resistance of $key is no number of ohms above 0: $ohm"
            }
            set pair [lsort [list $first $second]]
            if {[dict exists $pairs $net $pair]} {
                error "$path: $key joins the same points as [dict get $pairs $net $pair]"
            }
            dict set pairs $net $pair $key
            dict set linked $net 1
            continue
        }
        if {[regexp {^trunk\.([a-z]\w*)$} $key -> net]} {
            if {$net in {vdd vss}} {
                error "$path: resistance of $key is on a supply, where the sizer inserts only the vdd paths of RLA and RREF"
            }
            if {![string is double -strict $ohm] || !($ohm >= 0 && $ohm < Inf)} {
                error "$path: resistance of $key is no number of ohms: $ohm"
            }
            continue
        }
        if {![regexp {^X\w+\.([a-z]\w*)$} $key -> net]} {
            error "$path: resistance key $key is not INSTANCE.NET, link.NET.A.B or trunk.NET"
        }
        if {$net eq "vss" || ($net eq "vdd" && ![regexp {^X(RLA[PN]|RREF)\.} $key])} {
            error "$path: resistance of $key is on a supply, where the sizer inserts only the vdd paths of RLA and RREF"
        }
        if {![string is double -strict $ohm] || !($ohm >= 0 && $ohm < Inf)} {
            error "$path: resistance of $key is no number of ohms: $ohm"
        }
    }

    # A net's links stand for all of its wiring, so no other entry may add to it.
    dict for {key ohm} $resistance {
        if {[regexp {^(?:trunk|X\w+)\.([a-z]\w*)$} $key -> net] && [dict exists $linked $net]} {
            error "$path: resistance of $key is on $net, which the links of $net already wire"
        }
    }
    set wiring [dict create nets [dict get $table nets] resistance $resistance]
    if {$result ne ""} {
        if {[catch {netlist $result $wiring ""} message]} {
            error "$path: $message"
        }
    }
    return $wiring
}

# Kind of a table key, without its unit numbers (e2p_3 is e2p, XREP_3.e2p_3 is XREP.e2p)
proc ::lewtrim::size::kind {key} {
    return [regsub -all {_\d+(?=\.|$)} $key ""]
}

# Value of a candidate's net or terminal from the wiring table, or "" when the table has none of
# its kind. A unit that the table lacks takes the mean of the table's units of its kind. Between
# one emitter net per half and one per unit, a capacitance is shared out or summed, and a
# resistance is scaled by the count or combined in parallel, as the units are in parallel.
proc ::lewtrim::size::table_value {table key count quantity} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    set kind [kind $key]
    set values {}
    dict for {entry value} $table {
        if {$entry ne $kind && [kind $entry] eq $kind} {
            lappend values $value
        }
    }
    if {$key ne $kind} {
        if {[llength $values] > 0} {
            return [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
        }
        if {[dict exists $table $kind]} {
            set value [dict get $table $kind]
            return [expr {$quantity eq "capacitance" ? $value / $count : $value * $count}]
        }
        return ""
    }
    if {[llength $values] == 0} {
        return ""
    }
    if {$quantity eq "capacitance"} {
        return [::tcl::mathop::+ {*}$values]
    }
    foreach value $values {
        if {$value == 0} {
            return 0.0
        }
    }
    return [expr {1.0 / [::tcl::mathop::+ {*}[lmap value $values {expr {1.0 / $value}}]]}]
}

# Values of a candidate's keys from one section of the wiring table; every entry of the table
# must be of a kind that the candidate has
proc ::lewtrim::size::table_values {table keys quantity what} {
    set counts {}
    foreach key $keys {
        dict incr counts [kind $key]
    }
    foreach entry [dict keys $table] {
        if {![dict exists $counts [kind $entry]]} {
            error "wiring $what $entry is no [expr {$quantity eq "capacitance" ? "net" : "terminal"}] of the block"
        }
    }
    set result {}
    foreach key $keys {
        set value [table_value $table $key [dict get $counts [kind $key]] $quantity]
        if {$value ne ""} {
            dict set result $key $value
        }
    }
    return $result
}

# Binding rows

# Rows of the locked limits that the benches measure, without the stretch rows
proc ::lewtrim::size::binding_rows {spec} {
    variable benches
    set rows {}
    foreach row [dict get $spec spec] {
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            continue
        }
        if {![dict exists $row figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
            error "row [dict get $row name] has no figure of the form bench.name"
        }
        if {$bench ni $benches} {
            continue
        }
        set bounded 0
        foreach bound {min max} {
            if {[dict exists $row $bound]} {
                if {![string is double -strict [dict get $row $bound]]} {
                    error "row [dict get $row name]: $bound is no number"
                }
                incr bounded
            }
        }
        if {$bounded != 1} {
            error "row [dict get $row name] needs one of min and max"
        }
        if {![dict exists $row unit]} {
            error "row [dict get $row name] has no unit"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "the limits hold no row of the benches $benches"
    }
    return $rows
}

# The untrimmed offset row, a sigma over samples, which sets the unit counts
proc ::lewtrim::size::offset_row {spec} {
    set row [::lewtrim::spec::row $spec offset_untrimmed_sigma]
    foreach key {figure max unit samples statistic} {
        if {![dict exists $row $key]} {
            error "row offset_untrimmed_sigma has no $key"
        }
    }
    if {[dict get $row statistic] ne "sigma" || ![string is integer -strict [dict get $row samples]] ||
            [dict get $row samples] < 2 || ![string is double -strict [dict get $row max]]} {
        error "row offset_untrimmed_sigma is no sigma over two samples or more with a max"
    }
    return $row
}

# Every corner that a row or a stage names must be one of the limits, because a row measured at
# no corner is found out only when it is scored.
proc ::lewtrim::size::check_corners {rows corners} {
    variable stage_corners
    foreach row $rows {
        if {![dict exists $row corners]} {
            continue
        }
        foreach corner [dict get $row corners] {
            if {![dict exists $corners $corner]} {
                error "row [dict get $row name] names corner $corner, which the limits do not define"
            }
        }
    }
    foreach corner $stage_corners {
        if {![dict exists $corners $corner]} {
            error "the stages of the search need corner $corner, which the limits do not define"
        }
    }
}

proc ::lewtrim::size::find_row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row named $name"
}

# Decision rules

# Guard band of a hard row, in units of its scale
proc ::lewtrim::size::guard_of {name} {
    variable guard
    variable guards
    return [expr {[dict exists $guards $name] ? [dict get $guards $name] : $guard}]
}

# A row as the search holds it: a reserve taken off its limit, or a floor under it
proc ::lewtrim::size::searched {row} {
    variable reserves
    variable floors
    set name [dict get $row name]
    lassign [limit $row] bound value
    if {[dict exists $reserves $name]} {
        set value [expr {$bound eq "max" ? $value - [dict get $reserves $name] : $value + [dict get $reserves $name]}]
    }
    if {[dict exists $floors $name]} {
        set floor [dict get $floors $name]
        set value [expr {$bound eq "max" ? min($value, $floor) : max($value, $floor)}]
    }
    if {$value != [lindex [limit $row] 1]} {
        dict set row locked [lindex [limit $row] 1]
        dict set row $bound $value
    }
    return $row
}

proc ::lewtrim::size::limit {row} {
    if {[dict exists $row max]} {
        return [list max [dict get $row max]]
    }
    return [list min [dict get $row min]]
}

# Margin of a figure inside its limit, in units of its scale; negative outside
proc ::lewtrim::size::margin {row value} {
    variable scales
    set unit [dict get $row unit]
    if {![dict exists $scales $unit]} {
        error "no margin scale for unit $unit of row [dict get $row name]"
    }
    lassign [limit $row] bound limit
    set inside [expr {$bound eq "max" ? $limit - $value : $value - $limit}]
    return [expr {$inside / [dict get $scales $unit]}]
}

# Worst corner of a row's figure over figures {corner {bench.figure value ...}}, as {corner value};
# empty when no corner measured it
proc ::lewtrim::size::worst {row figures} {
    set figure [dict get $row figure]
    lassign [limit $row] bound
    set worst {}
    dict for {corner values} $figures {
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        if {![dict exists $values $figure]} {
            continue
        }
        set value [dict get $values $figure]
        if {$worst eq "" || ($bound eq "max" && $value > [lindex $worst 1]) ||
                ($bound eq "min" && $value < [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# Verdict on every row: pass only when each row was measured and met at each corner run
proc ::lewtrim::size::verdict {rows figures} {
    set pass 1
    set lines {}
    foreach row $rows {
        lassign [limit $row] bound limit
        set worst [worst $row $figures]
        if {$worst eq ""} {
            set pass 0
            lappend lines [dict create name [dict get $row name] corner "" value "" bound $bound limit $limit met 0]
            continue
        }
        lassign $worst corner value
        set met [expr {[margin $row $value] >= 0}]
        if {!$met} {
            set pass 0
        }
        lappend lines [dict create name [dict get $row name] corner $corner value $value bound $bound limit $limit met $met]
    }
    return [dict create pass $pass rows $lines]
}

# Score to maximise: the least normalised margin of the soft rows, less the shortfalls of the
# others, so that a row that cannot be met does not hold the others where they are. A hard row
# inside its guard band (or inside the start's own margin, where held gives a smaller one) or
# outside its limit scores below any feasible candidate and keeps a slope towards the limit, so a
# simplex can climb back.
proc ::lewtrim::size::score {rows figures soft hard {failed 0} {held {}}} {
    variable failed_score
    variable shortfall_weight
    variable guard
    if {$failed} {
        return $failed_score
    }
    set excess 0.0
    foreach name $hard {
        set row [find_row $rows $name]
        set worst [worst $row $figures]
        set required [expr {[dict exists $held $name] ? [dict get $held $name] : [guard_of $name]}]
        if {$worst ne ""} {
            set excess [expr {$excess + max(0.0, $required - [margin $row [lindex $worst 1]])}]
        }
    }
    if {$excess > 0} {
        return [expr {-100.0 - $excess}]
    }
    set margins {}
    foreach name $soft {
        set worst [worst [find_row $rows $name] $figures]
        if {$worst eq ""} {
            error "row $name was not measured"
        }
        lappend margins [margin [find_row $rows $name] [lindex $worst 1]]
    }
    if {[llength $margins] == 0} {
        error "no row to score"
    }
    set margins [lsort -real $margins]
    set others 0.0
    foreach value [lrange $margins 1 end] {
        set others [expr {$others + min(0.0, $value)}]
    }
    return [expr {[lindex $margins 0] + $shortfall_weight * $others}]
}

# Score of the first phase, which settles every row that can be met before any is traded: the
# sum of the normalised shortfalls of every row measured, less, a hard row counting from its guard
# band. A row that is met adds nothing, so a candidate gains only by closing a row that is short.
# A row that the start met (kept, name -> margin it must keep) counts its loss many times over,
# so that it is given up only where no candidate closes the short rows without it.
proc ::lewtrim::size::settle_score {rows figures {failed 0} {kept {}}} {
    variable failed_score
    variable hard_rows
    variable guard
    variable kept_weight
    if {$failed} {
        return $failed_score
    }
    set total 0.0
    foreach row $rows {
        set name [dict get $row name]
        set worst [worst $row $figures]
        if {$worst eq ""} {
            continue
        }
        set weight 1.0
        set required [expr {$name in $hard_rows ? [guard_of $name] : 0.0}]
        if {[dict exists $kept $name]} {
            set weight $kept_weight
            set required [dict get $kept $name]
        }
        set total [expr {$total + $weight * max(0.0, $required - [margin $row [lindex $worst 1]])}]
    }
    return [expr {0.0 - $total}]
}

# Score of a record under the scoring of the phase the search is in
proc ::lewtrim::size::record_score {record soft} {
    variable state
    variable hard_rows
    set failed [expr {[dict get $record status] ne "ok"}]
    if {[dict exists $state phase] && [dict get $state phase] eq "settle"} {
        return [settle_score [dict get $state rows] [dict get $record figures] $failed [dict get $state kept]]
    }
    set hard [expr {[dict exists $state hard] ? [dict get $state hard] : $hard_rows}]
    set held [expr {[dict exists $state held] ? [dict get $state held] : {}}]
    return [score [dict get $state rows] [dict get $record figures] $soft $hard $failed $held]
}

# Rows that a record misses at the corners it ran, by name
proc ::lewtrim::size::missed_rows {rows figures} {
    set missed {}
    foreach line [dict get [verdict $rows $figures] rows] {
        if {[dict get $line value] ne "" && ![dict get $line met]} {
            lappend missed [dict get $line name]
        }
    }
    return $missed
}

# Candidates

proc ::lewtrim::size::field {name} {
    if {![regexp {^(\w+)\.(\w+)$} $name -> device part]} {
        return [list $name]
    }
    return [list $device $part]
}

# A variable's value in a sizing result; lengths in um
proc ::lewtrim::size::get {result name} {
    set value [dict get $result {*}[field $name]]
    if {$name in {re_bypass diode cn mp pair}} {
        return [expr {$value eq "none" ? "none" : [dict get {re_bypass cap diode npn cn cap mp pmos pair npn} $name]}]
    }
    if {[regexp {\.(w|l)$} $name]} {
        return [expr {[::lewtrim::spice::number $value] * 1e6}]
    }
    return $value
}

proc ::lewtrim::size::put {result name value} {
    variable bypass
    variable grid_um
    variable added
    switch -- $name {
        re_bypass {
            return [dict replace $result re_bypass [expr {$value eq "none" ? "none" : $bypass}]]
        }
        cn {
            if {$value eq "none"} {
                return [dict replace $result cn none]
            }
            if {[dict get $result cn] eq "none"} {
                return [dict replace $result cn [dict get $added cn]]
            }
            return $result
        }
        mp {
            if {$value eq "none"} {
                return [dict replace $result mp none mpref none]
            }
            if {[dict get $result mp] eq "none"} {
                return [dict replace $result mp [dict get $added mp] mpref [dict get $added mpref]]
            }
            return $result
        }
        pair {
            if {$value eq "none"} {
                return [dict replace $result pair none mpair none]
            }
            if {[dict get $result pair] eq "none"} {
                return [dict replace $result pair [dict get $added pair] mpair [dict get $added mpair]]
            }
            return $result
        }
        mpair.w {
            # The pair's sink keeps its finger width, so its current follows its total width
            set finger [expr {[get $result mpair.w] / [get $result mpair.ng]}]
            set fingers [expr {max(1, int(round($value / $finger)))}]
            dict set result mpair ng $fingers
        }
        diode {
            # One diode carries all of Q2's current, so it is given Q2's whole emitter count.
            set count [expr {min(10, [dict get $result q2 units] * [dict get $result q2 nx])}]
            return [dict replace $result diode [expr {$value eq "none" ? "none" : [list nx $count]}]]
        }
    }
    if {[regexp {\.(w|l)$} $name]} {
        set value [format %gu [expr {round($value / $grid_um) * $grid_um}]]
    }

    # A load resistor's width is its current-density lever, so its length follows in proportion
    # and the resistance stays where the length variable set it
    if {$name in {rla.w rlb.w}} {
        lassign [field $name] key
        set before [get $result $key.w]
        set length [expr {[get $result $key.l] * [::lewtrim::spice::number $value] * 1e6 / $before}]
        dict set result $key l [format %gu [expr {round($length / $grid_um) * $grid_um}]]
    }
    dict set result {*}[field $name] $value
    return $result
}

# A value brought into a variable's range
proc ::lewtrim::size::clamp {variables name value} {
    lassign [dict get $variables $name] kind low high
    set value [expr {min(max($value, $low), $high)}]
    if {$kind eq "integer"} {
        return [expr {int(round($value))}]
    }
    return $value
}

# The layouts draw both forms without the RE bypass and the tracking diode, and the tail form
# without the pmos sources and the output pair
proc ::lewtrim::size::drawable {result} {
    expr {[dict get $result re_bypass] eq "none" && [dict get $result diode] eq "none" &&
          ([dict get $result bias] eq "self" || ([dict get $result mp] eq "none" && [dict get $result pair] eq "none"))}
}

# A field of an optional device of the tail form that the result leaves out
proc ::lewtrim::size::optional_none {result name} {
    lassign [field $name] device part
    expr {$device in {cn mp mpref pair mpair} && [dict exists $result $device] && [dict get $result $device] eq "none"}
}

# A variable that the result holds: a field of an optional device that is none is not held
proc ::lewtrim::size::held {result name} {
    lassign [field $name] device part
    if {$part eq ""} {
        return [dict exists $result $device]
    }
    expr {[dict exists $result $device] && [dict get $result $device] ne "none" && [dict exists $result $device $part]}
}

# The sink's fingers keep the start's width, so its current follows its total width.
proc ::lewtrim::size::sink {result variables start width} {
    set finger [expr {[get $start mb.w] / [get $start mb.ng]}]
    set result [put $result mb.w [clamp $variables mb.w $width]]
    return [put $result mb.ng [clamp $variables mb.ng [expr {[get $result mb.w] / $finger}]]]
}

# Variables of a candidate that differ from the start, for the log
proc ::lewtrim::size::changes {result} {
    variable state
    set start [dict get $state start]
    set words {}
    foreach name [dict keys [dict get $state variables]] {
        set value [expr {[held $result $name] ? [dict get $result {*}[field $name]] : "none"}]
        set before [expr {[held $start $name] ? [dict get $start {*}[field $name]] : "none"}]
        if {$value ne $before} {
            lappend words $name=[expr {[llength $value] > 1 ? "{$value}" : $value}]
        }
    }
    if {[llength $words] == 0} {
        return "start"
    }
    return [join $words]
}

# Evaluation

# The block's netlist with the wiring of the last extraction: each net's capacitance to ground,
# and each terminal's series wire resistance, which moves the terminal onto a node of its own
# (outp_w_XRLBP behind Rwire_XRLBP_outp). On a net with links, each terminal that a link names
# moves onto such a node and one resistor a link joins the points (Rlink_tp_main_XRLBP from tp to
# tp_w_XRLBP). The block's own netlist file never carries these.
proc ::lewtrim::size::netlist {result wiring source} {
    set wiring [form_wiring $result $wiring]
    set text [::lewtrim::write::spice $result $source]
    set nets {}
    set terminals {}
    set models {}
    set places {}
    foreach instance [::lewtrim::write::instances $text] {
        set name [dict get $instance name]
        dict set models $name [dict get $instance model]
        foreach node [lsort -unique [dict get $instance nodes]] {
            dict set nets $node 1
            dict set places $name $node 1
            if {$node ni {vdd vss} || [dict get $instance model] eq "rppd"} {
                lappend terminals $name.$node
            }
        }
    }
    set capacitance [table_values [dict get $wiring nets] [dict keys $nets] capacitance net]
    set trunks {}
    set links {}
    set own {}
    dict for {key ohm} [dict get $wiring resistance] {
        if {[regexp {^trunk\.(\w+)$} $key -> net]} {
            if {![dict exists $nets $net]} {
                error "wiring resistance $key is on no net of the block"
            }
            dict set trunks $net $ohm
        } elseif {[regexp {^link\.(\w+)\.(\w+)\.(\w+)$} $key -> net first second]} {
            if {![dict exists $nets $net]} {
                error "wiring resistance $key is on no net of the block"
            }
            dict set links $key [list $net $first $second $ohm]
        } else {
            dict set own $key $ohm
        }
    }

    # A terminal of an instance that the candidate has on other nets, such as CB moved across
    # RF2, has no wiring of its own in the table, so its entry is dropped, and so is every link
    # that names it.
    set instances [lsort -unique [lmap terminal $terminals {lindex [split $terminal .] 0}]]
    dict for {key ohm} $own {
        set instance [lindex [split $key .] 0]
        if {$instance in $instances && [kind $key] ni [lmap terminal $terminals {kind $terminal}]} {
            dict unset own $key
        }
    }
    dict for {key link} $links {
        lassign $link net first second
        foreach point [list $first $second] {
            if {$point eq "main"} {
                continue
            }
            if {![dict exists $models $point]} {
                error "wiring resistance $key names $point, which is no instance of the block"
            }
            if {[dict get $models $point] eq "npn13G2"} {
                error "wiring resistance $key names $point, an npn13G2, whose terminals stay on the main node"
            }
            if {![dict exists $places $point $net]} {
                dict unset links $key
                break
            }
        }
    }
    set points {}
    dict for {key link} $links {
        lassign $link net first second
        foreach point [list $first $second] {
            if {$point ne "main"} {
                dict set points $net $point 1
            }
        }
    }
    set resistance [table_values $own $terminals resistance resistance]

    # Split terminals
    set lines {}
    set added {}
    foreach line [split [string trimright $text \n] \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {![regexp -nocase {^x} $name]} {
            lappend lines $line
            continue
        }
        set instance [lindex [::lewtrim::write::instances $line] 0]
        set count [llength [dict get $instance nodes]]
        set nodes [lrange $words 1 $count]
        foreach net [lsort -unique $nodes] {
            if {[dict exists $points $net $name]} {
                set nodes [lmap node $nodes {expr {$node eq $net ? "${net}_w_$name" : $node}}]
                continue
            }
            set from $net
            if {[dict exists $trunks $net] && [dict get $instance model] ne "npn13G2"} {
                set from ${net}_trunk
                set nodes [lmap node $nodes {expr {$node eq $net ? $from : $node}}]
            }
            if {![dict exists $resistance $name.$net] || [dict get $resistance $name.$net] <= 0} {
                continue
            }
            set split ${net}_w_$name
            set nodes [lmap node $nodes {expr {$node eq $from ? $split : $node}}]
            lappend added [format "Rwire_%s_%s %s %s %.4g" $name $net $from $split [dict get $resistance $name.$net]]
        }
        if {$nodes ne [lrange $words 1 $count]} {
            set line [join [concat [list $name] $nodes [lrange $words [expr {$count + 1}] end]]]
        }
        lappend lines $line
    }

    dict for {net ohm} $trunks {
        lappend added [format "Rtrunk_%s %s %s_trunk %.4g" $net $net $net [expr {max($ohm, 1e-3)}]]
    }
    dict for {key link} $links {
        lassign $link net first second ohm
        set ends [lmap point [list $first $second] {expr {$point eq "main" ? $net : "${net}_w_$point"}}]
        lappend added [format "Rlink_%s_%s_%s %s %s %.4g" $net $first $second {*}$ends $ohm]
    }
    if {[llength $added] > 0} {
        set added [linsert $added 0 "* wiring resistance"]
    }
    lappend added "* wiring capacitance"
    dict for {net femto} $capacitance {
        lappend added "Cwire_$net $net vss [format %.4g $femto]f"
    }
    set end [lsearch -regexp $lines {^\s*\.ends}]
    return "[join [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]] \n]\n"
}

# The wiring table of the self-biased layout for a candidate of the tail form: the mirror gate line
# runs where nbias ran, so nbias stands for ibias, and RREF's supply path is dropped. The tail
# node, the tail sink, CN and the pmos sources have no layout yet, so they get no wiring.
proc ::lewtrim::size::form_wiring {result wiring} {
    if {[dict get $result bias] ne "tail"} {
        return $wiring
    }
    set nets [dict get $wiring nets]
    if {[dict exists $nets nbias]} {
        dict set nets ibias [dict get $nets nbias]
        dict unset nets nbias
    }
    set resistance [dict remove [dict get $wiring resistance] XRREF.vdd]
    return [dict create nets $nets resistance $resistance]
}

# Runs the jobs {folder deck} and returns for each {status log}, where a failed run's log is its
# reason. A failed run fails only its own job, so one candidate's broken deck does not stop the
# others of its batch.
proc ::lewtrim::size::simulate {jobs limit} {
    set outcomes {}
    foreach outcome [::lewtrim::run::outcomes $jobs $limit ::lewtrim::size::tick] {
        if {[dict get $outcome status] eq "ok"} {
            lappend outcomes [list ok [dict get $outcome log]]
        } else {
            lappend outcomes [list failed "[dict get $outcome reason] in [dict get $outcome folder]"]
        }
    }
    return $outcomes
}

# A row's figure must be one that its bench prints or that the search derives, so that a row that
# names another is refused before any run
proc ::lewtrim::size::printed_figure {row bodies} {
    variable derived
    set figure [dict get $row figure]
    if {$figure in $derived} {
        return
    }
    regexp {^(\w+)\.(\w+)$} $figure -> bench name
    if {![dict exists $bodies $bench]} {
        error "row [dict get $row name]: no bench of the search is named $bench"
    }
    foreach line [split [dict get $bodies $bench] \n] {
        if {[regexp {^\s*print\s+(.*)$} $line -> words] && $name in $words} {
            return
        }
    }
    error "row [dict get $row name]: benches/$bench.sp prints no $name"
}

# Figures that each bench must print for the rows
proc ::lewtrim::size::wanted {rows bench} {
    set names {}
    foreach row $rows {
        if {[regexp "^$bench\\.(\\w+)\$" [dict get $row figure] -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Counts one more evaluation against the budget, and gives its id, run folder and cell netlist path
proc ::lewtrim::size::next_evaluation {} {
    variable state
    if {[dict get $state count] >= [dict get $state budget]} {
        return -code error -errorcode {LEWTRIM SIZE BUDGET} "the budget of [dict get $state budget] evaluations is spent"
    }
    dict incr state count
    set id [format e%04d [dict get $state count]]
    set folder [::lewtrim::run::folder [dict get $state group] $id]
    return [list $id $folder [file join $folder [dict get $state block].spice]]
}

# Evaluates candidates in one batch, each under plan {bench {corner ...}}, and returns their
# records. Evaluations already made are taken from the cache and not counted again.
proc ::lewtrim::size::evaluate {stage candidates plan soft} {
    variable state
    variable hard_rows
    variable nominal_only
    dict set state stage $stage
    set records {}
    set jobs {}
    set fresh {}
    foreach result $candidates {
        set key [list $result $plan]
        if {[dict exists $state cache $key]} {
            set record [dict get $state cache $key]
            dict set record score [record_score $record $soft]
            lappend records $record
            continue
        }
        lassign [next_evaluation] id folder cell
        set record [dict create id $id stage $stage result $result status ok reason "" figures {} jobs {}]
        if {[catch {
            ::lewtrim::run::write $cell [netlist $result [dict get $state wiring] $id]
            set scales [::lewtrim::bench::scales $cell]
            dict set record scales $scales
        } message]} {
            dict set record status failed
            dict set record reason $message
        } else {
            dict for {bench corners} $plan {
                set bench_scales [expr {$bench in $nominal_only ? 1 : $scales}]
                foreach corner $corners {
                    foreach scale $bench_scales {
                        set name ${bench}_$corner[expr {[llength $scales] > 1 ? "_ibias$scale" : ""}]
                        set job_folder [::lewtrim::run::folder [dict get $state group]/$id $name]
                        set deck [::lewtrim::bench::deck "$id $bench at $corner, ibias scale $scale" \
                            [dict get $state corners $corner] $cell [dict get $state bodies $bench] "" $scale]
                        lappend jobs [list $job_folder $deck]
                        dict lappend record jobs [list [llength $jobs] $bench $corner $scale]
                    }
                }
            }
        }
        lappend records $record
        lappend fresh [expr {[llength $records] - 1}]
    }

    set outcomes [expr {[llength $jobs] > 0 ? [simulate $jobs [dict get $state jobs]] : {}}]
    foreach index $fresh {
        set record [lindex $records $index]
        set by_scale {}
        foreach job [dict get $record jobs] {
            lassign $job number bench corner scale
            lassign [lindex $outcomes [expr {$number - 1}]] status log
            set where "$bench at $corner[expr {[llength [dict get $record scales]] > 1 ? ", ibias scale $scale" : ""}]"
            if {$status ne "ok"} {
                dict set record status failed
                dict set record reason "$where: $log"
                continue
            }
            if {[catch {figures $log [dict get $state rows] $bench} values]} {
                dict set record status failed
                dict set record reason "$where: $values"
                continue
            }
            if {$bench eq "dc" && [catch {neutralisation [dict get $record result] $corner $values} ratio]} {
                dict set record status failed
                dict set record reason "$where: $ratio"
                continue
            }
            if {$bench eq "dc" && [catch {rppd_use [dict get $record result] $values} use]} {
                dict set record status failed
                dict set record reason "$where: $use"
                continue
            }
            if {$bench eq "dc"} {
                dict set values dc.cn_over_cbc $ratio
                dict set values dc.rppd_use $use
            }
            dict for {name value} $values {
                dict set by_scale $corner $scale $name $value
            }
        }
        dict set record figures [::lewtrim::bench::merge_scales [dict get $state rows] $by_scale]
        dict unset record jobs
        dict unset record scales
        dict set record score [record_score $record $soft]
        dict set record drawable [drawable [dict get $record result]]
        dict set state cache [list [dict get $record result] $plan] $record
        log $record
        lset records $index $record
    }
    return $records
}

# CN over the collector-base capacitance of Q2's units in one half at a corner, from the dc
# bench's reading of one unit; 0 without neutralisation
proc ::lewtrim::size::neutralisation {result corner values} {
    variable state
    if {[dict get $result bias] ne "tail" || [dict get $result cn] eq "none"} {
        return 0.0
    }
    if {![dict exists $values dc.cbc_q2_unit_ff]} {
        error "no cbc_q2_unit_ff in the log"
    }
    if {![dict exists $state kits $corner]} {
        dict set state kits $corner [::lewtrim::model::kit [dict get $state corners $corner]]
    }
    set overlap [dict get [::lewtrim::model::npn_card [dict get $state kits $corner] [dict get $result q2 nx]] cbco]
    set cbc [expr {([dict get $values dc.cbc_q2_unit_ff] * 1e-15 + $overlap) * [dict get $result q2 units]}]
    if {!($cbc > 0)} {
        error "Q2's collector-base capacitance is not above zero: $cbc"
    }
    return [expr {[::lewtrim::model::cmim [dict get $state kits $corner] [dict get $result cn]] / $cbc}]
}

# Largest current of an rppd over its limit, from the dc bench's reading of the first unit of Q1
# and Q2 in the p half, the units taken as equal. RLB carries Q2's collectors, RLA adds Q1's
# collectors and the base current that RF1 and RF2 take to the inputs, and RE is one segment a Q2
# unit. The limit is the lesser of the body's and of the single contact row of each head, which
# binds first (0.3 mA a cut at 0.34 um pitch against 1.2 mA a um). The self-biased form's RREF is
# not judged here.
proc ::lewtrim::size::rppd_use {result values} {
    variable rppd_ma_per_um
    foreach name {ic_q1_unit_ma ib_q1_unit_ma ic_q2_unit_ma ie_q2_unit_ma} {
        if {![dict exists $values dc.$name]} {
            error "no $name in the log"
        }
    }
    set q1 [dict get $result q1 units]
    set q2 [dict get $result q2 units]
    set feedback [expr {$q1 * [dict get $values dc.ib_q1_unit_ma]}]
    set output [expr {$q2 * [dict get $values dc.ic_q2_unit_ma]}]
    set currents [dict create \
        rlb $output \
        rla [expr {$output + $q1 * [dict get $values dc.ic_q1_unit_ma] + $feedback}] \
        re [dict get $values dc.ie_q2_unit_ma] \
        rf1 $feedback rf2 $feedback]
    set largest 0.0
    dict for {key current} $currents {
        set width [expr {[::lewtrim::spice::number [dict get $result $key w]] * 1e6}]
        if {$key eq "re"} {
            set width [expr {$width / $q2}]
        }
        set limit [expr {min($rppd_ma_per_um * $width, [::lewtrim::density::limit contact [::lewtrim::density::head_cuts $width]])}]
        set largest [expr {max($largest, abs($current) / $limit)}]
    }
    return $largest
}

# The row figures of one bench's log as {bench.figure value}; a missing or non-finite one is an error
proc ::lewtrim::size::figures {log rows bench} {
    variable levels
    variable derived
    variable probes
    set values [::lewtrim::run::values $log]
    set result {}
    set names {}
    foreach name [wanted $rows $bench] {
        if {"$bench.$name" ni $derived} {
            lappend names $name
        }
    }
    if {[dict exists $levels $bench]} {
        lappend names {*}[dict get $levels $bench]
    }
    if {[dict exists $probes $bench]} {
        foreach line [dict get $probes $bench] {
            if {[regexp {^print (\w+)$} $line -> name]} {
                lappend names $name
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name in the log"
        }
        set value [dict get $values $name]
        if {[regexp -nocase {nan|inf} $value] || abs($value) > 1e30} {
            error "$name is no finite number: $value"
        }
        dict set result $bench.$name $value
    }
    return $result
}

# Evaluation log

proc ::lewtrim::size::log {record} {
    variable state
    set channel [dict get $state log]
    puts $channel [format "%s  stage %s  %-6s  score %9.3f  %s  %s" [dict get $record id] [dict get $record stage] \
        [dict get $record status] [dict get $record score] \
        [expr {[dict get $record drawable] ? "drawable" : "not drawable"}] [changes [dict get $record result]]]
    if {[dict get $record status] ne "ok"} {
        puts $channel "    reason: [dict get $record reason]"
    }
    dict for {corner values} [dict get $record figures] {
        set line [format "    %-13s" $corner]
        foreach figure [dict get $state columns] {
            set width [column_width $figure]
            if {[dict exists $values $figure]} {
                append line [format " %*.3f" $width [dict get $values $figure]]
            } else {
                append line [format " %*s" $width -]
            }
        }
        puts $channel $line
    }
    flush $channel
}

proc ::lewtrim::size::column_width {figure} {
    expr {max(9, [string length [lindex [split $figure .] 1]])}
}

proc ::lewtrim::size::log_header {} {
    variable state
    set line [format "    %-13s" corner]
    foreach figure [dict get $state columns] {
        append line [format " %*s" [column_width $figure] [lindex [split $figure .] 1]]
    }
    return $line
}

# Stages

# The best-scoring record that ran; a failed one is never picked, whatever its score
proc ::lewtrim::size::best {records {only_drawable 0}} {
    set best {}
    foreach record $records {
        if {[dict get $record status] ne "ok" || ($only_drawable && ![dict get $record drawable])} {
            continue
        }
        if {$best eq "" || [dict get $record score] > [dict get $best score]} {
            set best $record
        }
    }
    return $best
}

# A line on the runs of the batch at most every few seconds, because one batch of the offset
# Monte Carlo takes minutes
proc ::lewtrim::size::tick {done total} {
    variable state
    variable tick_seconds
    if {![info exists state] || ![dict exists $state ticked]} {
        return
    }
    set now [clock milliseconds]
    if {$now - [dict get $state ticked] >= 1000 * $tick_seconds} {
        dict set state ticked $now
        puts [format "%s  %4d of %d evaluations  stage %s: %d of %d runs" [elapsed] [dict get $state count] \
            [dict get $state bound] [dict get $state stage] $done $total]
        flush stdout
    }
}

proc ::lewtrim::size::progress {text} {
    variable state
    puts [format "%s  %4d of %d evaluations  %s" [elapsed] [dict get $state count] [dict get $state bound] $text]
    flush stdout
}

proc ::lewtrim::size::elapsed {} {
    variable state
    set seconds [expr {([clock milliseconds] - [dict get $state began]) / 1000}]
    return [format "%2d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

proc ::lewtrim::size::figure_at {record row_name {rows rows}} {
    variable state
    set worst [worst [find_row [dict get $state $rows] $row_name] [dict get $record figures]]
    if {$worst eq ""} {
        return "not run"
    }
    return [format "%.3f at %s" [lindex $worst 1] [lindex $worst 0]]
}

# Stage a: Q1's emitter count and sink current from the noise row at slow_hot. The least sink
# current that meets the row with a margin is taken, then the least emitter count.
proc ::lewtrim::size::stage_noise {result} {
    variable state
    variable q1_nx
    variable sink_factors
    variable noise_margin
    set variables [dict get $state variables]
    set start [dict get $state start]
    set candidates {}
    foreach factor $sink_factors {
        foreach nx [lsort -unique -integer [lmap nx $q1_nx {clamp $variables q1.nx $nx}]] {
            set candidate [put $result q1.nx $nx]
            lappend candidates [sink $candidate $variables $start [expr {[get $start mb.w] * $factor}]]
        }
    }
    set records [evaluate a $candidates {noise slow_hot dc fast_hot} nf_5ghz]

    set row [find_row [dict get $state rows] nf_5ghz]
    set chosen {}
    foreach record $records {
        if {[dict get $record status] eq "ok" && [dict get $record score] >= $noise_margin} {
            set chosen $record
            break
        }
    }
    if {$chosen eq ""} {
        set chosen [best $records]
    }
    if {$chosen eq ""} {
        error "stage a: no evaluation of the noise row ran"
    }
    set picked [dict get $chosen result]
    progress [format "stage a: Q1 nx %s, sink %s/%s, nf %s" [get $picked q1.nx] [dict get $picked mb w] \
        [dict get $picked mb ng] [figure_at $chosen nf_5ghz]]
    return $picked
}

# Stage b: the VCE window. RLB is lengthened or shortened, with RLA held or shortened by the same
# squares so that the total load stays, and the widest window between VCE at the cold corners and
# Q2's VCB at fast_hot is taken.
proc ::lewtrim::size::stage_window {result} {
    variable state
    variable rlb_factors
    set variables [dict get $state variables]
    set candidates {}
    set squares_a [expr {[get $result rla.l] / [get $result rla.w]}]
    set squares_b [expr {[get $result rlb.l] / [get $result rlb.w]}]
    foreach factor $rlb_factors {
        set length [clamp $variables rlb.l [expr {[get $result rlb.l] * $factor}]]
        set candidate [put $result rlb.l $length]
        lappend candidates $candidate
        if {$factor != 1.0} {
            set moved [expr {[get $candidate rlb.l] / [get $candidate rlb.w] - $squares_b}]
            set length_a [clamp $variables rla.l [expr {($squares_a - $moved) * [get $result rla.w]}]]
            lappend candidates [put $candidate rla.l $length_a]
        }
    }
    set records [evaluate b $candidates {dc {slow_cold typical_cold fast_hot}} {vce_max vcb_q2_min}]
    set chosen [best $records]
    if {$chosen eq ""} {
        error "stage b: no evaluation of the VCE window ran"
    }
    set picked [dict get $chosen result]
    progress [format "stage b: RLA l %s, RLB l %s, VCE %s, VCB of Q2 %s, supply %s" \
        [dict get $picked rla l] [dict get $picked rlb l] [figure_at $chosen vce_max] \
        [figure_at $chosen vcb_q2_min] [figure_at $chosen supply_current]]
    return $picked
}

# Stage c: the least unit counts of Q1 and Q2, raised together from the start's until the
# untrimmed offset's sigma over fixed-seed mismatch samples meets its row at every corner. When
# no count in range meets it, the start's counts stay and the miss is reported, because more
# units cost match at 10 GHz.
proc ::lewtrim::size::stage_units {result} {
    variable state
    variable unit_steps
    set row [find_row [dict get $state offset_rows] offset_untrimmed_sigma]
    set variables [dict get $state variables]
    set start_q1 [get $result q1.units]
    set start_q2 [get $result q2.units]
    set records {}
    foreach step $unit_steps {
        set q1 [expr {$start_q1 + $step}]
        set q2 [expr {$start_q2 + $step}]
        if {$q1 > [lindex [dict get $variables q1.units] 2] || $q2 > [lindex [dict get $variables q2.units] 2]} {
            break
        }
        set candidate [put [put $result q1.units $q1] q2.units $q2]
        set record [evaluate_offset $candidate $row]
        lappend records $record
        if {[dict get $record status] eq "ok" && [dict get $record score] >= 0} {
            break
        }
    }
    # The offset row is a stretch row, so a sample that ngspice cannot solve holds the counts
    # where they are and is reported, rather than ending the search.
    set chosen [lindex $records end]
    if {$chosen eq ""} {
        error "stage c: the offset Monte Carlo did not run"
    }
    if {[dict get $chosen status] ne "ok"} {
        progress "stage c: [dict get $chosen id] failed ([dict get $chosen reason]); counts held at $start_q1 and $start_q2"
        return [dict create q1 $start_q1 q2 $start_q2]
    }
    set sigma [figure_at $chosen offset_untrimmed_sigma offset_rows]
    if {[dict get $chosen score] < 0} {
        progress "stage c: offset_in_mv sigma $sigma at [get [dict get $chosen result] q1.units] and [get [dict get $chosen result] q2.units] units misses its max of [dict get $row max]; counts held at $start_q1 and $start_q2"
        set chosen [lindex $records 0]
    } else {
        progress "stage c: Q1 and Q2 of [get [dict get $chosen result] q1.units] units, offset_in_mv sigma $sigma"
    }
    set picked [dict get $chosen result]
    return [dict create q1 [get $picked q1.units] q2 [get $picked q2.units]]
}

# The untrimmed offset of one candidate: each corner's sample sigma of offset_in_mv and
# offset_out_mv over the row's count of samples, each sample a fixed seed with the kit's
# mismatch sections
proc ::lewtrim::size::evaluate_offset {result row} {
    variable state
    dict set state stage c
    lassign [next_evaluation] id folder cell
    ::lewtrim::run::write $cell [netlist $result [dict get $state wiring] $id]
    set samples [dict get $row samples]
    set jobs {}
    dict for {name corner} [dict get $state corners] {
        set models [regsub -all -line {^(\.lib\s+(?:"[^"]*"|\S+)\s+\S+)$} [::lewtrim::spec::models $corner] {\1_mismatch}]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set deck [::lewtrim::bench::deck "$id offset at $name, sample $seed" $corner $cell \
                [dict get $state bodies offset] "$models\n.option seed=$seed\n.param mm_ok=1"]
            lappend jobs [list [::lewtrim::run::folder [dict get $state group]/$id offset_${name}_$seed] $deck]
        }
    }

    set record [dict create id $id stage c result $result status ok reason "" figures {} drawable [drawable $result]]
    set values {}
    foreach job $jobs outcome [simulate $jobs [dict get $state jobs]] {
        lassign $outcome status log
        regexp {offset_(\w+)_\d+$} [lindex $job 0] -> corner
        if {$status ne "ok" || [catch {figures $log [dict get $state offset_rows] offset} figures]} {
            dict set record status failed
            dict set record reason "offset at $corner: [expr {$status ne "ok" ? $log : $figures}]"
            continue
        }
        dict for {name value} $figures {
            dict lappend values $corner $name $value
        }
    }
    if {[dict get $record status] eq "ok"} {
        dict for {corner pairs} $values {
            foreach name [lsort -unique [dict keys $pairs]] {
                set list {}
                foreach {key value} $pairs {
                    if {$key eq $name} {
                        lappend list $value
                    }
                }
                dict set record figures $corner $name [sigma $list]
            }
        }
    }
    set failed [expr {[dict get $record status] ne "ok"}]
    dict set record score [score [dict get $state offset_rows] [dict get $record figures] [list [dict get $row name]] {} $failed]
    log $record
    return $record
}

proc ::lewtrim::size::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples or more"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Stage d: the discrete choices, each evaluated once at the stage-b point
proc ::lewtrim::size::stage_choices {result floor plan soft} {
    variable state
    variable q2_shapes
    set variables [dict get $state variables]
    set shapes {}
    set listed [expr {[dict exists $state q2_shapes] ? [dict get $state q2_shapes] : $q2_shapes}]
    foreach shape [linsert $listed 0 [list [get $result q2.units] [get $result q2.nx]]] {
        lassign $shape units nx
        set units [clamp $variables q2.units [expr {max($units, [dict get $floor q2])}]]
        set nx [clamp $variables q2.nx $nx]
        if {[list $units $nx] ni $shapes} {
            lappend shapes [list $units $nx]
        }
    }
    set candidates {}
    foreach shape $shapes {
        lassign $shape units nx
        set shaped [put [put $result q2.units $units] q2.nx $nx]
        foreach across [choices $variables cb.across] {
            foreach bypass [choices $variables re_bypass] {
                foreach diode [choices $variables diode] {
                    set candidate [put [put [put $shaped cb.across $across] re_bypass $bypass] diode $diode]
                    # The diode takes about a VBE from the load, so RLB starts at its least length.
                    if {$diode ne "none"} {
                        set candidate [put $candidate rlb.l [lindex [dict get $variables rlb.l] 1]]
                    }
                    foreach neutralised [choices $variables cn {none}] {
                        foreach source [choices $variables mp {none}] {
                            foreach pair [choices $variables pair {none}] {
                                set choice $candidate
                                foreach {name value} [list cn $neutralised mp $source pair $pair] {
                                    if {[dict exists $variables $name]} {
                                        set choice [put $choice $name $value]
                                    }
                                }
                                lappend candidates $choice
                            }
                        }
                    }
                }
            }
        }
    }
    return [evaluate d $candidates $plan $soft]
}

# Values of a choice; a choice of the tail form that a block spec leaves out has its default
proc ::lewtrim::size::choices {variables name {default ""}} {
    if {![dict exists $variables $name]} {
        if {$default ne ""} {
            return $default
        }
        error "the block spec has no variable $name"
    }
    return [lindex [dict get $variables $name] 1]
}

# Continuous variables of the simplex: the block spec's own list or the default, without the
# fields of an optional device that the start leaves out
proc ::lewtrim::size::tuned_of {result} {
    variable state
    variable tuned
    set names $tuned
    if {[dict exists $state tuned]} {
        set names [dict get $state tuned]
    }
    set kept {}
    foreach name $names {
        if {[held $result $name]} {
            lappend kept $name
        }
    }
    return $kept
}

# Bounded variables go through a logistic of the logarithm, so every simplex point is in range.
proc ::lewtrim::size::inward {value low high} {
    set fraction [expr {log($value / $low) / log($high / $low)}]
    set fraction [expr {min(max($fraction, 0.02), 0.98)}]
    return [expr {log($fraction / (1.0 - $fraction))}]
}

proc ::lewtrim::size::outward {unbounded low high} {
    set fraction [expr {1.0 / (1.0 + exp(-$unbounded))}]
    return [expr {$low * exp($fraction * log($high / $low))}]
}

proc ::lewtrim::size::objective {args} {
    variable state
    set result [dict get $state simplex base]
    foreach name [dict get $state simplex names] value $args {
        lassign [dict get $state variables $name] kind low high
        set result [put $result $name [outward $value $low $high]]
    }
    set record [lindex [evaluate [dict get $state simplex stage] [list $result] [dict get $state simplex plan] [dict get $state simplex soft]] 0]
    dict set state simplex best [best [list [dict get $state simplex best] $record]]
    return [expr {-[dict get $record score]}]
}

# Stage d: Nelder-Mead on the continuous variables until the budget, less the final run, is spent
proc ::lewtrim::size::stage_simplex {start_record plan soft} {
    variable state
    set result [dict get $start_record result]
    set tuned [tuned_of $result]
    set point {}
    foreach name $tuned {
        if {![dict exists $state variables $name] || [lindex [dict get $state variables $name] 0] ne "real"} {
            error "the block spec has no real variable $name"
        }
        lassign [dict get $state variables $name] kind low high
        lappend point [inward [get $result $name] $low $high]
    }
    dict set state simplex [dict create base $result plan $plan soft $soft best $start_record names $tuned \
        stage [dict get $start_record stage]]
    set budget [dict get $state budget]
    dict set state budget [expr {$budget - 1}]
    set scale [lrepeat [llength $tuned] 0.4]
    if {[catch {::math::optimize::nelderMead ::lewtrim::size::objective $point -scale $scale -ftol 1e-4 -maxiter 100000} message options]} {
        if {[dict get $options -errorcode] ne {LEWTRIM SIZE BUDGET}} {
            dict set state budget $budget
            return -options $options $message
        }
    }
    dict set state budget $budget
    return [dict get $state simplex best]
}

# The whole search

# Reads the inputs and sets up the search state; options as lewtrim size takes them, with the
# evaluation log and the run group beside
# A bench body with lines added before its last .endc
proc ::lewtrim::size::before_endc {body extra} {
    set lines [split $body \n]
    set close [lindex [lsearch -all -regexp $lines {^\s*\.endc\s*$}] end]
    if {$close eq ""} {
        error "a bench body has no .endc"
    }
    return [join [concat [lrange $lines 0 [expr {$close - 1}]] $extra [lrange $lines $close end]] \n]
}

# Our own rows of the block's sign-off configuration that the search holds
proc ::lewtrim::size::own_rows {path} {
    variable own_rows
    set config [::lewtrim::spec::read $path]
    set rows {}
    foreach name $own_rows {
        set found {}
        if {[dict exists $config spec]} {
            foreach row [dict get $config spec] {
                if {[dict get $row name] eq $name} {
                    set found $row
                }
            }
        }
        if {$found eq ""} {
            error "$path has no row $name"
        }
        if {![dict exists $found unit]} {
            dict set found unit ratio
        }
        lappend rows $found
    }
    return $rows
}

proc ::lewtrim::size::prepare {options} {
    variable state
    variable benches
    variable levels
    variable rules
    variable hard_rows
    variable probes
    set root $::lewtrim::run::root

    # Inputs
    set spec_path [file normalize [dict get $options spec]]
    set block_spec [block_spec $spec_path]
    set block [dict get $block_spec block]
    set limits [::lewtrim::spec::read [file join $root [dict get $block_spec limits]]]
    set rows [lmap row [concat [binding_rows $limits] [own_rows [file join $root signoff $block.toml]] $rules] {
        searched $row
    }]
    foreach name $hard_rows {
        find_row $rows $name
    }
    set start_path [dict get $options start]
    if {$start_path eq ""} {
        set start_path [file join $root design $block sizing.tcl]
    }
    set start [::lewtrim::result::sizing $start_path]
    dict for {name range} [dict get $block_spec variables] {
        if {[catch {get $start $name}] && ![optional_none $start $name]} {
            error "variable $name is not in the start sizing $start_path"
        }
    }
    set wiring_path [expr {[dict exists $options wiring] && [dict get $options wiring] ne "" ?
        [dict get $options wiring] : [file join $root design $block wiring.tcl]}]
    set wiring [wiring $wiring_path $block $start]
    set corners {}
    foreach corner [::lewtrim::spec::corners $limits] {
        dict set corners [dict get $corner name] $corner
    }
    set offset_rows [list [offset_row $limits]]
    check_corners [concat $rows $offset_rows] $corners
    set bodies {}
    foreach bench [concat $benches offset] {
        set body [::lewtrim::bench::body [file join $root benches $bench.sp]]
        if {[dict exists $probes $bench]} {
            set body [before_endc $body [dict get $probes $bench]]
        }
        dict set bodies $bench $body
    }
    foreach row [concat $rows $offset_rows] {
        printed_figure $row $bodies
    }
    set columns {}
    foreach row [concat $rows $offset_rows] {
        if {[dict get $row figure] ni $columns} {
            lappend columns [dict get $row figure]
        }
    }
    dict for {bench names} $levels {
        foreach name $names {
            lappend columns $bench.$name
        }
    }

    # Log and run folders
    set group [dict get $options group]
    file delete -force [file join $root build runs $group]
    file mkdir [file dirname [dict get $options log]]
    set channel [open [dict get $options log] w]
    set jobs [dict get $options jobs]
    if {$jobs eq "cores"} {
        set jobs [::lewtrim::run::cores]
    }
    set state [dict create root $root block $block rows $rows variables [dict get $block_spec variables] \
        offset_rows $offset_rows start $start wiring $wiring corners $corners bodies $bodies columns $columns jobs $jobs group $group \
        budget [dict get $options budget] count 0 cache {} log $channel began [clock milliseconds] \
        bound [dict get $options budget] ticked [clock milliseconds] stage start \
        spec_path $spec_path kits {}]
    if {[dict exists $block_spec tuned]} {
        foreach name [dict get $block_spec tuned] {
            if {![dict exists $block_spec variables $name] || [lindex [dict get $block_spec variables $name] 0] ne "real"} {
                error "$spec_path: tuned variable $name is no real variable of the spec"
            }
        }
        dict set state tuned [dict get $block_spec tuned]
    }
    if {[dict exists $block_spec q2_shapes]} {
        foreach shape [dict get $block_spec q2_shapes] {
            if {[llength $shape] != 2 || ![string is integer -strict [lindex $shape 0]] || ![string is integer -strict [lindex $shape 1]]} {
                error "$spec_path: a Q2 shape is not {units nx}: $shape"
            }
        }
        dict set state q2_shapes [dict get $block_spec q2_shapes]
    }
    puts $channel "evaluations of lewtrim size $spec_path from $start_path, each figure the worst of its bench at the corner"
    puts $channel [log_header]
    flush $channel
}

proc ::lewtrim::size::search {options} {
    variable state
    variable q1_nx
    variable sink_factors
    variable rlb_factors
    variable q2_shapes
    variable tuned
    variable unit_steps
    set root $::lewtrim::run::root

    # Budget of the fixed stages
    set variables [dict get [block_spec [dict get $options spec]] variables]
    set block_spec [block_spec [dict get $options spec]]
    set shapes [expr {[dict exists $block_spec q2_shapes] ? [dict get $block_spec q2_shapes] : $q2_shapes}]
    set choice_count [expr {[llength $shapes] + 1}]
    foreach name {cb.across re_bypass diode cn mp pair} {
        set choice_count [expr {$choice_count * [llength [choices $variables $name {none}]]}]
    }
    set simplex_count [llength $tuned]
    if {[dict exists [block_spec [dict get $options spec]] tuned]} {
        set simplex_count [llength [dict get [block_spec [dict get $options spec]] tuned]]
    }
    set fixed [expr {2 + [llength $unit_steps] + [llength $q1_nx] * [llength $sink_factors] + 2 * [llength $rlb_factors] - 1 + $choice_count}]
    set least [expr {$fixed + 2 * ($simplex_count + 1)}]
    if {[dict get $options budget] < $least} {
        error "a budget of [dict get $options budget] evaluations is under the $least that the stages need"
    }

    # The result and its evaluations are written under names of their own and renamed together
    # when the run has finished, so that a failed or interrupted run leaves the last good pair as
    # it was. An interrupted run leaves its evaluations under the .partial name.
    set out [file normalize [dict get $options out]]
    set log_path [file join [file dirname $out] evaluations.txt]
    set partial $log_path.partial
    if {[file exists $partial]} {
        puts "an earlier run that did not finish left $partial, which this run replaces; [file tail $out] and [file tail $log_path] beside it are from the last run that finished"
    }
    prepare [dict merge $options [dict create log $partial group size]]
    dict set state phase_two_need $least
    set code [catch {run_stages $options [dict get $state start]} final details]
    close [dict get $state log]
    if {$code} {
        set kept [expr {[file exists $out] ? "the last good result $out and its evaluations are as they were" : "no result is written"}]
        return -options $details "$final\n$kept; the evaluations of this run are in $partial"
    }

    # Result and summary
    set missed [missed_rows [dict get $state rows] [dict get $final figures]]
    write_result $out.new [dict get $final result] [dict get $state spec_path] $final $missed
    file rename -force $partial $log_path
    file rename -force $out.new $out
    report $final $out $log_path
    if {[llength $missed] > 0} {
        return -code error -errorcode {LEWTRIM SIZE MISSED} "$out is written, but misses [join $missed {, }]"
    }
}

proc ::lewtrim::size::run_stages {options start} {
    variable state
    variable hard_rows
    set corner_names [dict keys [dict get $state corners]]
    set everywhere [dict create sp $corner_names dc $corner_names noise $corner_names stability $corner_names]
    set rows [dict get $state rows]
    set soft {sdd21_min sdd21_flatness sdd11_max sdd22_max nf_5ghz}

    dict set state undrawn [dict get $options undrawn]

    # Start at every corner
    set origin [lindex [evaluate start [list $start] $everywhere $soft] 0]
    if {[dict get $origin status] ne "ok"} {
        error "the start sizing did not simulate: [dict get $origin reason]"
    }
    dict set state origin $origin
    progress [format "start: least sdd21 %s, sdd11 %s, nf %s, supply %s, vce %s" [figure_at $origin sdd21_min] \
        [figure_at $origin sdd11_max] [figure_at $origin nf_5ghz] [figure_at $origin supply_current] [figure_at $origin vce_max]]

    # Phase one. A start that misses a hard row makes every candidate infeasible under the usual
    # score, so the search first lowers the shortfalls of all rows together and starts again from
    # the best it found.
    set first $origin
    set short [missed_rows $rows [dict get $origin figures]]
    set short_hard [lmap name $short {expr {$name in $hard_rows ? $name : [continue]}}]
    if {[llength $short_hard] > 0} {
        progress "phase one: the start misses [join $short {, }], of them the hard rows [join $short_hard {, }]"
        set first [settle $origin $everywhere $soft]
    }

    # Phase two. A row that the start of this phase meets at every corner is held as a hard row,
    # because a met row that is missed again fails sign-off. Only the missed rows are traded in the
    # score. A hard row that the start clears by less than the guard band is held at the start's
    # own margin, so that the start stays feasible and no candidate gives that margin away.
    variable guard
    set hard $hard_rows
    set missed {}
    foreach name $soft {
        set row [find_row $rows $name]
        set worst [worst $row [dict get $first figures]]
        if {$worst ne "" && [margin $row [lindex $worst 1]] >= 0} {
            lappend hard $name
        } else {
            lappend missed $name
        }
    }
    set held {}
    foreach name $hard {
        set worst [worst [find_row $rows $name] [dict get $first figures]]
        if {$worst ne ""} {
            set start_margin [margin [find_row $rows $name] [lindex $worst 1]]
            if {$start_margin < [guard_of $name]} {
                dict set held $name $start_margin
            }
        }
    }
    dict set state hard $hard
    dict set state held $held
    set soft $missed
    dict set first score [record_score $first $soft]
    progress "phase two: held as hard rows: [join $hard {, }]; scored: [join $soft {, }]"

    set result [stage_noise [dict get $first result]]
    set result [stage_window $result]
    set floor [stage_units $result]

    set plan [stage_plan $first]
    set records [stage_choices $result $floor $plan $soft]
    set any [best $records]
    set chosen [best $records [expr {![dict get $options undrawn]}]]
    if {$chosen eq ""} {
        error "stage d: no discrete choice simulated"
    }
    progress [format "stage d: choices, best %s score %.3f%s; simplex from %s" [dict get $any id] [dict get $any score] \
        [expr {[dict get $any drawable] ? "" : " (not drawable)"}] [dict get $chosen id]]
    set best [stage_simplex $chosen $plan $soft]
    progress [format "stage d: simplex best %s score %.3f, least sdd21 %s, sdd11 %s" [dict get $best id] \
        [dict get $best score] [figure_at $best sdd21_min] [figure_at $best sdd11_max]]

    # The pick at every corner
    set final [lindex [evaluate final [list [dict get $best result]] $everywhere $soft] 0]
    if {[dict get $final status] ne "ok"} {
        error "the final candidate [dict get $final id] failed at the corners: [dict get $final reason]"
    }
    progress "final: [dict get $final id] at all [llength $corner_names] corners"

    # The start of phase two, scored as the search scored its candidates, is kept when the pick is
    # no better
    set pick $final
    if {[dict get $final score] <= [dict get $first score]} {
        progress [format "final: %s scores %.3f, the start of phase two %.3f, so that start is kept" \
            [dict get $final id] [dict get $final score] [dict get $first score]]
        set pick $first
    }
    return [hold_vce $pick [list $final $first $origin] $everywhere $soft]
}

# Plan of stage d: each row at its worst corner of the start, and gain and match at slow_hot
proc ::lewtrim::size::stage_plan {first} {
    variable state
    set plan [dict create sp slow_hot dc {fast_hot slow_cold typical_cold} noise slow_hot stability {}]
    foreach row [dict get $state rows] {
        set bench [lindex [split [dict get $row figure] .] 0]
        set worst [worst $row [dict get $first figures]]
        if {$worst ne "" && [lindex $worst 0] ni [dict get $plan $bench]} {
            dict lappend plan $bench [lindex $worst 0]
        }
    }
    return $plan
}

# Phase one from a start that misses a hard row: a descent lowers the sum of every row's
# shortfall on at most a third of the budget, leaving the stages of phase two theirs, and its best
# is measured at every corner. That replaces the start only when its shortfalls there are smaller.
proc ::lewtrim::size::settle {origin everywhere soft} {
    variable state
    variable settle_share
    variable hard_rows
    variable guard
    set rows [dict get $state rows]
    set plan [stage_plan $origin]
    set budget [dict get $state budget]
    set count [dict get $state count]
    set share [expr {min(int($settle_share * $budget), $budget - [dict get $state phase_two_need] - $count)}]
    set need [expr {2 * [llength [tuned_of [dict get $origin result]]] + 2}]
    if {$share < $need} {
        error "phase one needs $need evaluations besides the [dict get $state phase_two_need] that phase two keeps of the budget of $budget; raise --budget"
    }

    # Rows the start meets, each to keep its margin up to the guard band of a hard row
    set kept {}
    foreach row $rows {
        set worst [worst $row [dict get $origin figures]]
        if {$worst ne ""} {
            set start_margin [margin $row [lindex $worst 1]]
            if {$start_margin >= 0} {
                dict set kept [dict get $row name] [expr {[dict get $row name] in $hard_rows ? min([guard_of [dict get $row name]], $start_margin) : 0.0}]
            }
        }
    }

    dict set state phase settle
    dict set state kept $kept
    dict set state budget [expr {$count + $share}]
    set code [catch {
        set begin [lindex [evaluate settle [list [dict get $origin result]] $plan $soft] 0]
        if {[dict get $begin status] ne "ok"} {
            error "phase one: the start did not simulate at the stage corners: [dict get $begin reason]"
        }
        set best [descend $begin $plan $soft]
        set settled [lindex [evaluate settle [list [dict get $best result]] $everywhere $soft] 0]
    } message options]
    dict set state budget $budget
    dict unset state phase
    if {$code} {
        return -options $options $message
    }

    set before [settle_score $rows [dict get $origin figures] 0 $kept]
    if {[dict get $settled status] ne "ok"} {
        progress "phase one: [dict get $settled id] failed at the corners, so the start stays: [dict get $settled reason]"
        return $origin
    }
    set after [settle_score $rows [dict get $settled figures] 0 $kept]
    set still [missed_rows $rows [dict get $settled figures]]
    progress [format "phase one: %s shortfall %.3f against the start's %.3f; missed %s" [dict get $settled id] \
        [expr {-$after}] [expr {-$before}] [expr {[llength $still] ? [join $still {, }] : "none"}]]
    if {$after > $before} {
        return $settled
    }
    progress "phase one: no smaller shortfall at every corner, so the start stays"
    return $origin
}

# Phase one's search. Each tuned variable is moved up and down by a share of its value, every
# move of a round in one batch, and the best move that scores better is taken. A round without
# one halves the share, down to the least of settle_steps or until the budget, less the final
# run, is spent.
proc ::lewtrim::size::descend {begin plan soft} {
    variable state
    variable settle_steps
    lassign $settle_steps step least
    set current $begin
    set variables [dict get $state variables]
    set names [tuned_of [dict get $begin result]]
    while {$step >= $least} {
        set result [dict get $current result]
        set candidates {}
        foreach name $names {
            foreach sign {1 -1} {
                set moved [put $result $name [clamp $variables $name [expr {[get $result $name] * (1 + $sign * $step)}]]]
                if {[get $moved $name] != [get $result $name] && $moved ni $candidates} {
                    lappend candidates $moved
                }
            }
        }
        set room [expr {[dict get $state budget] - [dict get $state count] - 1}]
        if {$room < 1 || [llength $candidates] == 0} {
            break
        }
        set records [evaluate [dict get $begin stage] [lrange $candidates 0 [expr {$room - 1}]] $plan $soft]
        set better [best [concat [list $current] $records]]
        if {[dict get $better id] ne [dict get $current id] && [dict get $better score] > [dict get $current score]} {
            set current $better
        } else {
            set step [expr {$step / 2.0}]
        }
    }
    return $current
}

# The pick, or failing it the best of the other records measured at every corner, whose every
# npn13G2 holds the VCE row at every corner. Failing those, the evaluations that held it at the
# corners they ran (drawable ones only, unless --undrawn) are measured at every corner, least
# shortfall first, up to vce_tries of them and while the budget lasts. A sizing above the row is never written: with none left, the search
# fails naming the least VCE of every evaluation and where it was.
proc ::lewtrim::size::hold_vce {pick others {everywhere {}} {soft {}}} {
    variable state
    variable vce_tries
    set row [find_row [dict get $state rows] vce_max]
    foreach record [concat [list $pick] [lsort -command {apply {{a b} {
            expr {[dict get $a score] < [dict get $b score] ? 1 : [dict get $a score] > [dict get $b score] ? -1 : 0}}}} $others]] {
        if {[holds_vce $row $record]} {
            if {[dict get $record id] ne [dict get $pick id]} {
                progress "[dict get $pick id] misses the VCE row at [figure_at $pick vce_max], so [dict get $record id] is taken"
            }
            return $record
        }
    }

    # Evaluations that held the row where they ran, each of the pick's failing corners among them,
    # measured everywhere
    if {[dict size $everywhere] > 0} {
        set kept [expr {[dict exists $state kept] ? [dict get $state kept] : {}}]
        lassign [limit $row] bound limit
        set failing {}
        dict for {corner values} [dict get $pick figures] {
            if {[dict exists $values [dict get $row figure]] && [dict get $values [dict get $row figure]] > $limit} {
                lappend failing $corner
            }
        }
        set ranked {}
        dict for {key record} [dict get $state cache] {
            set covered 1
            foreach corner $failing {
                if {![dict exists $record figures $corner [dict get $row figure]]} {
                    set covered 0
                }
            }
            set allowed [expr {([dict exists $state undrawn] && [dict get $state undrawn]) || ![dict exists $record drawable] || [dict get $record drawable]}]
            if {$covered && $allowed && [holds_vce $row $record] && [dict get $record result] ni [lmap item $ranked {dict get [lindex $item 1] result}]} {
                lappend ranked [list [settle_score [dict get $state rows] [dict get $record figures] 0 $kept] $record]
            }
        }
        foreach item [lrange [lsort -real -decreasing -index 0 $ranked] 0 [expr {$vce_tries - 1}]] {
            set record [lindex $item 1]
            if {[catch {lindex [evaluate vce [list [dict get $record result]] $everywhere $soft] 0} measured]} {
                break
            }
            if {[holds_vce $row $measured]} {
                progress "[dict get $pick id] misses the VCE row at [figure_at $pick vce_max]; [dict get $record id] holds it at every corner as [dict get $measured id] and is taken"
                return $measured
            }
        }
    }

    set least {}
    dict for {key record} [dict get $state cache] {
        if {[dict get $record status] ne "ok"} {
            continue
        }
        set worst [worst $row [dict get $record figures]]
        if {$worst ne "" && ($least eq "" || [lindex $worst 1] < [lindex $least 2])} {
            set least [list [dict get $record id] {*}$worst]
        }
    }
    lassign [limit $row] bound limit
    set where [expr {$least eq "" ? "no evaluation measured it" :
        [format "the least was %.3f V at %s in %s" [lindex $least 2] [lindex $least 1] [lindex $least 0]]}]
    error "no sizing measured at every corner holds VCE at or under $limit V, so none is written; $where"
}

# True when a record ran and its every npn13G2 holds the VCE row at the corners it ran
proc ::lewtrim::size::holds_vce {row record} {
    if {[dict get $record status] ne "ok"} {
        return 0
    }
    set worst [worst $row [dict get $record figures]]
    expr {$worst ne "" && [margin $row [lindex $worst 1]] >= 0}
}

# Variables whose values differ between two sizings, as {name from to}
proc ::lewtrim::size::differences {variables first second} {
    set result {}
    foreach name [dict keys $variables] {
        set values {}
        foreach sizing [list $first $second] {
            lappend values [expr {[held $sizing $name] ? [dict get $sizing {*}[field $name]] : "none"}]
        }
        if {[lindex $values 0] ne [lindex $values 1]} {
            lappend result [list $name {*}$values]
        }
    }
    return $result
}

# Feasibility of each row that the pick misses: its best figure over the records that ran, the
# rows that bind it there (met, but inside their guard band), the rows that record gave up that
# the pick meets, and the variables that differ from the pick there, the lever between them.
# A record's figure is its worst over the corners that it ran.
proc ::lewtrim::size::feasibility {rows variables pick records} {
    variable guard
    set result {}
    foreach name [missed_rows $rows [dict get $pick figures]] {
        set row [find_row $rows $name]
        set best {}
        set best_margin -Inf
        foreach record $records {
            if {[dict get $record status] ne "ok"} {
                continue
            }
            set worst [worst $row [dict get $record figures]]
            if {$worst eq ""} {
                continue
            }
            set here [margin $row [lindex $worst 1]]
            if {$here > $best_margin} {
                set best_margin $here
                set best [list $record {*}$worst]
            }
        }
        if {$best eq ""} {
            lappend result [dict create name $name id "" corner "" value "" binding {} traded {} levers {}]
            continue
        }
        lassign $best record corner value
        set binding {}
        set traded {}
        set pick_missed [missed_rows $rows [dict get $pick figures]]
        foreach other $rows {
            set other_name [dict get $other name]
            if {$other_name eq $name} {
                continue
            }
            set worst [worst $other [dict get $record figures]]
            if {$worst eq ""} {
                continue
            }
            set here [margin $other [lindex $worst 1]]
            if {$here >= 0 && $here < $guard} {
                lappend binding [list $other_name [lindex $worst 1] [lindex $worst 0]]
            } elseif {$here < 0 && $other_name ni $pick_missed} {
                lappend traded [list $other_name [lindex $worst 1] [lindex $worst 0]]
            }
        }
        lappend result [dict create name $name id [dict get $record id] corner $corner value $value \
            binding $binding traded $traded levers [differences $variables [dict get $pick result] [dict get $record result]]]
    }
    return $result
}

proc ::lewtrim::size::write_result {path result spec_path record {missed {}}} {
    variable state
    set verdict [expr {[llength $missed] ? "misses [join $missed {, }]" : "meets every row"}]
    set lines [list "# [dict get $result block], sized by lewtrim size from [::lewtrim::write::source_name $spec_path]; $verdict" \
        "# evaluation [dict get $record id] of [dict get $state count], score [format %.3f [dict get $record score]]"]
    if {![dict get $record drawable]} {
        lappend lines "# not drawable: the layouts draw neither the RE bypass, the tracking diode, the tail form's pmos sources nor its output pair"
    }
    set keys {block spec bias q1 q2 mb mref rref re re_bypass rla rlb diode rf1 rf2 cb}
    if {[dict get $result bias] eq "tail"} {
        set keys {block spec bias q1 q2 mb mref mt re re_bypass rla rlb diode rf1 rf2 cb cn mp mpref pair mpair}
    }
    foreach key $keys {
        lappend lines [list $key [dict get $result $key]]
    }
    file mkdir [file dirname $path]
    ::lewtrim::run::write $path "[join $lines \n]\n"
    ::lewtrim::result::sizing $path
}

proc ::lewtrim::size::report {final out log_path} {
    variable state
    variable levels
    set verdict [verdict [dict get $state rows] [dict get $final figures]]
    puts ""
    puts "[dict get $state count] evaluations in [elapsed] (min:s) on [dict get $state jobs] cores"
    puts "sizing [dict get $final id][expr {[dict get $final drawable] ? "" : ", not drawable"}], written to $out"
    puts "every evaluation in $log_path"
    puts ""
    puts [format "  %-16s %10s %-14s %-12s %s" row worst corner limit verdict]
    foreach line [dict get $verdict rows] {
        set value [dict get $line value]
        puts [format "  %-16s %10s %-14s %-12s %s" [dict get $line name] \
            [expr {$value eq "" ? "-" : [format %.3f $value]}] [dict get $line corner] \
            "[dict get $line bound] [dict get $line limit]" [expr {[dict get $line met] ? "met" : "missed"}]]
    }
    foreach row [dict get $state rows] {
        if {[dict exists $row locked]} {
            lassign [limit $row] bound value
            puts "  [dict get $row name] is held at $bound $value, inside the row's own [dict get $row locked]"
        }
    }
    puts ""
    dict for {bench names} $levels {
        foreach name $names {
            set values {}
            dict for {corner figures} [dict get $final figures] {
                if {[dict exists $figures $bench.$name]} {
                    lappend values [list $corner [dict get $figures $bench.$name]]
                }
            }
            if {[llength $values] == 0} {
                continue
            }
            set values [lsort -real -index 1 $values]
            puts [format "%s from %.3f at %s to %.3f at %s" $name {*}[lreverse [lindex $values 0]] {*}[lreverse [lindex $values end]]]
        }
    }

    # Rows that the start met and the search gave up, and what each missed row is bound by
    set origin [dict get $state origin]
    set lost {}
    set start_missed [missed_rows [dict get $state rows] [dict get $origin figures]]
    foreach name [missed_rows [dict get $state rows] [dict get $final figures]] {
        if {$name ni $start_missed} {
            lappend lost $name
        }
    }
    if {[llength $lost] > 0} {
        set gained [lmap name $start_missed {expr {$name ni [missed_rows [dict get $state rows] [dict get $final figures]] ? $name : [continue]}}]
        puts "given up: [join $lost {, }], which the start met, for [expr {[llength $gained] ? [join $gained {, }] : "no row"}], which it missed"
    }
    set records [dict values [dict get $state cache]]
    foreach entry [feasibility [dict get $state rows] [dict get $state variables] $final $records] {
        puts ""
        if {[dict get $entry id] eq ""} {
            puts "[dict get $entry name]: no evaluation measured it"
            continue
        }
        puts [format "%s: best %.3f at %s in %s, at the corners that evaluation ran" [dict get $entry name] \
            [dict get $entry value] [dict get $entry corner] [dict get $entry id]]
        foreach {key words} {binding "bound by" traded "giving up"} {
            if {[llength [dict get $entry $key]] > 0} {
                puts "  $words [join [lmap item [dict get $entry $key] {format "%s (%.3f at %s)" {*}$item}] {, }]"
            }
        }
        if {[llength [dict get $entry levers]] > 0} {
            puts "  levers from the result: [join [lmap item [dict get $entry levers] {format "%s %s to %s" {*}$item}] {, }]"
        } else {
            puts "  no variable differs from the result there"
        }
    }
    puts ""
    puts [expr {[dict get $verdict pass] ? "every row met" : "rows missed, see above"}]
}

# Resistance section of a wiring table from an extraction of the block's netlist, with what stays
# out of it: {resistance {KEY ohm ...} shared {INSTANCE.NET ohm ...} supplies {INSTANCE.NET ohm ...}
# npn COUNT npn_main COUNT}
proc ::lewtrim::size::wire_table {extracted netlist} {
    set resistance {}
    set shared {}
    set supplies {}
    set npn 0
    set npn_main 0
    set npn_nets {}
    set meshes {}
    set points {}
    foreach terminal [::lewtrim::wires::terminals $extracted $netlist] {
        set instance [dict get $terminal instance]
        set net [dict get $terminal net]
        set key $instance.$net
        if {[dict get $terminal model] eq "npn13g2"} {
            incr npn
            incr npn_main [dict get $terminal main]
            dict set npn_nets $net 1
        }
        # vdd is labelled on the centre line, so RLA of each half has a branch of its own from
        # the label, which the differential signal sees. The ground return of RE is shared by
        # both halves and carries none of it, so it and the other supply terminals are
        # printed only.
        if {$net in {vdd vss}} {
            if {[regexp {^X(RLA[PN]|RREF)$} $instance] && $net eq "vdd" && [dict get $terminal ohm] > 0} {
                dict set resistance $key [dict get $terminal ohm]
            } else {
                dict set supplies $key [dict get $terminal ohm]
            }
        } elseif {[dict get $terminal exact]} {
            if {[dict get $terminal ohm] > 0} {
                dict set resistance $key [dict get $terminal ohm]
            }
        } else {
            dict set meshes $net [dict get $terminal mesh]
            dict set points $net [dict get $terminal label] $instance [dict get $terminal model]
            if {![dict get $terminal main]} {
                dict set shared $key [dict get $terminal ohm]
            }
        }
    }

    # On a net of HBTs whose terminals share their paths, such as the tap's from Q1's collectors
    # to RLA, RLB and RF1, the wiring between the points is kept as links. Each point must hold
    # one instance, because the sizer moves only the named instance onto the point's node.
    dict for {net mesh} $meshes {
        if {![dict exists $npn_nets $net]} {
            continue
        }
        dict for {label held} [dict get $points $net] {
            if {$label eq "main"} {
                continue
            }
            if {[dict size $held] > 1} {
                error "net $net: [join [dict keys $held] {, }] share one point of the wiring, which no link can name"
            }
            if {[lindex [dict values $held] 0] eq "npn13g2"} {
                error "net $net: the npn13G2 $label is off the main node, where no link can place it"
            }
        }
        dict for {first others} $mesh {
            dict for {second siemens} $others {
                if {$first eq "main" || ($second ne "main" && [lindex [lsort -dictionary [list $first $second]] 0] eq $first)} {
                    dict set resistance link.$net.$first.$second [expr {1.0 / $siemens}]
                }
            }
        }
        foreach key [dict keys $shared *.$net] {
            dict unset shared $key
        }
    }
    return [dict create resistance $resistance shared $shared supplies $supplies npn $npn npn_main $npn_main]
}

# Wiring table from an extracted netlist: each net of the block (supplies aside) with the sum of
# the capacitors that touch it in fF, and the wire resistance of its terminals in ohm
proc ::lewtrim::wiring {args} {
    set root $::lewtrim::run::root
    set options [dict create result [file join $root design darlington_amp sizing.tcl] \
        out [file join $root build wiring wiring.tcl]]
    set positional {}
    while {[llength $args] > 0} {
        set args [lassign $args word]
        switch -- $word {
            --result - --out {
                if {[llength $args] == 0} {
                    error "$word needs a value ([::lewtrim::usage::line wiring])"
                }
                set args [lassign $args value]
                dict set options [string range $word 2 end] $value
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option '$word' ([::lewtrim::usage::line wiring])"
                }
                lappend positional $word
            }
        }
    }
    if {[llength $positional] != 1} {
        error [::lewtrim::usage::line wiring]
    }
    set path [::lewtrim::usage::in_file [lindex $positional 0]]
    ::lewtrim::usage::out_file --out [dict get $options out]
    set result [::lewtrim::result::sizing [dict get $options result]]
    set block [dict get $result block]
    set netlist [::lewtrim::write::spice $result]
    set extracted [::lewtrim::wires::read $path $block]
    if {[llength [dict get $extracted capacitors]] + [llength [dict get $extracted resistors]] == 0} {
        error "$path holds no extracted parasitics (no capacitor or wire resistor), so it is no extraction of $block"
    }

    # Capacitance
    set nets {}
    foreach instance [::lewtrim::write::instances $netlist] {
        foreach node [dict get $instance nodes] {
            dict set nets $node 0.0
        }
    }
    set nets [dict remove $nets vdd vss]
    foreach capacitor [dict get $extracted capacitors] {
        lassign $capacitor first second farad
        foreach net [lsort -unique [list [::lewtrim::wires::net $first] [::lewtrim::wires::net $second]]] {
            if {[dict exists $nets $net]} {
                dict set nets $net [expr {[dict get $nets $net] + $farad * 1e15}]
            }
        }
    }

    # Resistance
    set resistive [::lewtrim::wires::resistive $extracted]
    set wires [dict create resistance {} shared {} supplies {} npn 0 npn_main 0]
    if {$resistive} {
        set wires [::lewtrim::size::wire_table $extracted $netlist]
    }
    dict with wires {}

    # Table
    set lines [list "# Wiring of $block from the extraction of its layout [::lewtrim::write::source_name $path]," \
        "# written by lewtrim wiring for [::lewtrim::write::source_name [dict get $options result]]" \
        "# nets: each net's sum of the capacitors that touch it, in fF" \
        "# resistance: series wire resistance in ohm of each terminal that stands for its net exactly, and" \
        "# of RLA and RREF from vdd's label. link.NET.A.B is the resistance between two points of a net" \
        "# whose terminals share their paths, each point an instance or main (the net's own node)." \
        "block $block" "nets \{"]
    foreach net [lsort [dict keys $nets]] {
        lappend lines [format "    %s %.1f" $net [dict get $nets $net]]
    }
    lappend lines "\}"
    if {$resistive} {
        lappend lines "resistance \{"
        foreach key [lsort -dictionary [dict keys $resistance]] {
            lappend lines [format "    %s %.4g" $key [dict get $resistance $key]]
        }
        lappend lines "\}"
    }
    if {[::tcl::mathop::+ 0.0 {*}[dict values $nets]] == 0} {
        error "every net of $path reads 0 fF, so no table is written"
    }
    set out [dict get $options out]
    file mkdir [file dirname $out]
    ::lewtrim::run::write $out.new "[join $lines \n]\n"
    file rename -force $out.new $out
    puts "wrote $out"

    # Summary
    if {!$resistive} {
        puts "$path has no wire resistance, so the table has no resistance section"
        return
    }
    puts "wire resistance of the table, ohm:"
    foreach key [lsort -dictionary [dict keys $resistance]] {
        puts [format "  %-24s %8.3f" $key [dict get $resistance $key]]
    }
    puts "$npn_main of $npn npn13G2 terminals are on their net's main node, where the extraction ties them, so they have 0 ohm"
    if {[dict size $shared] > 0} {
        puts "not in the table, because series resistors cannot stand for their nets, ohm from the main node:"
        foreach key [lsort -dictionary [dict keys $shared]] {
            puts [format "  %-16s %8.3f" $key [dict get $shared $key]]
        }
    }
    puts "other supply terminals, not in the table, ohm:"
    foreach key [lsort -dictionary [dict keys $supplies]] {
        puts [format "  %-16s %8.3f" $key [dict get $supplies $key]]
    }
    set largest [::lewtrim::wires::imbalance $resistance]
    if {$largest ne ""} {
        puts [format "largest difference between the halves: %s %.3f ohm, %s %.3f ohm" {*}$largest]
    }
}
