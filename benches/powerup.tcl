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
    set text [::lewtrim::run::read_file $netlist]
    set ports [lmap port [::lewtrim::bench::ports $netlist] {string tolower $port}]

    # Nodes of each element line of the first subcircuit: two for most letters, four for the
    # controlled sources and a MOS device, three for a bipolar, and every word of an X line before
    # its first parameter but the last, its model
    array set parent {}
    set inside 0
    foreach statement [::lewtrim::spice::statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set inside 1
            continue
        }
        if {$head eq ".ends"} {
            break
        }
        if {!$inside || [string index $head 0] eq "."} {
            continue
        }
        set letter [string index $head 0]
        switch -- $letter {
            e - f - g - h - m {set count 4}
            q {set count 3}
            x {
                set count 0
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    incr count
                }
                incr count -1
            }
            default {set count 2}
        }
        if {$count < 2 || [llength $words] < $count + 1} {
            error "$netlist line $number: too few nodes in '$line'"
        }
        set nodes [lrange $words 1 $count]
        foreach node $nodes {
            if {![info exists parent($node)]} {
                set parent($node) $node
            }
        }

        # Capacitors and the extraction's ties are no DC path
        if {$letter eq "c"} {
            continue
        }
        if {$letter eq "r"} {
            set value [lindex $words 3]
            regexp {^r=(.*)$} $value -> value
            if {[catch {::lewtrim::spice::number $value} ohm]} {
                error "$netlist line $number: no resistance in '$line'"
            }
            if {$ohm >= $tie_ohm} {
                continue
            }
        }
        foreach node [lrange $nodes 1 end] {
            set parent([leader parent $node]) [leader parent [lindex $nodes 0]]
        }
    }
    foreach port $ports {
        if {![info exists parent($port)]} {
            set parent($port) $port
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

# Largest difference in mV between the end of the power-up and the operating point over the
# nodes that have a DC path, from the raw files of one run, with the node where it is largest and
# the count of floating nets left out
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
    set largest -1.0
    set where ""
    set compared 0
    dict for {name level} $start {
        if {$name in {time frequency v-sweep} || $name in $skipped} {
            continue
        }
        if {![dict exists $end $name]} {
            error "the end of the power-up in $folder holds no $name"
        }
        incr compared
        set difference [expr {abs([dict get $end $name] - $level) * 1e3}]
        if {$difference > $largest} {
            set largest $difference
            set where $name
        }
    }
    if {$compared == 0} {
        error "no node of $folder has a DC path to compare"
    }
    return [list $largest $where $compared [llength $floating]]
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
        lassign [judge [file join $folder ibias_$scale] $floating] largest where compared count
        puts "powerup: at ibias scale $scale the largest difference is at $where"
        lappend readings powerup_error_mv $largest powerup_judged_nodes $compared powerup_floating_nets $count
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
