# lewtrim check: the VCE verdict, the reading of operating-point logs and whole runs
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

proc read_case {name} {
    ::lewtrim::run::read_file [file join $::cases $name]
}

set limit [::lewtrim::check::limit [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]]]
set devices [::lewtrim::check::devices [read_case check_devices.spice]]

# Verdict

test check-limit {the limit is the vce_max row of the locked limits} -body {
    set limit
} -result 1.4

test check-reject {1.41 V is rejected, naming device and corner} -body {
    set verdict [::lewtrim::check::verdict {{XQ2P_1 slow_cold 1.41}} $limit]
    list [dict get $verdict pass] [dict get $verdict rejected]
} -result {0 {{XQ2P_1 slow_cold 1.41}}}

test check-accept {1.39 V is accepted} -body {
    set verdict [::lewtrim::check::verdict {{XQ2P_1 slow_cold 1.39}} $limit]
    list [dict get $verdict pass] [dict get $verdict largest] [dict get $verdict rejected]
} -result {1 {XQ2P_1 slow_cold 1.39} {}}

test check-largest-first {the larger of two devices, listed first} -body {
    dict get [::lewtrim::check::verdict {{XQ2N_1 typical_cold 1.25} {XQ1P_1 typical_cold 0.88}} $limit] largest
} -result {XQ2N_1 typical_cold 1.25}

test check-largest-last {the larger of two devices, listed last} -body {
    dict get [::lewtrim::check::verdict {{XQ1P_1 typical_cold 0.88} {XQ2N_1 typical_cold 1.25}} $limit] largest
} -result {XQ2N_1 typical_cold 1.25}

test check-reject-among {only the device above the limit is rejected, and it is the largest} -body {
    set verdict [::lewtrim::check::verdict {{XQ1P_1 fast_hot 0.72} {XQ2P_1 slow_cold 1.55} {XQ2P_1 typical 1.11}} $limit]
    list [dict get $verdict pass] [dict get $verdict largest] [dict get $verdict rejected]
} -result {0 {XQ2P_1 slow_cold 1.55} {{XQ2P_1 slow_cold 1.55}}}

test check-verdict-empty {no readings is no verdict} -body {
    ::lewtrim::check::verdict {} $limit
} -returnCodes error -result "no VCE to judge"

test check-verdict-nan {a reading that is no number is no verdict} -body {
    ::lewtrim::check::verdict {{XQ2P_1 typical 1.1} {XQ2N_1 typical nan}} $limit
} -returnCodes error -result "VCE of XQ2N_1 at typical is no finite number: nan"

# Devices and operating-point logs

test check-devices {every npn13G2 with its collector, base and emitter, the diode too} -body {
    set devices
} -result {{XQ1P_1 tp inp b2p} {XQ2P_1 outp b2p e2p} {XQDP dp dp outp}}

test check-probes {ports are probed at the top level, inner nets inside the block} -body {
    list [::lewtrim::check::probe outp] [::lewtrim::check::probe b2p] [::lewtrim::check::probe vss]
} -result {v(outp) v(xdut.b2p) 0}

test check-no-device {a netlist without npn13G2 fails} -body {
    ::lewtrim::check::devices [read_case attenuator_6db.spice]
} -returnCodes error -result "the netlist holds no npn13G2"

test check-op-complete {a complete log gives every VCE, Q2's VCB, the collector currents and the levels} -body {
    set reading [::lewtrim::check::readings [read_case check_op_complete.log] slow_cold $devices]
    list [dict get $reading vce] [dict get $reading levels vcb] [dict get $reading levels ic] \
        [dict get $reading levels vcm_in_v] [dict get $reading levels idd_ma]
} -result {{{XQ1P_1 slow_cold 8.829000e-01} {XQ2P_1 slow_cold 1.274300e+00} {XQDP slow_cold 8.900000e-01}} {XQ2P_1 3.565000e-01} {XQ1P_1 4.461000e-01 XQ2P_1 1.984000e+00 XQDP 1.984000e+00} 1.811200e+00 1.976560e+01}

test check-op-garbled {a garbled value fails} -body {
    ::lewtrim::check::readings [read_case check_op_garbled.log] slow_cold $devices
} -returnCodes error -result "unparsed value of vce_xq2p_1 in the operating point at slow_cold: vce_xq2p_1 = 1.27430O+00"

