# Wire resistance of RC extractions: reader, reduction, wiring table and the sizer's netlist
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set schematic [::lewtrim::run::read_file [file join $cases wiring_schematic.spice]]

proc terminals {name} {
    set extracted [::lewtrim::wires::read [file join $::cases $name] darlington_amp]
    set result {}
    foreach terminal [::lewtrim::wires::terminals $extracted $::schematic] {
        dict set result [dict get $terminal instance].[dict get $terminal net] $terminal
    }
    return $result
}

# Reader

test wiring-net-of-piece {a piece NET__something belongs to NET, the main node to itself} -body {
    lmap piece {b2p__emitter62xt15 VSS__label5xt87 outp e2p_3__emitter1xt0} {::lewtrim::wires::net $piece}
} -result {b2p vss outp e2p_3}

test wiring-capacitors-on-pieces {capacitors on pieces count for their nets} -body {
    ::lewtrim::bench::capacitors [file join $cases wiring_hand.spice] darlington_amp
} -result {{outp vss 2e-15} {e2p_1 vss 1e-15} {inp inn 5e-16}}

test wiring-missing-file {a missing extracted netlist fails} -body {
    ::lewtrim::wires::read [file join $cases no_such_extraction.spice] darlington_amp
} -returnCodes error -match glob -result "missing parasitics netlist: *no_such_extraction.spice"

test wiring-garbled-resistor {a wire resistor without a value fails, naming its line} -body {
    ::lewtrim::wires::read [file join $cases wiring_garbled_resistor.spice] darlington_amp
} -returnCodes error -match glob -result "*wiring_garbled_resistor.spice line 31: unparsed resistor 'Rw6 outp outp__label2xn0'"

test wiring-unparsed-line {a line of no known kind inside the subcircuit fails} -body {
    ::lewtrim::bench::capacitors [file join $cases wiring_unparsed_line.spice] darlington_amp
} -returnCodes error -match glob -result "*wiring_unparsed_line.spice line 56: unparsed line 'D0 vss__label5xt0 net_1_2_n3 dantenna'"

# Reduction, against the hand values in wiring_hand.spice

test wiring-bridge {a bridge that no series or parallel step reduces: 1.4 ohm} -body {
    near [dict get [terminals wiring_hand.spice] XREP_1.e2p_1 ohm] 1.4 0.001
} -result 1

test wiring-series-parallel {4 ohm in series with 20 ohm in parallel with 30 ohm, a spur and an island aside: 16 ohm} -body {
    near [dict get [terminals wiring_hand.spice] XRLBP.outp ohm] 16.0 0.001
} -result 1

test wiring-parallel-segments {two segments of one resistor, each 10 ohm from the input, are one terminal: 5 ohm} -body {
    near [dict get [terminals wiring_hand.spice] XRF2P.inp ohm] 5.0 0.001
} -result 1

test wiring-single-wires {single wires of half n give their own values} -body {
    set found [terminals wiring_hand.spice]
    lmap key {XREN_1.e2n_1 XREN_2.e2n_2 XRLBN.outn XRF2N.inn} {
        near [dict get $found $key ohm] [dict get {XREN_1.e2n_1 3.0 XREN_2.e2n_2 5.0 XRLBN.outn 24.0 XRF2N.inn 7.0} $key] 0.001
    }
} -result {1 1 1 1}

test wiring-npn-main {npn13G2 terminals sit on the main node with 0 ohm, a group of alike units included} -body {
    set found [terminals wiring_hand.spice]
    lmap key {XQ1P_1.inp XQ1P_2.tp XQ2P_1.e2p_1 XQ2N_2.outn} {
        list [dict get $found $key main] [dict get $found $key ohm]
    }
} -result {{1 0.0} {1 0.0} {1 0.0} {1 0.0}}

test wiring-star {three terminals of a delta get the arms of its star: 6, 10 and 15 ohm} -body {
    set found [terminals wiring_hand.spice]
    lmap {key ohm} {XCBP.fp 6.0 XRF1P.fp 10.0 XRF2P.fp 15.0} {
        list [near [dict get $found $key ohm] $ohm 0.001] [dict get $found $key exact]
    }
} -result {{1 1} {1 1} {1 1}}

