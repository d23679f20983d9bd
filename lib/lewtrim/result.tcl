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
    if {[catch {check_sizes $result} message]} {
        error "$path: $message"
    }
    options $result $path
    return $result
}

# Every size of a result above zero and every count whole, so that no netlist is written and no
# run started with a size that the kit cannot draw
proc ::lewtrim::result::check_sizes {result} {
    foreach stage {q1 q2} {
        ::lewtrim::spice::count "$stage units" [dict get $result $stage units]
        ::lewtrim::spice::count "$stage nx" [dict get $result $stage nx] 1 10
    }
    foreach key {mb mref rref re rla rlb rf1 rf2 cb} {
        foreach field {w l} {
            ::lewtrim::spice::size "$key $field" [dict get $result $key $field]
        }
    }
    foreach key {mb mref} {
        ::lewtrim::spice::count "$key ng" [dict get $result $key ng]
    }
}

# The optional devices, each none or a device of its own
proc ::lewtrim::result::options {result path} {
    set bypass [dict get $result re_bypass]
    if {$bypass ne "none"} {
        foreach field {w l} {
            if {[catch {dict get $bypass $field} value] || [catch {::lewtrim::spice::number $value}]} {
                error "$path: re_bypass must be none or a cap_cmim {w W l L}, not: $bypass"
            }
            if {[catch {::lewtrim::spice::size "re_bypass $field" $value} message]} {
                error "$path: $message"
            }
        }
    }
    set diode [dict get $result diode]
    if {$diode ne "none"} {
        if {[catch {dict get $diode nx} nx] || ![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
            error "$path: diode must be none or an npn13G2 {nx N} with N from 1 to 10, not: $diode"
        }
    }
}
