# One of our bench decks on signoff's header and cell netlist, at each ibias scale of the cell,
# printing every figure once as its worst over the scales
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {![info exists ::env(PDK)]} {
    set ::env(PDK) ihp-sg13g2
}

namespace eval ::scaled {
    variable usage "usage: tclsh benches/scaled.tcl BENCH ?--deck PATH? ?--config PATH?"

    # A figure line as signoff reads one, and the words that may follow a measure's value
    variable line_pattern {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$}
    variable number_pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.0*e\+00)?$}
    variable measure_pattern {^\s+(at|from|to|targ|trig|with)\s*=}
}

proc ::scaled::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Rows of a sign-off configuration and of the files it includes
proc ::scaled::rows {path} {
    variable ::root
    set config [::lewtrim::spec::read $path]
    set rows [expr {[dict exists $config spec] ? [dict get $config spec] : {}}]
    if {[dict exists $config include]} {
        foreach other [dict get $config include] {
            set included [::lewtrim::spec::read [file join $root $other]]
            if {[dict exists $included spec]} {
                lappend rows {*}[dict get $included spec]
            }
        }
    }
    return $rows
}

# Every figure line of a log as {name value ...} in the order printed. A line that looks like a
# figure but holds no single finite number is an error, since signoff would judge it as no value.
proc ::scaled::readings {log where} {
    variable line_pattern
    variable number_pattern
    variable measure_pattern
    set result {}
    foreach line [split $log \n] {
        if {![regexp $line_pattern $line -> name word rest]} {
            continue
        }
        if {![regexp $number_pattern $word -> number] || ([string trim $rest] ne "" && ![regexp $measure_pattern $rest])} {
            error "garbled line in $where: [string trim $line]"
        }
        lappend result [string tolower $name] $number
    }
    return $result
}

# One value a figure from the readings of one run: the worst of a figure printed more than once
# where a row judges it, and the last one elsewhere
proc ::scaled::reduce {limits readings} {
    set result {}
    foreach {name value} $readings {
        if {[dict exists $result $name] && [dict exists $limits $name] &&
                ![::lewtrim::bench::worse [dict get $limits $name] $value [dict get $result $name]]} {
            continue
        }
        dict set result $name $value
    }
    return $result
}

# Figures of one bench {name value} over its runs {scale readings}, each the worst by the rows.
# Every scale must print the same figures.
proc ::scaled::merge {rows bench runs} {
    set judged {}
    foreach row $rows {
        if {[dict exists $row figure] && [regexp "^[string tolower $bench]\\.(\\w+)\$" [string tolower [dict get $row figure]] -> name]} {
            dict set row figure $name
            lappend judged $row
        }
    }
    set limits [::lewtrim::bench::limits $judged]

    set by_scale {}
    set names {}
    dict for {scale readings} $runs {
        set values [reduce $limits $readings]
        dict set by_scale $scale $values
        foreach name [dict keys $values] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    foreach name $names {
        set missing {}
        dict for {scale values} $by_scale {
            if {![dict exists $values $name]} {
                lappend missing $scale
            }
        }
        if {[llength $missing] > 0} {
            error "$name is missing at ibias scale [join $missing {, }]"
        }
    }
    if {[llength $names] == 0} {
        error "no figure was printed"
    }

    set merged [dict get [::lewtrim::bench::merge_scales $judged [dict create corner $by_scale]] corner]
    set result {}
    foreach name $names {
        dict set result $name [dict get $merged $name]
    }
    return $result
}

# Runs a bench deck on the header and cell netlist in folder, once a scale of the cell, and returns
# its runs {scale readings}
proc ::scaled::simulate {bench deck header netlist folder} {
    set body [::lewtrim::bench::body $deck]
    set jobs {}
    set scales [::lewtrim::bench::scales $netlist]
    foreach scale $scales {
        set run [file join $folder ibias_$scale]
        file delete -force $run
        file mkdir $run
        file copy [::lewtrim::run::spiceinit] $run
        lappend jobs [list $run [::lewtrim::bench::on_header "$bench at ibias scale $scale" $header $netlist $body $scale]]
    }

    set failures {}
    set runs {}
    foreach scale $scales outcome [::lewtrim::run::outcomes $jobs] {
        set where "the run at ibias scale $scale in [dict get $outcome folder]"
        if {[dict get $outcome status] ne "ok"} {
            lappend failures "[dict get $outcome reason] in $where"
            continue
        }
        if {[llength [dict get $outcome failed_gmin]] > 0} {
            puts stderr "note: $where failed its operating point under gmin [join [dict get $outcome failed_gmin] {, }] and converged under the next"
        }
        dict set runs $scale [readings [dict get $outcome log] $where]
    }
    if {[llength $failures] > 0} {
        error "ngspice failed: [join $failures {; }]"
    }
    return $runs
}

proc ::scaled::main {arguments} {
    variable ::root
    variable usage
    set arguments [lassign $arguments bench]
    if {$bench eq "" || [string match -* $bench]} {
        error $usage
    }
    if {[llength $arguments] % 2} {
        error "[lindex $arguments end] needs a value ($usage)"
    }
    set deck [file join $root benches $bench.sp]
    set config [file join $root signoff darlington_amp.toml]
    foreach {option value} $arguments {
        switch -- $option {
            --deck {set deck $value}
            --config {set config $value}
            default {error "unknown option '$option' ($usage)"}
        }
    }

    set runs [simulate $bench $deck [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] [setting SIGNOFF_DIR]]
    dict for {name value} [merge [rows $config] $bench $runs] {
        puts "$name = $value"
    }
}

# The tests source this file for its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::scaled::main $::argv} message]} {
        puts stderr "scaled: $message"
        exit 1
    }
}