test wiring-exact {one terminal off the main node is exact, two off the main node that Q1 sits on are not} -body {
    set found [terminals wiring_hand.spice]
    lmap key {XRLBP.outp XRF2N.fn XRLBN.tn XRF1N.tn XCBN.tn} {
        list [dict get $found $key exact] [format %.3f [dict get $found $key ohm]]
    }
} -result {{1 16.000} {1 8.000} {0 0.000} {0 2.000} {0 3.000}}

# Mesh of a net whose terminals share their paths, against the hand values in wiring_mesh.spice

test wiring-mesh-links {the tap's junction is eliminated: tp to RLB 6.5, to CB 8.667 and to RF1 5 ohm, RLB to CB 13 ohm} -body {
    set terminal [dict get [terminals wiring_mesh.spice] XRLBP.tp]
    set mesh [dict get $terminal mesh]
    set result [dict get $terminal label]
    foreach {first second ohm} {main XRLBP 6.5 main XCBP 8.6667 XRLBP XCBP 13.0 main XRF1P 5.0} {
        lappend result [near [expr {1.0 / [dict get $mesh $first $second]}] $ohm 1e-4] \
            [near [expr {1.0 / [dict get $mesh $second $first]}] $ohm 1e-4]
    }
    lappend result [dict exists $mesh XRF1P XRLBP] [dict exists $mesh XRF1P XCBP]
} -result {XRLBP 1 1 1 1 1 1 1 1 0 0}

test wiring-mesh-labels {Q1's units sit on the main node, each other terminal is labelled by its instance} -body {
    set found [terminals wiring_mesh.spice]
    lmap key {XQ1P_1.tp XQ1P_2.tp XRLBP.tp XCBP.tp XRF1P.tp XRF1N.tn} {dict get $found $key label}
} -result {main main XRLBP XCBP XRF1P XRF1N}

test wiring-reduce-shared-piece {two sets that share a piece are one point} -body {
    set graph [dict get [::lewtrim::wires::networks {{t t__j 2.0} {t__j t__b 3.0} {t__j t__c 4.0}}] t]
    lassign [::lewtrim::wires::mesh $graph t {{t__b} {t__b t__c}} {X1 X2}] labels mesh
    list $labels [format %.4f [expr {1.0 / [dict get $mesh main X1]}]]
} -result {{X1 X1} 3.7143}

test wiring-reduce-cut-off {a set cut off from the first has no conductance, and series gives none} -body {
    set graph [dict get [::lewtrim::wires::networks {{t t__b 2.0} {t__c t__d 3.0}}] t]
    list [::lewtrim::wires::reduce $graph {first t second t__b third t__c}] [::lewtrim::wires::series $graph t t__c]
} -result {{first {second 0.5} second {first 0.5}} {}}

test wiring-mesh-table {the table of wiring_mesh.spice holds each tap's links and no series entry of it} -body {
    set extracted [::lewtrim::wires::read [file join $cases wiring_mesh.spice] darlington_amp]
    set resistance [dict get [::lewtrim::size::wire_table $extracted $schematic] resistance]
    list [lmap key [lsort -dictionary [dict keys $resistance link.t*]] {list $key [format %.4g [dict get $resistance $key]]}] \
        [dict keys $resistance *.t?]
} -result {{{link.tn.main.XCBN 8.667} {link.tn.main.XRF1N 7} {link.tn.main.XRLBN 6.5} {link.tn.XCBN.XRLBN 13} {link.tp.main.XCBP 8.667} {link.tp.main.XRF1P 5} {link.tp.main.XRLBP 6.5} {link.tp.XCBP.XRLBP 13}} {}}

test wiring-mesh-shared-point {two instances at one point of a tap fail, since a link names one instance} -body {
    set extracted [::lewtrim::wires::read [file join $cases wiring_mesh_shared.spice] darlington_amp]
    ::lewtrim::size::wire_table $extracted $schematic
} -returnCodes error -result "net tp: XRLBP, XCBP share one point of the wiring, which no link can name"

