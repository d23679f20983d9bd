# SPICE numbers of the tool. The Magic layout script sources this file into Magic's own Tcl, so
# it must need no package.
namespace eval ::lewtrim::spice {
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# SPICE number with an SI suffix, such as 1.27u, in its base unit
proc ::lewtrim::spice::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {!($value > -Inf && $value < Inf)} {
        error "not a finite number: $text"
    }
    return $value
}

# A device size in m, which must be a number above zero with a suffix or an exponent. The key
# names it in the error. A bare 12 is refused because ngspice reads it as 12 m, where 12u was
# meant.
proc ::lewtrim::spice::size {key text} {
    if {[catch {number $text} value]} {
        error "$key is not a number: $text"
    }
    if {$value <= 0} {
        error "$key must be above zero, not $text"
    }
    if {![scaled $text]} {
        error "$key has no unit: $text"
    }
    return $value
}

# A number written with an SI suffix or an exponent
proc ::lewtrim::spice::scaled {text} {
    regexp -nocase {(?:[0-9.]e[-+]?[0-9]+|[0-9.](?:meg|[fpnumkgt]))$} $text
}

# A count of fingers, units or emitters, from least to most
proc ::lewtrim::spice::count {key text {least 1} {most ""}} {
    if {![string is integer -strict $text] || $text < $least || ($most ne "" && $text > $most)} {
        if {$most eq ""} {
            error "$key must be a whole number of at least $least, not $text"
        }
        error "$key must be a whole number from $least to $most, not $text"
    }
    return $text
}

# Statements of a netlist text as {line text}, each continuation line joined to the statement
# before it, without comments and blank lines
proc ::lewtrim::spice::statements {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "line $number: continuation of no statement"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Devices of a netlist text, or of its subcircuit CELL only, each a dict of name, letter (in lower
# case), nodes, model (of an X line), value (of any other line), parameters as {key value ...},
# line and text. Names, nodes and parameters keep the case they are written in.
proc ::lewtrim::spice::devices {text {cell ""}} {
    set inside [expr {$cell eq ""}]
    set found 0
    set result {}
    foreach statement [statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$cell ne "" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside [expr {$cell eq ""}]
            continue
        }
        if {!$inside || [string index $head 0] eq "."} {
            continue
        }

        # Nodes and model, then key=value parameters only
        set plain {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                lappend parameters $key $value
            } elseif {[llength $parameters] > 0 || [string first = $word] >= 0} {
                error "line $number: unparsed device '$line'"
            } else {
                lappend plain $word
            }
        }
        set device [dict create name [lindex $words 0] letter [string index $head 0] \
            nodes [lrange $plain 0 end-1] model "" value "" parameters $parameters line $number text $line]
        dict set device [expr {[string index $head 0] eq "x" ? "model" : "value"}] [lindex $plain end]
        lappend result $device
    }
    if {$cell ne "" && !$found} {
        error "holds no subcircuit $cell"
    }
    return $result
}
