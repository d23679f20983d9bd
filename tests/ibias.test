# The ibias generator of the benches and the decks that carry it
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
set cases [file join $root tests cases]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2

set body "Vsupply vdd 0 {vdd}\nXdut inp inn outp outn vdd 0 darlington_amp\n.control\nop\n.endc"

proc dut_line {text} {
    lindex [regexp -all -inline -line {^Xdut .*$} $text] 0
}

# One ngspice run of the dc bench on a stand-in cell at a temperature and ibias scale
proc run_dc {name cell temp scale} {
    set folder [file join $::root build tests ibias $name]
    file delete -force $folder
    file mkdir $folder
    file copy [::lewtrim::run::spiceinit] $folder
    set corner [dict create process tt hbt typ res typ cap typ temp $temp vdd 3.3 params {vdd_lv 1.2}]
    set deck [::lewtrim::bench::deck $name $corner $cell \
        [::lewtrim::bench::body [file join $::root benches dc.sp]] "" $scale]
    set log [lindex [::lewtrim::run::batch [list [list $folder $deck]] 1] 0]
    ::lewtrim::run::values $log
}

# Pin in the deck

test ibias-pin-last {ibias is added where the cell has it, after vss} -body {
    dut_line [::lewtrim::bench::with_pin $body {inp inn outp outn vdd vss ibias} ibias]
} -result {Xdut inp inn outp outn vdd 0 ibias darlington_amp}

test ibias-pin-first {ibias first in the cell's ports comes first in the call} -body {
    dut_line [::lewtrim::bench::with_pin $body {ibias inp inn outp outn vdd vss} ibias]
} -result {Xdut ibias inp inn outp outn vdd 0 darlington_amp}

test ibias-pin-count {a call whose node count is not the cell's fails} -body {
    ::lewtrim::bench::with_pin "Xdut inp inn outp outn 0 darlington_amp" {inp inn outp outn vdd vss ibias} ibias
} -returnCodes error -result "the bench's Xdut line has 5 nodes, the cell has 6 ports besides ibias"

test ibias-pin-two-calls {a bench with two Xdut lines fails} -body {
    ::lewtrim::bench::with_pin "$body\n$body" {inp inn outp outn vdd vss ibias} ibias
} -returnCodes error -result "the bench has 2 Xdut lines, not one"

test ibias-pin-no-call {a bench without an Xdut line fails} -body {
    ::lewtrim::bench::with_pin "Vsupply vdd 0 3.3" {inp inn outp outn vdd vss ibias} ibias
} -returnCodes error -result "the bench has 0 Xdut lines, not one"

test ibias-deck-self {a cell without the pin gets neither the generator nor a scale} -body {
    set corner [dict create process tt hbt typ res typ cap typ temp 27 vdd 3.3]
    set deck [::lewtrim::bench::deck test $corner [file join $cases self_block.spice] $body]
    list [regexp {ibias} $deck] [dut_line $deck]
} -result {0 {Xdut inp inn outp outn vdd 0 darlington_amp}}

test ibias-deck-scale {a cell with the pin gets the generator at the given scale} -body {
    set corner [dict create process tt hbt typ res typ cap typ temp 27 vdd 3.3]
    set deck [::lewtrim::bench::deck test $corner [file join $cases dc_ibias.spice] $body "" 1.03]
    list [regexp -line {^\.include ".*/benches/ibias\.inc"$} $deck] [regexp -line {^\.param ibias_scale=1\.03$} $deck] [dut_line $deck]
} -result {1 1 {Xdut inp inn outp outn vdd 0 ibias darlington_amp}}

test ibias-deck-bad-scale {a scale that is no number above zero fails} -body {
    set corner [dict create process tt hbt typ res typ cap typ temp 27 vdd 3.3]
    ::lewtrim::bench::deck test $corner [file join $cases dc_ibias.spice] $body "" 0
} -returnCodes error -result "the ibias scale must be a number above zero, not '0'"

test ibias-no-subckt {a cell netlist without a subcircuit fails} -body {
    ::lewtrim::bench::ports [file join $cases no_subckt.spice]
} -returnCodes error -match glob -result "*no_subckt.spice holds no .subckt"

# Generator law

test ibias-law {nominal current, law and tolerance from the include} -body {
    dict map {key value} [::lewtrim::bench::ibias] {format %.6g $value}
} -result {nominal 0.0002 law 0.35 tolerance 0.03}

test ibias-scales {the tolerance's ends and nominal with the pin, nominal alone without} -body {
    list [::lewtrim::bench::scales [file join $cases dc_ibias.spice]] \
        [::lewtrim::bench::scales [file join $cases self_block.spice]]
} -result {{0.97 1 1.03} 1}

# 200 uA * 1.03 * (398.15 / 300.15)^0.35 = 227.41 uA
test ibias-at-hot {the law at 125 C and 3% high, worked by hand} -body {
    format %.2f [expr {[::lewtrim::bench::ibias_at 125 1.03] * 1e6}]
} -result 227.41

# The stand-in draws 10 mA from vdd through 330 ohm and sinks ibias into 1 kohm, so the supply
# reads 10 mA plus ibias and the pin sits at ibias times 1 kohm.
test ibias-supply-hot {the dc bench's supply current includes ibias, at 125 C and 3% high} -body {
    set values [run_dc hot [file join $cases dc_ibias.spice] 125 1.03]
    format %.4f [dict get $values idd_ma]
} -result [format %.4f [expr {10.0 + 0.22741}]]

test ibias-supply-cold {the same at -40 C and 3% low: 200 uA * 0.97 * (233.15 / 300.15)^0.35 = 177.58 uA} -body {
    set values [run_dc cold [file join $cases dc_ibias.spice] -40 0.97]
    format %.4f [dict get $values idd_ma]
} -result [format %.4f [expr {10.0 + 0.17758}]]