test wiring-disconnected {a terminal with no path to the main node fails} -body {
    terminals wiring_disconnected.spice
} -returnCodes error -result "net outn: the terminal of XRLBN on outn__label3xt0 has no path to the main node outn"

test wiring-mismatch {a layout with other nets than the schematic fails, naming the instance} -body {
    terminals wiring_mismatch.spice
} -returnCodes error -result "no extracted device matches XREP_1 (rppd on e2p_1, vss)"

# Halves

test wiring-imbalance-n-larger {the largest difference between the halves, n half larger} -body {
    ::lewtrim::wires::imbalance {XRLBP.outp 16.0 XRLBN.outn 24.0 XRF2P.inp 5.0 XRF2N.inn 7.0}
} -result {XRLBP.outp 16.0 XRLBN.outn 24.0}

test wiring-imbalance-p-larger {the largest difference between the halves, p half larger and listed last} -body {
    ::lewtrim::wires::imbalance {XRF2N.inn 5.0 XRF2P.inp 7.0 XRLBN.outn 16.0 XRLBP.outp 24.0}
} -result {XRLBP.outp 24.0 XRLBN.outn 16.0}

test wiring-imbalance-units {unit terminals pair with the same unit of the other half} -body {
    ::lewtrim::wires::imbalance {XREP_1.e2p_1 1.4 XREP_2.e2p_2 2.6 XREN_1.e2n_1 3.0 XREN_2.e2n_2 5.0}
} -result {XREP_2.e2p_2 2.6 XREN_2.e2n_2 5.0}

# Wiring table

set first_cut [::lewtrim::result::sizing [file join $cases check_sizing_first_cut.tcl]]

proc table {name} {
    ::lewtrim::size::wiring [file join $::cases $name] darlington_amp $::first_cut
}

test wiring-table-negative {a negative resistance is refused, naming its key} -body {
    table wiring_negative.tcl
} -returnCodes error -match glob -result "*wiring_negative.tcl: resistance of XRF2P.inp is no number of ohms: -2.0"

test wiring-table-word {a resistance that is no number is refused, naming its key} -body {
    table wiring_word.tcl
} -returnCodes error -match glob -result "*wiring_word.tcl: resistance of XRLBP.outp is no number of ohms: 1O.5"

test wiring-table-unknown {a terminal that the block does not have is refused, naming its key} -body {
    table wiring_unknown.tcl
} -returnCodes error -match glob -result "*wiring_unknown.tcl: wiring resistance XRLCP.outp is no terminal of the block"

test wiring-table-supply {a ground return is refused, naming its key} -body {
    table wiring_supply.tcl
} -returnCodes error -match glob -result "*wiring_supply.tcl: resistance of XREP_1.vss is on a supply, where the sizer inserts only the vdd paths of RLA and RREF"

test wiring-table-supply-resistors {RLA's own branch from vdd goes in series with it} -body {
    set text [::lewtrim::size::netlist $::first_cut [table wiring_supply_resistors.tcl] ""]
    list [regexp -line {^Rwire_XRLAP_vdd vdd vdd_w_XRLAP 6.2$} $text] [regexp -line {^XRLAP vdd_w_XRLAP tp } $text]
} -result {1 1}

test wiring-table-old {a table without the resistance section loads and adds no resistor} -body {
    set wiring [table wiring_old.tcl]
    set text [::lewtrim::size::netlist $::first_cut $wiring ""]
    list [dict get $wiring resistance] [regexp -line {^Rwire} $text] [regexp -line {^Cwire_tp tp vss 60f$} $text]
} -result {{} 0 1}

test wiring-table-links {a table whose tap is a mesh loads with its links} -body {
    set resistance [dict get [table wiring_link_table.tcl] resistance]
    lmap key [lsort -dictionary [dict keys $resistance link.*]] {list $key [dict get $resistance $key]}
} -result {{link.tp.main.XCBP 8.667} {link.tp.main.XRF1P 5} {link.tp.main.XRLBP 6.5} {link.tp.XCBP.XRLBP 13}}

