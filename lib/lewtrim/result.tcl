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

# A sizing result, checked against the keys every writer and model needs. The self-biased form
# takes its sink reference from RREF; the tail form takes it from the ibias pin and adds the tail
# sink, the neutralisation capacitors and the optional pmos sources into the taps.
proc ::lewtrim::result::sizing {path} {
    set result [load $path]
    set common {
        block {} spec {} bias {} q1 {units nx} q2 {units nx} mb {w l ng} mref {w l ng}
        re {w l} re_bypass {} rla {w l} rlb {w l} diode {} rf1 {w l} rf2 {w l} cb {w l across}
    }
    if {![dict exists $result bias]} {
        error "$path has no bias"
    }
    switch -- [dict get $result bias] {
        self {
            set required [dict merge $common {rref {w l}}]
        }
        tail {
            set required [dict merge $common {mt {units w l ng} cn {} mp {} mpref {}}]
        }
        default {
            error "$path: bias form [dict get $result bias] is not built, only self and tail"
        }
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
    set sized {mb mref re rla rlb rf1 rf2 cb}
    set fingered {mb mref}
    if {[dict get $result bias] eq "self"} {
        lappend sized rref
    } else {
        lappend sized mt
        lappend fingered mt
        ::lewtrim::spice::count "mt units" [dict get $result mt units]
    }
    foreach key $sized {
        foreach field {w l} {
            ::lewtrim::spice::size "$key $field" [dict get $result $key $field]
        }
    }
    foreach key $fingered {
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
    if {[dict get $result bias] eq "tail"} {
        option_device $result $path cn {w l} "a cap_cmim {w W l L}"
        option_device $result $path mp {w l ng} "an sg13_hv_pmos {w W l L ng N}"
        option_device $result $path mpref {w l ng} "an sg13_hv_pmos {w W l L ng N}"
        if {([dict get $result mp] eq "none") != ([dict get $result mpref] eq "none")} {
            error "$path: mp and mpref are both none or both devices, because the sources need their reference"
        }
    }
    set diode [dict get $result diode]
    if {$diode ne "none"} {
        if {[catch {dict get $diode nx} nx] || ![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
            error "$path: diode must be none or an npn13G2 {nx N} with N from 1 to 10, not: $diode"
        }
    }
}

# An optional device of the tail form: none, or every size field above zero
proc ::lewtrim::result::option_device {result path key fields kind} {
    set device [dict get $result $key]
    if {$device eq "none"} {
        return
    }
    if {[catch {dict size $device}]} {
        error "$path: $key must be none or $kind, not: $device"
    }
    foreach field $fields {
        if {![dict exists $device $field]} {
            error "$path: $key must be none or $kind, not: $device"
        }
        if {$field eq "ng"} {
            set check [list ::lewtrim::spice::count "$key ng" [dict get $device ng]]
        } else {
            set check [list ::lewtrim::spice::size "$key $field" [dict get $device $field]]
        }
        if {[catch $check message]} {
            error "$path: $message"
        }
    }
}
