# Sizing results and block specs: Tcl dict files with comment lines
namespace eval ::lewtrim::result {
    # The largest w or l of any device in um, the top of the widest range that the block specs
    # search (re.w of the tail form)
    variable largest 2000

    # Device kind of each sized key
    variable kinds {
        re rppd rla rppd rlb rppd rf1 rppd rf2 rppd rref rppd
        cb cap_cmim cn cap_cmim re_bypass cap_cmim
        mb sg13_hv_nmos mref sg13_hv_nmos mt sg13_hv_nmos
        mp sg13_hv_pmos mpref sg13_hv_pmos mpair sg13_hv_nmos
    }

    # Least w and l in um of each kind and the kit's layout rule that sets it. Rppd.a is the
    # resistor's GatPoly width and Rppd.e its SalBlock length, MIM.a the capacitor's width.
    # Gat.a3 and Gat.a4 are the gate lengths of the 3.3 V nfet and pfet, whose width is at
    # least one finger of Act.a.
    variable least {
        rppd         {w {0.5 Rppd.a} l {0.5 Rppd.e}}
        cap_cmim     {w {1.14 MIM.a} l {1.14 MIM.a}}
        sg13_hv_nmos {w {0.15 Act.a} l {0.45 Gat.a3}}
        sg13_hv_pmos {w {0.15 Act.a} l {0.4 Gat.a4}}
    }

    # Area of one MIM device in um2, from MIM.f to MIM.g
    variable mim_area {1.3 MIM.f 5625 MIM.g}

    # Width of one FET finger in um, at least Act.a
    variable finger {0.15 Act.a}
}

# A dict file as its text without comment lines. A key given twice at the top level is refused,
# and so is a name given twice inside the value of a key of NESTED, a dict of keys and the label
# that the message gives their names.
proc ::lewtrim::result::load {path {nested {}}} {
    if {[file isdirectory $path]} {
        error "$path is a folder, not a file"
    }
    if {![file readable $path]} {
        error "missing file: $path"
    }
    set channel [open $path]
    set lines {}
    set blanked {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*#} $line]} {
            lappend blanked ""
        } else {
            lappend lines $line
            lappend blanked $line
        }
    }
    close $channel
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        error "$path is not a list of keys and values"
    }

    # Repeated names, found in the text with its comment lines left blank so that every word
    # keeps the line of the file
    set words [words [join $blanked \n] 1]
    repeated $path key $words
    foreach {key value} $words {
        set name [lindex $key 1 0]
        if {![dict exists $nested $name]} {
            continue
        }
        lassign $value line word
        set inner [expr {[string index $word 0] in {\{ \"} ? [string range $word 1 end-1] : $word}]
        if {[catch {dict size $inner}]} {
            continue
        }
        repeated $path [dict get $nested $name] [words $inner $line]
    }
    return $text
}

# Words of a list text as {line word} pairs, each word as written and on the line where it
# begins, counted from FIRST
proc ::lewtrim::result::words {text first} {
    set result {}
    set line $first
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char]} {
            if {$char eq "\n"} {
                incr line
            }
            incr index
            continue
        }
        set start $index
        set start_line $line
        set depth 0
        set quoted [expr {$char eq "\""}]
        set braced [expr {$char eq "\{"}]
        if {$quoted} {
            incr index
        }
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\\"} {
                incr index
                if {[string index $text $index] eq "\n"} {
                    incr line
                }
            } elseif {$braced && $char eq "\{"} {
                incr depth
            } elseif {$braced && $char eq "\}"} {
                incr depth -1
                if {$depth == 0} {
                    incr index
                    break
                }
            } elseif {$quoted && $char eq "\""} {
                incr index
                break
            } elseif {!$braced && !$quoted && [string is space $char]} {
                break
            }
            if {$char eq "\n"} {
                incr line
            }
            incr index
        }
        lappend result [list $start_line [string range $text $start [expr {$index - 1}]]]
    }
    return $result
}

