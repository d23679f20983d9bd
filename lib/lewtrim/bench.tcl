# Bench decks assembled the way signoff assembles them
namespace eval ::lewtrim::bench {}

# A bench without its title line and its .end, which is what signoff appends to its header
proc ::lewtrim::bench::body {path} {
    set lines [lrange [split [::lewtrim::run::read_file $path] \n] 1 end]
    set end [lsearch -regexp $lines {^\s*\.end\s*$}]
    if {$end >= 0} {
        set lines [lrange $lines 0 [expr {$end - 1}]]
    }
    return [join $lines \n]
}

# Title, the corner's models, temperature and parameters, the cell netlist and the bench body;
# models other than the corner's own, such as its mismatch sections, may be given. A cell with an
# ibias pin gets the generator of benches/ibias.inc at the given scale of its nominal current.
proc ::lewtrim::bench::deck {title corner cell body {models ""} {scale 1}} {
    if {$models eq ""} {
        set models [::lewtrim::spec::models $corner]
    }
    set lines [list "* $title" $models \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
    }
    lappend lines ".include [file normalize $cell]"
    set ports [ports $cell]
    if {"ibias" in $ports} {
        if {![string is double -strict $scale] || $scale <= 0} {
            error "the ibias scale must be a number above zero, not '$scale'"
        }
        lappend lines ".include [file join $::lewtrim::run::root benches ibias.inc]" ".param ibias_scale=$scale"
        set body [with_pin $body $ports ibias]
    }
    lappend lines $body ".end"
    return "[join $lines \n]\n"
}

# Ports of the first subcircuit of a cell netlist
proc ::lewtrim::bench::ports {cell} {
    foreach statement [::lewtrim::spice::statements [::lewtrim::run::read_file $cell]] {
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            return [lrange $words 2 end]
        }
    }
    error "$cell holds no .subckt"
}

# A bench body whose Xdut line names every port but one pin, with that pin added in its place
# among the cell's ports
proc ::lewtrim::bench::with_pin {body ports pin} {
    set others [lsearch -all -inline -not -exact $ports $pin]
    set lines {}
    set found 0
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] xdut]} {
            set nodes [lrange $words 1 end-1]
            if {[llength $nodes] != [llength $others]} {
                error "the bench's Xdut line has [llength $nodes] nodes, the cell has [llength $others] ports besides $pin"
            }
            set placed {}
            foreach port $ports {
                lappend placed [expr {$port eq $pin ? $pin : [lindex $nodes [lsearch -exact $others $port]]}]
            }
            set line [join [concat [lindex $words 0] $placed [lindex $words end]]]
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the bench has $found Xdut lines, not one"
    }
    return [join $lines \n]
}

# The generator's nominal current, law and tolerance, from the .param line of benches/ibias.inc
proc ::lewtrim::bench::ibias {} {
    set path [file join $::lewtrim::run::root benches ibias.inc]
    set values {}
    foreach statement [::lewtrim::spice::statements [::lewtrim::run::read_file $path]] {
        set text [lindex $statement 1]
        if {[regexp -nocase {^\.param\s+(.*)$} $text -> pairs]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $pairs] {
                dict set values $name $value
            }
        }
    }
    set law {}
    foreach {key name} {nominal ibias_nominal law ibias_law tolerance ibias_tolerance} {
        if {![dict exists $values $name] || [catch {::lewtrim::spice::number [dict get $values $name]} number]} {
            error "$path has no number for $name"
        }
        dict set law $key $number
    }
    return $law
}

# Scales of the nominal current at which a bench runs: the tolerance's ends and nominal for a
# cell with an ibias pin, only 1 for one without
proc ::lewtrim::bench::scales {cell} {
    if {"ibias" ni [ports $cell]} {
        return 1
    }
    set tolerance [dict get [ibias] tolerance]
    return [list [expr {1.0 - $tolerance}] 1 [expr {1.0 + $tolerance}]]
}

# Current of the generator at a temperature in C and a scale of its nominal current
proc ::lewtrim::bench::ibias_at {temp {scale 1}} {
    set law [ibias]
    expr {[dict get $law nominal] * $scale * pow(($temp + 273.15) / 300.15, [dict get $law law])}
}

# Capacitors of a block in an extracted netlist, as {net net farad} with nets in lower case. A
# piece of a net (NET__something in an RC extraction) counts as the net.
proc ::lewtrim::bench::capacitors {path block} {
    set result {}
    foreach capacitor [dict get [::lewtrim::wires::read $path $block] capacitors] {
        lassign $capacitor first second farad
        lappend result [list [::lewtrim::wires::net $first] [::lewtrim::wires::net $second] $farad]
    }
    return $result
}