test wiring-table-link-garbled {a link that names one point is refused, naming its key} -body {
    table wiring_link_garbled.tcl
} -returnCodes error -match glob -result "*wiring_link_garbled.tcl: resistance key link.tp.XCBP is not link.NET.A.B with A and B two of main and the instances"

test wiring-table-link-zero {a link of 0 ohm is refused, naming its key} -body {
    table wiring_link_zero.tcl
} -returnCodes error -match glob -result "*wiring_link_zero.tcl: resistance of link.tp.main.XRLBP is no number of ohms above 0: 0"

test wiring-table-link-word {a link that is no number is refused, naming its key} -body {
    table wiring_link_word.tcl
} -returnCodes error -match glob -result "*wiring_link_word.tcl: resistance of link.tp.main.XRF1P is no number of ohms above 0: 5.O"

test wiring-table-link-series {a series entry on a net that links wire is refused} -body {
    table wiring_link_series.tcl
} -returnCodes error -match glob -result "*wiring_link_series.tcl: resistance of XRF1P.tp is on tp, which the links of tp already wire"

test wiring-table-link-unknown {a link to an instance that the block does not have is refused} -body {
    table wiring_link_unknown.tcl
} -returnCodes error -match glob -result "*wiring_link_unknown.tcl: wiring resistance link.tp.main.XRLCP names XRLCP, which is no instance of the block"

test wiring-unit-mean {a unit that the table lacks takes the mean of its kind} -body {
    ::lewtrim::size::table_value {XREP_1.e2p_1 8.0 XREP_2.e2p_2 10.0} XREP_3.e2p_3 4 resistance
} -result 9.0

test wiring-unit-old-table {a table of one emitter net per half: the resistance times the unit count, the capacitance shared} -body {
    list [::lewtrim::size::table_value {XREP.e2p 2.5} XREP_2.e2p_2 4 resistance] \
        [::lewtrim::size::table_value {e2p 40.0} e2p_2 4 capacitance]
} -result {10.0 10.0}

test wiring-unit-old-candidate {a candidate of one emitter net per half: units in parallel, capacitances summed} -body {
    list [::lewtrim::size::table_value {XREP_1.e2p_1 8.0 XREP_2.e2p_2 8.0} XREP.e2p 1 resistance] \
        [::lewtrim::size::table_value {e2p_1 10.0 e2p_2 12.0} e2p 1 capacitance]
} -result {4.0 22.0}

# The sizer's netlist

test wiring-netlist-terminals {each series resistor sits on its own terminal's side} -body {
    set text [::lewtrim::size::netlist $::first_cut [table wiring_table.tcl] ""]
    list \
        [regexp -line {^XRLBP tp outp_w_XRLBP vss rppd } $text] \
        [regexp -line {^Rwire_XRLBP_outp outp outp_w_XRLBP 15$} $text] \
        [regexp -line {^XRF2P fp inp_w_XRF2P vss rppd } $text] \
        [regexp -line {^Rwire_XRF2P_inp inp inp_w_XRF2P 12$} $text] \
        [regexp -line {^XREP_1 e2p_1_w_XREP_1 vss vss rppd } $text] \
        [regexp -line {^Rwire_XREP_1_e2p_1 e2p_1 e2p_1_w_XREP_1 8$} $text] \
        [regexp -line {^Rwire_XREP_4_e2p_4 e2p_4 e2p_4_w_XREP_4 9$} $text] \
        [regexp -line {^XQ2P_1 outp b2p e2p_1 vss npn13G2 } $text] \
        [regexp -line {^XMBP b2p nbias } $text] \
        [regexp -line {^Cwire_e2p_3 e2p_3 vss 10f$} $text] \
        [regexp -all -line {^Rwire_} $text]
} -result {1 1 1 1 1 1 1 1 1 1 6}

