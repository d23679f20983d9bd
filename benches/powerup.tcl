# Power-up bench: benches/powerup.sp at each ibias scale, its end judged against the operating
# point over every node of the cell that has a DC path to a port
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root benches scaled.tcl]

namespace eval ::powerup {
    variable usage "usage: tclsh benches/powerup.tcl ?--deck PATH? ?--config PATH?"

    # The extraction ties each unconnected piece of metal to ground through 1e15 ohm. A resistor
    # this large or larger is no DC path.
    variable tie_ohm 1e12
}

# Nets of a cell that reach none of its ports through anything but capacitors and ties, in lower
# case. Their level at an operating point is set by the ties alone, while a ramp charges them
# through their capacitors for seconds, so they say nothing of the block's DC state.
proc ::powerup::floating {netlist} {
    variable tie_ohm
    set ports [lmap port [::lewtrim::bench::ports $netlist] {string tolower $port}]
    set cell ""
    foreach statement [::lewtrim::spice::statements [::lewtrim::run::read_file $netlist]] {
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set cell [lindex $words 1]
            break
        }
    }
    set extracted [::lewtrim::wires::read $netlist $cell]

    # Union of the nets that each device and each resistor under the ties join
    array set parent {}
    foreach port $ports {
        set parent($port) $port
    }
    set joined {}
    foreach device [dict get $extracted devices] {
        lappend joined [lindex $device 2]
    }
    foreach resistor [dict get $extracted resistors] {
        lassign $resistor first second ohm
        if {$ohm < $tie_ohm} {
            lappend joined [list $first $second]
        } else {
            lappend joined [list $first] [list $second]
        }
    }
    foreach capacitor [dict get $extracted capacitors] {
        lappend joined [lrange $capacitor 0 0] [lrange $capacitor 1 1]
    }
    foreach nodes $joined {
        foreach node $nodes {
            if {![info exists parent($node)]} {
                set parent($node) $node
            }
        }
        foreach node [lrange $nodes 1 end] {
            set parent([leader parent $node]) [leader parent [lindex $nodes 0]]
        }
    }

    set driven {}
    foreach port $ports {
        dict set driven [leader parent $port] 1
    }
    set result {}
    foreach node [lsort [array names parent]] {
        if {$node ne "0" && ![dict exists $driven [leader parent $node]]} {
            lappend result $node
        }
    }
    return $result
}

proc ::powerup::leader {array node} {
    upvar 1 $array parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

# Node voltages of a raw file that the deck wrote with allv, by name in lower case without v()
proc ::powerup::levels {path} {
    set result {}
    dict for {name values} [::lewtrim::run::raw $path] {
        regexp {^v\((.*)\)$} $name -> name
        dict set result $name [lindex $values end]
    }
    return $result
}

# Largest difference in mV between the end of the power-up and the operating point, from the raw
# files of one run: over the nodes that have a DC path, with its node and their count, and over
# every node, floating nets included, with its node and their count
proc ::powerup::judge {folder floating} {
    set found {}
    foreach kind {op tran} {
        set paths [glob -nocomplain -directory $folder levels_$kind*.raw]
        if {[llength $paths] != 1} {
            error "$folder holds [llength $paths] raw files of the $kind plot, not one"
        }
        dict set found $kind [levels [lindex $paths 0]]
    }
    set start [dict get $found op]
    set end [dict get $found tran]
    set skipped [lmap net $floating {expr {"xdut.$net"}}]
    set judged [dict create largest -1.0 where "" count 0]
    set every $judged
    dict for {name level} $start {
        if {$name in {time frequency v-sweep}} {
            continue
        }
        if {![dict exists $end $name]} {
            error "the end of the power-up in $folder holds no $name"
        }
        set difference [expr {abs([dict get $end $name] - $level) * 1e3}]
        foreach kind [expr {$name in $skipped ? {every} : {judged every}}] {
            dict incr $kind count
            if {$difference > [dict get [set $kind] largest]} {
                dict set $kind largest $difference
                dict set $kind where $name
            }
        }
    }
    if {[dict get $judged count] == 0} {
        error "no node of $folder has a DC path to compare"
    }
    return [list [dict get $judged largest] [dict get $judged where] [dict get $judged count] [llength $floating] \
        [dict get $every largest] [dict get $every where] [dict get $every count]]
}

proc ::powerup::main {arguments} {
    variable ::root
    variable usage
    if {[llength $arguments] % 2} {
        error "[lindex $arguments end] needs a value ($usage)"
    }
    set deck [file join $root benches powerup.sp]
    set config [file join $root signoff darlington_amp.toml]
    foreach {option value} $arguments {
        switch -- $option {
            --deck {set deck $value}
            --config {set config $value}
            default {error "unknown option '$option' ($usage)"}
        }
    }
    foreach {name value} [run $deck [::scaled::setting SIGNOFF_HEADER] [::scaled::setting SIGNOFF_NETLIST] \
            [::scaled::setting SIGNOFF_DIR] $config] {
        puts "$name = $value"
    }
}

# The deck at each scale and its figures merged over the scales, each run's judged figures added
proc ::powerup::run {deck header netlist folder config} {
    set floating [floating $netlist]
    set runs [::scaled::simulate powerup $deck $header $netlist $folder]
    dict for {scale readings} $runs {
        lassign [judge [file join $folder ibias_$scale] $floating] largest where compared count all every nodes
        puts "powerup: at ibias scale $scale the largest difference is at $where, over every node at $every"
        lappend readings powerup_error_mv $largest powerup_judged_nodes $compared powerup_floating_nets $count \
            powerup_all_mv $all powerup_nodes $nodes
        dict set runs $scale $readings
    }
    return [::scaled::merge [::scaled::rows $config] powerup $runs]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::powerup::main $::argv} message]} {
        puts stderr "powerup: $message"
        exit 1
    }
}
