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
    lappend lines ".include \"[file normalize $cell]\""
    lassign [generator $cell $body $scale] generator body
    lappend lines {*}$generator $body ".end"
    return "[join $lines \n]\n"
}

# Title, a header of models, temperature and parameters such as signoff writes for a command, the
# cell netlist and the bench body, with the generator as in deck
proc ::lewtrim::bench::on_header {title header cell body {scale 1}} {
    set lines [list "* $title" ".include \"[file normalize $header]\"" ".include \"[file normalize $cell]\""]
    lassign [generator $cell $body $scale] generator body
    lappend lines {*}$generator $body ".end"
    return "[join $lines \n]\n"
}

# Lines of the ibias generator at a scale, and the body with the pin added to its Xdut line; no
# lines and the body unchanged for a cell without the pin
proc ::lewtrim::bench::generator {cell body scale} {
    set ports [ports $cell]
    if {"ibias" ni $ports} {
        return [list {} $body]
    }
    if {![string is double -strict $scale] || $scale <= 0} {
        error "the ibias scale must be a number above zero, not '$scale'"
    }
    set lines [list ".include \"[file join $::lewtrim::run::root benches ibias.inc]\"" ".param ibias_scale=$scale"]
    return [list $lines [with_pin $body $ports ibias]]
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

# Worst over the ibias scales

# Limits of each figure that rows judge, as {figure {{bound limit spread} ...}}. A row on the
# sigma of samples judges each sample by its distance from zero, since the block's offsets
# centre there.
proc ::lewtrim::bench::limits {rows} {
    set result {}
    foreach row $rows {
        if {![dict exists $row figure]} {
            continue
        }
        set spread [expr {[dict exists $row statistic] && [dict get $row statistic] in {sigma 3sigma}}]
        foreach bound {min max} {
            if {[dict exists $row $bound]} {
                dict lappend result [dict get $row figure] [list $bound [dict get $row $bound] $spread]
            }
        }
    }
    return $result
}

# Whether a value is worse than the one kept. Under limits of one sense the two are compared
# directly, so that values far inside a limit are still told apart; under a window, or limits of
# both senses, by the least margin to any of them.
proc ::lewtrim::bench::worse {limits value kept} {
    set kinds [lsort -unique [lmap limit $limits {list [lindex $limit 0] [lindex $limit 2]}]]
    if {[llength $kinds] == 1} {
        lassign [lindex $kinds 0] bound spread
        if {$spread} {
            return [expr {abs($value) > abs($kept)}]
        }
        return [expr {$bound eq "max" ? $value > $kept : $value < $kept}]
    }
    set margins {}
    foreach number [list $value $kept] {
        set least Inf
        foreach limit $limits {
            lassign $limit bound bar spread
            set reading [expr {$spread ? abs($number) : $number}]
            set least [expr {min($least, $bound eq "max" ? $bar - $reading : $reading - $bar)}]
        }
        lappend margins $least
    }
    return [expr {[lindex $margins 0] < [lindex $margins 1]}]
}

# Figures of every corner over the ibias scales {corner {scale {figure value}}}: a row's figure is
# its worst over the scales, any other the one at nominal
proc ::lewtrim::bench::merge_scales {rows by_scale} {
    set limits [limits $rows]
    set merged {}
    dict for {corner scales} $by_scale {
        dict for {scale values} $scales {
            dict for {name value} $values {
                if {![dict exists $merged $corner $name]} {
                    dict set merged $corner $name $value
                } elseif {[dict exists $limits $name]} {
                    if {[worse [dict get $limits $name] $value [dict get $merged $corner $name]]} {
                        dict set merged $corner $name $value
                    }
                } elseif {$scale == 1} {
                    dict set merged $corner $name $value
                }
            }
        }
    }
    return $merged
}