test wiring-netlist-trunk {Q1 stays on the tap's own node and the resistors hang behind its trunk} -body {
    set text [::lewtrim::size::netlist $::first_cut [table wiring_trunk_table.tcl] ""]
    list \
        [regexp -line {^Rtrunk_tp tp tp_trunk 7.5$} $text] \
        [regexp -line {^XQ1P_1 tp inp b2p vss npn13G2 } $text] \
        [regexp -line {^XRLAP vdd tp_trunk vss rppd } $text] \
        [regexp -line {^XRLBP tp_w_XRLBP outp vss rppd } $text] \
        [regexp -line {^Rwire_XRLBP_tp tp_trunk tp_w_XRLBP 1.4$} $text] \
        [regexp -line {^Rwire_XRF1P_tp tp_trunk tp_w_XRF1P 2.8$} $text] \
        [regexp -line {^XCBP tp_trunk fp cap_cmim } $text] \
        [regexp -line {^XRLAN vdd tn vss rppd } $text]
} -result {1 1 1 1 1 1 1 1}

test wiring-table-trunk-negative {a negative trunk is refused, naming its key} -body {
    table wiring_trunk_negative.tcl
} -returnCodes error -match glob -result "*wiring_trunk_negative.tcl: resistance of trunk.tp is no number of ohms: -7.5"

test wiring-netlist-links {each named terminal moves onto its point, and one resistor per link joins the points} -body {
    set text [::lewtrim::size::netlist $::first_cut [table wiring_link_table.tcl] ""]
    list \
        [regexp -line {^Rlink_tp_main_XCBP tp tp_w_XCBP 8.667$} $text] \
        [regexp -line {^Rlink_tp_main_XRF1P tp tp_w_XRF1P 5$} $text] \
        [regexp -line {^Rlink_tp_main_XRLBP tp tp_w_XRLBP 6.5$} $text] \
        [regexp -line {^Rlink_tp_XCBP_XRLBP tp_w_XCBP tp_w_XRLBP 13$} $text] \
        [regexp -line {^XRLBP tp_w_XRLBP outp_w_XRLBP vss rppd } $text] \
        [regexp -line {^Rwire_XRLBP_outp outp outp_w_XRLBP 15$} $text] \
        [regexp -line {^XRF1P tp_w_XRF1P fp vss rppd } $text] \
        [regexp -line {^XCBP tp_w_XCBP fp cap_cmim } $text] \
        [regexp -line {^XRLAP vdd tp vss rppd } $text] \
        [regexp -line {^XQ1P_1 tp inp b2p vss npn13G2 } $text] \
        [regexp -all -line {^Rlink_} $text] [regexp -all {_trunk} $text]
} -result {1 1 1 1 1 1 1 1 1 1 4 0}

# ngspice on the sizer's netlist of the first cut with its tap as a mesh, the subcircuit's body at
# the top level so that the points can be probed. Each rppd is 1 kohm between its ends and the
# other devices are open. 1 mA into outp reaches the tap through RLB and 2 mA into fp through RF1,
# so by hand RLB's point is at 5 mV (3 + 2 ohm of wiring_mesh.spice), CB's at the junction's 2 mV
# and RF1's at 10 mV.
test wiring-netlist-links-ngspice {ngspice sees the links between the points of the tap} -body {
    set text [::lewtrim::size::netlist $::first_cut [table wiring_link_table.tcl] ""]
    set body [lsearch -all -inline -not -regexp [split $text \n] {^\.(subckt|ends)\M}]
    set deck [join [concat [list "* tap of half p as a mesh" \
        ".subckt rppd a b body w=1u l=1u b=0 m=1" "Rbody a b 1k" ".ends rppd" \
        ".subckt cap_cmim plus minus w=1u l=1u m=1" ".ends cap_cmim" \
        ".subckt npn13G2 c b e s Nx=1" ".ends npn13G2" \
        ".subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1" ".ends sg13_hv_nmos"] \
        $body \
        [list "Vground vss 0 0" "Vtap tp 0 0" "Iload 0 outp 1m" "Ifeedback 0 fp 2m" ".options rshunt=1e12" \
        ".control" "op" "let rlb_point = v(tp_w_xrlbp)" "let cb_point = v(tp_w_xcbp)" \
        "let rf1_point = v(tp_w_xrf1p)" "print rlb_point cb_point rf1_point" ".endc" ".end"]] \n]
    set folder [::lewtrim::run::folder tests wiring_links]
    set values [::lewtrim::run::values [lindex [::lewtrim::run::batch [list [list $folder $deck]] 1] 0] $folder]
    lmap {name volt} {rlb_point 5e-3 cb_point 2e-3 rf1_point 10e-3} {near [dict get $values $name] $volt 1e-3}
} -result {1 1 1}

