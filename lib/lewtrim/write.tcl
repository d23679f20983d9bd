# SPICE netlist of a darlington_amp sizing result
namespace eval ::lewtrim::write {}

proc ::lewtrim::write::rppd {name a b size} {
    return "$name $a $b vss rppd w=[dict get $size w] l=[dict get $size l] b=0 m=1"
}

proc ::lewtrim::write::hv_nmos {name drain gate size} {
    return "$name $drain $gate vss vss sg13_hv_nmos w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng] m=1"
}

proc ::lewtrim::write::cmim {name plus minus size} {
    return "$name $plus $minus cap_cmim w=[dict get $size w] l=[dict get $size l] m=1"
}

# One half; every drawn unit of Q1 and Q2 is its own instance, so that the schematic and the
# layout carry the same mismatch draws.
proc ::lewtrim::write::half {result side} {
    set upper [string toupper $side]
    set input [expr {$side eq "p" ? "inp" : "inn"}]
    set output [expr {$side eq "p" ? "outp" : "outn"}]
    set tap t$side
    set base2 b2$side
    set emitter2 e2$side
    set feedback f$side
    set lines [list "* half $side"]

    for {set unit 1} {$unit <= [dict get $result q1 units]} {incr unit} {
        lappend lines "XQ1${upper}_$unit $tap $input $base2 vss npn13G2 Nx=[dict get $result q1 nx]"
    }
    for {set unit 1} {$unit <= [dict get $result q2 units]} {incr unit} {
        lappend lines "XQ2${upper}_$unit $output $base2 $emitter2 vss npn13G2 Nx=[dict get $result q2 nx]"
    }
    lappend lines [hv_nmos XMB$upper $base2 nbias [dict get $result mb]]
    lappend lines [rppd XRE$upper $emitter2 vss [dict get $result re]]
    if {[dict get $result re_bypass] ne "none"} {
        lappend lines [cmim XCE$upper $emitter2 vss [dict get $result re_bypass]]
    }
    lappend lines [rppd XRLA$upper vdd $tap [dict get $result rla]]

    # The tracking diode sits between RLB and the output, so its drop follows VBE
    if {[dict get $result diode] eq "none"} {
        lappend lines [rppd XRLB$upper $tap $output [dict get $result rlb]]
    } else {
        set anode d$side
        lappend lines [rppd XRLB$upper $tap $anode [dict get $result rlb]]
        lappend lines "XQD$upper $anode $anode $output vss npn13G2 Nx=[dict get $result diode nx]"
    }

    lappend lines [rppd XRF1$upper $tap $feedback [dict get $result rf1]]
    lappend lines [rppd XRF2$upper $feedback $input [dict get $result rf2]]
    if {[dict get $result cb across] eq "rf1"} {
        lappend lines [cmim XCB$upper $tap $feedback [dict get $result cb]]
    } else {
        lappend lines [cmim XCB$upper $feedback $input [dict get $result cb]]
    }
    return $lines
}

proc ::lewtrim::write::spice {result {source ""}} {
    set block [dict get $result block]
    set lines [list "* $block: differential Darlington feedback amplifier, written by lewtrim write" \
        "* from $source" \
        ".subckt $block inp inn outp outn vdd vss" "" \
        "* bias reference, shared by both halves" \
        [rppd XRREF vdd nbias [dict get $result rref]] \
        [hv_nmos XMREF nbias nbias [dict get $result mref]] ""]
    lappend lines {*}[half $result p] ""
    lappend lines {*}[half $result n]
    lappend lines ".ends $block"
    return "[join $lines \n]\n"
}