# The first name of the keys of WORDS that is given twice, with the lines of both
proc ::lewtrim::result::repeated {path label words} {
    set seen {}
    foreach {key value} $words {
        lassign $key line word
        set name [lindex $word 0]
        if {[dict exists $seen $name]} {
            set first [dict get $seen $name]
            if {$first == $line} {
                error "$path: $label $name twice on line $line"
            }
            error "$path: $label $name on lines $first and $line"
        }
        dict set seen $name $line
    }
}

# A sizing result, checked against the keys every writer and model needs. The self-biased form
# takes its sink reference from RREF; the tail form takes it from the ibias pin and adds the tail
# sink, the neutralisation capacitors, the optional pmos sources into the taps and the optional
# cross-coupled pair at the outputs with its sink. A tail result written before the pair was built
# has neither pair key, which reads as no pair.
proc ::lewtrim::result::sizing {path} {
    set devices {}
    foreach key {q1 q2 mb mref mt re re_bypass rla rlb diode rf1 rf2 cb rref cn mp mpref pair mpair} {
        dict set devices $key "$key field"
    }
    set result [load $path $devices]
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
            set required [dict merge $common {mt {units w l ng} cn {} mp {} mpref {} pair {} mpair {}}]
            if {![dict exists $result pair] && ![dict exists $result mpair]} {
                dict set result pair none
                dict set result mpair none
            }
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

# Every size of a result within its range and every count whole, so that no netlist is written
# and no run started with a size that the kit cannot draw
proc ::lewtrim::result::check_sizes {result} {
    foreach stage {q1 q2} {
        ::lewtrim::spice::count "$stage units" [dict get $result $stage units]
        ::lewtrim::spice::count "$stage nx" [dict get $result $stage nx] 1 10
    }
    set sized {mb mref re rla rlb rf1 rf2 cb}
    if {[dict get $result bias] eq "self"} {
        lappend sized rref
    } else {
        lappend sized mt
        ::lewtrim::spice::count "mt units" [dict get $result mt units]
    }
    foreach key $sized {
        device $key [dict get $result $key]
    }

    # The writer draws RE and its bypass as one device a Q2 unit, each of an equal share of the
    # width or length that the result gives, so each share is held to the kit's rules as well.
    # The bypass is held in options.
    set units [dict get $result q2 units]
    set re [dict get $result re]
    set share [format %gu [expr {[::lewtrim::spice::number [dict get $re w]] * 1e6 / $units}]]
    if {[catch {device re [dict replace $re w $share]} message]} {
        error "re w [dict get $re w] over $units units of Q2: $message"
    }
}

# One device's w and l, then its fingers or its area. Gives w and l in um.
proc ::lewtrim::result::device {key size} {
    variable kinds
    variable mim_area
    variable finger
    set w [dimension $key w [dict get $size w]]
    set l [dimension $key l [dict get $size l]]
    switch -- [dict get $kinds $key] {
        cap_cmim {
            lassign $mim_area low low_rule high high_rule
            set area [expr {$w * $l}]
            if {![within $area $low $high]} {
                error "$key area is [format %.6g $area] um2 (w [dict get $size w] by l [dict get $size l]),\
                    outside $low um2 ($low_rule) to $high um2 ($high_rule)"
            }
        }
        sg13_hv_nmos - sg13_hv_pmos {
            set ng [::lewtrim::spice::count "$key ng" [dict get $size ng]]
            lassign $finger low rule
            set width [expr {$w / $ng}]
            if {![within $width $low Inf]} {
                error "$key finger width is [format %.6g $width]u (w [dict get $size w] over ng $ng), below ${low}u ($rule)"
            }
        }
    }
    return [list $w $l]
}

# A w or l of a device in um, from the kit's least for the device's kind to the project's largest
proc ::lewtrim::result::dimension {key field text} {
    variable kinds
    variable least
    variable largest
    set value [expr {[::lewtrim::spice::size "$key $field" $text] * 1e6}]
    lassign [dict get $least [dict get $kinds $key] $field] low rule
    if {![within $value $low $largest]} {
        error "$key $field is $text, outside ${low}u ($rule) to ${largest}u (the project's largest size)"
    }
    return $value
}

# Bounds are met to a part in 1e9, because a size read through its suffix can land just off the
# bound, as 0.45u gives 0.44999999999999996 um.
proc ::lewtrim::result::within {value low high} {
    expr {$value >= $low * (1 - 1e-9) && $value <= $high * (1 + 1e-9)}
}

# A block spec's range of a device's w or l, {real LEAST MOST} with units, as the range in um that
# the search works in
proc ::lewtrim::result::size_range {name range} {
    variable kinds
    variable least
    variable largest
    lassign [split $name .] key field
    if {![dict exists $kinds $key]} {
        error "$name is the size of no device of the sizing"
    }
    lassign $range kind low high
    if {$kind ne "real"} {
        error "$name is a size, so its kind must be real, not $kind"
    }
    set bounds {}
    foreach text [list $low $high] {
        if {[catch {::lewtrim::spice::number $text} value]} {
            error "$name has no positive range from least to most: {$range}"
        }
        if {![::lewtrim::spice::scaled $text]} {
            error "$name range {$range} has no unit: $text"
        }
        lappend bounds [format %.12g [expr {$value * 1e6}]]
    }
    lassign $bounds low_um high_um
    if {$low_um <= 0 || $low_um > $high_um} {
        error "$name has no positive range from least to most: {$range}"
    }
    lassign [dict get $least [dict get $kinds $key] $field] least_um rule
    if {![within $low_um $least_um $largest] || ![within $high_um $least_um $largest]} {
        error "$name range {$range} is outside ${least_um}u ($rule) to ${largest}u (the project's largest size)"
    }
    return [list real $low_um $high_um]
}

# The optional devices, each none or a device of its own
proc ::lewtrim::result::options {result path} {
    set bypass [dict get $result re_bypass]
    if {$bypass ne "none"} {
        foreach field {w l} {
            if {[catch {dict get $bypass $field} value] || [catch {::lewtrim::spice::number $value}]} {
                error "$path: re_bypass must be none or a cap_cmim {w W l L}, not: $bypass"
            }
        }
        if {[catch {device re_bypass $bypass} message]} {
            error "$path: $message"
        }
        set units [dict get $result q2 units]
        set share [format %gu [expr {[::lewtrim::spice::number [dict get $bypass l]] * 1e6 / $units}]]
        if {[catch {device re_bypass [dict replace $bypass l $share]} message]} {
            error "$path: re_bypass l [dict get $bypass l] over $units units of Q2: $message"
        }
    }
    if {[dict get $result bias] eq "tail"} {
        option_device $result $path cn {w l} "a cap_cmim {w W l L}"
        option_device $result $path mp {w l ng} "an sg13_hv_pmos {w W l L ng N}"
        option_device $result $path mpref {w l ng} "an sg13_hv_pmos {w W l L ng N}"
        if {([dict get $result mp] eq "none") != ([dict get $result mpref] eq "none")} {
            error "$path: mp and mpref are both none or both devices, because the sources need their reference"
        }
        set pair [dict get $result pair]
        if {$pair ne "none"} {
            if {[catch {dict size $pair} fields] || $fields != 1 || ![dict exists $pair nx] ||
                    ![string is integer -strict [set nx [dict get $pair nx]]] || $nx < 1 || $nx > 10} {
                error "$path: pair must be none or an npn13G2 pair {nx N} with N from 1 to 10, not: $pair"
            }
        }
        option_device $result $path mpair {w l ng} "an sg13_hv_nmos {w W l L ng N}"
        if {($pair eq "none") != ([dict get $result mpair] eq "none")} {
            error "$path: pair and mpair are both none or both devices, because the pair needs its sink"
        }
    }
    set diode [dict get $result diode]
    if {$diode ne "none"} {
        if {[catch {dict get $diode nx} nx] || ![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
            error "$path: diode must be none or an npn13G2 {nx N} with N from 1 to 10, not: $diode"
        }
    }
}

# An optional device of the tail form: none, or every field given and every size in its range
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
    }
    if {[catch {device $key $device} message]} {
        error "$path: $message"
    }
}