test wiring-netlist-ends {the wiring stands inside the subcircuit} -body {
    set lines [split [string trim [::lewtrim::size::netlist $::first_cut [table wiring_table.tcl] ""]] \n]
    list [string match ".ends *" [lindex $lines end]] [string match "Cwire_*" [lindex $lines end-1]]
} -result {1 1}

# lewtrim wiring on an RC extraction of the first cut, made from its netlist: every terminal of
# a resistor, capacitor or sink on a piece of its own behind its own wire, 1 ohm for half p and
# 2 ohm for half n, supplies and npn13G2 terminals on the main nodes. The taps (four terminals
# off the main node) and nbias are not exact, and f is a star of three.
# The table gives each tap as links rather than a trunk, which misplaced terminals that branch
# at different points. Here each terminal of the tap hangs off the main node on its own wire, so
# there is one link a terminal from main and none between the terminals.
test wiring-command {the table keeps the exact terminals and the taps' links, and no supply} -body {
    set lines {"* RC extraction made from the first cut" ".subckt darlington_amp inp inn outp outn vdd vss"}
    set wires {}
    foreach instance [::lewtrim::write::instances [::lewtrim::write::spice $::first_cut]] {
        set name [dict get $instance name]
        set nodes {}
        foreach node [dict get $instance nodes] {
            if {[dict get $instance model] eq "npn13G2" || $node in {vdd vss}} {
                lappend nodes $node
                continue
            }
            set piece ${node}__[string tolower $name]xt0
            lappend nodes $piece
            dict set wires $piece [list $node [expr {[string match X*P* $name] ? 1.0 : 2.0}]]
        }
        lappend lines "X[llength $lines] [join $nodes] [dict get $instance model]"
    }
    set count 0
    dict for {piece wire} $wires {
        lappend lines "Rw[incr count] [lindex $wire 0] $piece [lindex $wire 1]"
    }
    lappend lines "C1 tp 0 1f"
    lappend lines ".ends darlington_amp"
    file mkdir [file join $::root build tests]
    set extracted [file join $::root build tests wiring_first_cut_rc.spice]
    ::lewtrim::run::write $extracted "[join $lines \n]\n"

    set out [file join $::root build tests wiring_first_cut.tcl]
    set printed [exec tclsh [file join $::root bin lewtrim] wiring $extracted \
        --result [file join $::cases check_sizing_first_cut.tcl] --out $out]
    set resistance [dict get [::lewtrim::result::load $out] resistance]
    list [lsort [dict keys $resistance]] [dict get $resistance XRLBN.outn] \
        [dict get $resistance link.tp.main.XRLAP] [dict get $resistance link.tn.main.XRLAN] \
        [string match "*largest difference between the halves: XCBP.fp 1.000 ohm, XCBN.fn 2.000 ohm*" $printed]
} -result {{XCBN.fn XCBP.fp XMBN.b2n XMBP.b2p XREN_1.e2n_1 XREN_2.e2n_2 XREN_3.e2n_3 XREN_4.e2n_4 XREP_1.e2p_1 XREP_2.e2p_2 XREP_3.e2p_3 XREP_4.e2p_4 XRF1N.fn XRF1P.fp XRF2N.fn XRF2N.inn XRF2P.fp XRF2P.inp XRLBN.outn XRLBP.outp link.tn.main.XCBN link.tn.main.XRF1N link.tn.main.XRLAN link.tn.main.XRLBN link.tp.main.XCBP link.tp.main.XRF1P link.tp.main.XRLAP link.tp.main.XRLBP} 2 1 2 1}

cleanupTests