test check-op-missing {a log that stops before a device fails} -body {
    ::lewtrim::check::readings [read_case check_op_missing.log] slow_cold $devices
} -returnCodes error -result "no vce_xq2p_1 in the operating point at slow_cold"

test check-op-empty {an empty log fails} -body {
    ::lewtrim::check::readings "" slow_cold $devices
} -returnCodes error -result "no vce_xq1p_1 in the operating point at slow_cold"

# Whole runs at the seven corners

test check-run-pass {the hand-sized first cut passes, its largest VCE on Q2 when cold} -body {
    ::lewtrim::check [file join $cases check_sizing_first_cut.tcl] --jobs 4 --no-wiring
} -match glob -output "*input common mode * V at fast_hot to * V at slow_cold
*DAC codes 0, 32 and 63 not run*
pass: largest VCE 1.2* V on XQ2P_1 at slow_cold, limit 1.4 V; largest port current * uA at *, limit 10 uA
least currents: supply * mA at * (least 5 mA); q1 * mA on XQ1* at * (least 0.05 mA); q2 * mA on XQ2* at * (least 0.2 mA)
"

test check-run-reject {a short RLB lifts Q2 above the limit, and the check names it} -body {
    ::lewtrim::check [file join $cases check_sizing_short_rlb.tcl] --jobs 4 --no-wiring
} -returnCodes error -match glob -output * -result "* readings of VCE above the vce_max limit of 1.4 V, the largest 1.* V on XQ2P_1 at slow_cold:
*  XQ2P_1     at slow_cold      VCE 1.*"

test check-run-missing {a missing sizing result fails} -body {
    ::lewtrim::check [file join $cases no_such_sizing.tcl]
} -returnCodes error -match glob -result "missing file: *no_such_sizing.tcl"

cleanupTests

# A source of another block holds the inputs at its own level. The tail form's inputs sit at 1.73
# to 2.10 V when open, so 1.9 V drives current into or out of them at every corner but typical, and
# at fast_cold the lower base lifts Q2's VCE past the limit.
test check-input-level-foreign {the tail form with its inputs held at 1.9 V fails the port and VCE rows} -body {
    ::lewtrim::check [file join $cases write_tail.tcl] --jobs 4 --input-level 1.9
} -returnCodes error -match glob -output "*inputs held at 1.9 V*" -result "* readings of VCE above the vce_max limit of 1.4 V, the largest 1.* V on XQ2* at fast_cold, ibias *
* readings of port DC current above the port_dc_current limit of 10 uA, the largest * uA at *"

test check-input-level-garbled {an input level that is no voltage fails before any run} -body {
    ::lewtrim::check [file join $cases write_tail.tcl] --input-level high
} -returnCodes error -result "--input-level needs a voltage from 0 to the supply, not 'high'"

# Port current verdict, against our own port_dc_current row

set port_limit [::lewtrim::check::port_limit [file join $root signoff darlington_amp.toml]]

test check-port-limit {the port limit is our own row of the sign-off configuration} -body {
    set port_limit
} -result 10

test check-port-reject {10.01 uA is rejected} -body {
    dict get [::lewtrim::check::verdict {{ports fast_hot 10.01}} $port_limit "port current"] pass
} -result 0

test check-port-accept {9.99 uA is accepted} -body {
    dict get [::lewtrim::check::verdict {{ports fast_hot 9.99}} $port_limit "port current"] pass
} -result 1

test check-port-largest-first {the larger of two corners, listed first} -body {
    dict get [::lewtrim::check::verdict {{ports fast_hot 3.0} {ports slow_cold 1.9}} $port_limit "port current"] largest
} -result {ports fast_hot 3.0}

test check-port-largest-last {the larger of two corners, listed last} -body {
    dict get [::lewtrim::check::verdict {{ports slow_cold 1.9} {ports fast_hot 3.0}} $port_limit "port current"] largest
} -result {ports fast_hot 3.0}

test check-port-nan {a port current that is no number is no verdict} -body {
    ::lewtrim::check::verdict {{ports typical nan}} $port_limit "port current"
} -returnCodes error -result "port current of ports at typical is no finite number: nan"

test check-port-no-row {a configuration without the port row fails} -body {
    ::lewtrim::check::port_limit [file join $cases no_corner.toml]
} -returnCodes error -match glob -result "*no_corner.toml has no port_dc_current row"
