# Sizing results and block specs: Tcl dict files with comment lines
namespace eval ::lewtrim::result {}

proc ::lewtrim::result::load {path} {
    if {![file readable $path]} {
        error "missing file: $path"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    close $channel
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "$path is not a list of keys and values"
    }
    return $text
}

# SPICE number with an SI suffix, such as 1.27u, in its base unit
proc ::lewtrim::result::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# A sizing result, checked against the keys every writer and model needs
proc ::lewtrim::result::sizing {path} {
    set result [load $path]
    set required {
        block {} spec {} bias {} q1 {units nx} q2 {units nx} mb {w l ng} mref {w l ng} rref {w l}
        re {w l} re_bypass {} rla {w l} rlb {w l} diode {} rf1 {w l} rf2 {w l} cb {w l across}
    }
    dict for {key fields} $required {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
        foreach field $fields {
            if {![dict exists $result $key $field]} {
                error "$path: $key has no $field"
            }
            if {$field ni {across} && [catch {number [dict get $result $key $field]}]} {
                error "$path: $key $field is not a number: [dict get $result $key $field]"
            }
        }
    }
    foreach key [dict keys $result] {
        if {![dict exists $required $key]} {
            error "$path: unknown key $key"
        }
    }
    if {[dict get $result bias] ne "self"} {
        error "$path: bias form [dict get $result bias] is not built, only self"
    }
    if {[dict get $result cb across] ni {rf1 rf2}} {
        error "$path: cb across must be rf1 or rf2"
    }
    foreach stage {q1 q2} {
        set units [dict get $result $stage units]
        set nx [dict get $result $stage nx]
        if {![string is integer -strict $units] || $units < 1} {
            error "$path: $stage units must be a positive integer"
        }
        if {![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
            error "$path: $stage nx must be an integer from 1 to 10"
        }
    }
    return $result
}
