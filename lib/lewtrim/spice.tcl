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

# A device size, which must be a number above zero; the key names it in the error
proc ::lewtrim::spice::size {key text} {
    if {[catch {number $text} value]} {
        error "$key is not a number: $text"
    }
    if {$value <= 0} {
        error "$key must be above zero, not $text"
    }
    return $value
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
