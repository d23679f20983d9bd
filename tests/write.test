# Netlist, schematic and symbol written from a sizing result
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

# Written files

proc write_folder {name} {
    set folder [file join $::root build tests write $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_result {result name} {
    set folder [write_folder $name]
    ::lewtrim::write $result --out $folder
    return $folder
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# xschem netlisting, with its own home and output folder beside the schematic, because CI runs
# with an empty HOME and xschem stores its settings there.
proc xschem_netlist {schematic} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "missing kit xschemrc: $rcfile"
    }
    set folder [file dirname $schematic]
    set home [file join $folder home]
    set out [file join $folder xschem]
    file mkdir [file join $home .xschem]
    file delete -force $out
    file mkdir $out

    set saved [pwd]
    cd $folder
    set status [catch {
        exec env HOME=$home PWD=$folder PDK_ROOT=$::env(PDK_ROOT) PDK=ihp-sg13g2 \
            xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} -o $out [file tail $schematic] 2>@1
    } output]
    cd $saved
    if {$status} {
        error "xschem failed on $schematic: $output"
    }
    set netlist [file join $out [file rootname [file tail $schematic]].spice]
    if {![file readable $netlist]} {
        error "xschem wrote no netlist of $schematic: $output"
    }
    return [read_text $netlist]
}

# Netlist comparison

proc normal_value {value} {
    if {[catch {::lewtrim::spice::number $value} number]} {
        return [string tolower $value]
    }
    return [format %.6g $number]
}

# Ports and instances of a netlist, with case, spacing, line order and number formats made
# alike. xschem writes the top level's .subckt line as a comment, so both forms are read.
proc netlist_view {text} {
    set ports {}
    set instances {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp -nocase {^\*{0,2}\.subckt\s+\S+\s*(.*)$} $line -> names]} {
            set ports [string tolower [regexp -all -inline {\S+} $names]]
            continue
        }
        if {[string match {\**} $line] || [regexp -nocase {^\.(ends|end)\M} $line]} {
            continue
        }
        if {![regexp -nocase {^x\S*(\s+[^=\s]+)+(\s+[^=\s]+=\S+)*$} $line]} {
            error "unparsed netlist line: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set plain {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                lappend parameters [list [string tolower $key] [normal_value $value]]
            } else {
                lappend plain [string tolower $word]
            }
        }
        lappend instances [list [string toupper [lindex $words 0]] [lrange $plain 0 end-1] \
            [lindex $plain end] [lsort -index 0 $parameters]]
    }
    if {[llength $instances] == 0} {
        error "no instances in netlist"
    }
    return [list $ports [lsort -index 0 $instances]]
}

# Differences between the written netlist and xschem's netlist of the written schematic
proc differences {written schematic} {
    lassign [netlist_view $written] written_ports written_instances
    lassign [netlist_view $schematic] schematic_ports schematic_instances
    set result {}
    if {$written_ports ne $schematic_ports} {
        lappend result "ports: $written_ports, schematic $schematic_ports"
    }
    foreach instance $written_instances {
        if {$instance ni $schematic_instances} {
            lappend result "only in the netlist: $instance"
        }
    }
    foreach instance $schematic_instances {
        if {$instance ni $written_instances} {
            lappend result "only in the schematic: $instance"
        }
    }
    return $result
}

proc instance {netlist name} {
    foreach instance [lindex [netlist_view $netlist] 1] {
        if {[lindex $instance 0] eq $name} {
            return [lrange $instance 1 2]
        }
    }
    return "no $name"
}

# Schematic against netlist

test write-schematic-reference {xschem's netlist of the written schematic equals the written netlist} -body {
    set folder [write_result [file join $root design darlington_amp sizing.tcl] reference]
    set netlist [read_text [file join $folder darlington_amp.spice]]
    # MREF and the tail sink units, then per half the Q1 units, the Q2 units each with its RE, and
    # MB, RLA, RLB, RF1, RF2, CB and CN
    set result [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]]
    set expected [expr {1 + [dict get $result mt units] + 2 * ([dict get $result q1 units] + 2 * [dict get $result q2 units] + 7)}]
    list [expr {[llength [lindex [netlist_view $netlist] 1]] == $expected}] [differences $netlist [xschem_netlist [file join $folder darlington_amp.sch]]]
} -result {1 {}}

test write-schematic-options {the same holds with the tracking diode, the RE bypass and CB across rf2} -body {
    set folder [write_result [file join $cases write_options.tcl] options]
    set netlist [read_text [file join $folder darlington_amp.spice]]
    differences $netlist [xschem_netlist [file join $folder darlington_amp.sch]]
} -result {}

test write-optional-devices {the diode, the RE bypass and CB across rf2 sit on their nodes} -body {
    set folder [write_result [file join $cases write_options.tcl] devices]
    set netlist [read_text [file join $folder darlington_amp.spice]]
    set found {}
    foreach name {XQDP XRLBP XCEP_1 XCEP_3 XREP_2 XCBP XRF2P XQDN XRLBN XCEN_1 XCBN} {
        lappend found $name [instance $netlist $name]
    }
    set found
} -result {XQDP {{dp dp outp vss} npn13g2} XRLBP {{tp dp vss} rppd} XCEP_1 {{e2p_1 vss} cap_cmim} XCEP_3 {{e2p_3 vss} cap_cmim} XREP_2 {{e2p_2 vss vss} rppd} XCBP {{fp inp} cap_cmim} XRF2P {{fp inp vss} rppd} XQDN {{dn dn outn vss} npn13g2} XRLBN {{tn dn vss} rppd} XCEN_1 {{e2n_1 vss} cap_cmim} XCBN {{fn inn} cap_cmim}}

# The result's RE and bypass are a half's, shared among its 3 Q2 units: RE 150 um wide and the
# bypass 15 um long become 50 um and 5 um a unit
test write-optional-values {the diode's Nx and the unit shares of RE and its bypass come from the result} -body {
    set folder [write_result [file join $cases write_options.tcl] values]
    set view [lindex [netlist_view [read_text [file join $folder darlington_amp.spice]]] 1]
    list [lindex [lsearch -inline -index 0 $view XQDP] 3] [lindex [lsearch -inline -index 0 $view XCEN_2] 3] \
        [lindex [lsearch -inline -index 0 $view XREP_3] 3]
} -result {{{nx 2}} {{l 5e-06} {m 1} {w 2e-05}} {{b 0} {l 5e-07} {m 1} {w 5e-05}}}

# Symbol

# A top schematic that calls the written symbol, with a port on each of its pins. xschem fails
# a netlist whose input nets nothing drives, so plain labels would not do.
proc symbol_caller {folder} {
    set pins {}
    foreach line [split [read_text [file join $folder darlington_amp.sym]] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)} $line -> x1 y1 x2 y2 name direction]} {
            lappend pins [list $name $direction [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    set lines [list "v \{xschem version=3.4.7 file_version=1.2\n\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    lappend lines "C \{darlington_amp.sym\} 0 0 0 0 \{name=x1\}"
    set index 0
    foreach pin $pins {
        lassign $pin name direction x y
        incr index
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines "C \{$symbol\} $x $y 0 0 \{name=p$index lab=top_$name\}"
    }
    set path [file join $folder caller.sch]
    ::lewtrim::run::write $path "[join $lines \n]\n"
    return [list $path $pins]
}

test write-symbol {the self-biased form's six pins sit on their sides and netlist as a subcircuit call} -body {
    set folder [write_result [file join $cases self_block.tcl] symbol]
    lassign [symbol_caller $folder] caller pins
    set sides {}
    foreach pin $pins {
        lassign $pin name direction x y
        lappend sides $name $direction [expr {$x < 0 ? "left" : $x > 0 ? "right" : $y < 0 ? "top" : "bottom"}]
    }
    set netlist [xschem_netlist $caller]
    regexp -line {^x1 .*$} $netlist call
    list $sides $call
} -result {{inp in left inn in left outp out right outn out right vdd inout top vss inout bottom} {x1 top_inp top_inn top_outp top_outn top_vdd top_vss darlington_amp}}

# Command

test write-deterministic {two writes give the same files, which name no absolute path} -body {
    set first [write_result [file join $root design darlington_amp sizing.tcl] first]
    set second [write_result [file join $root design darlington_amp sizing.tcl] second]
    set result {}
    foreach name {darlington_amp.spice darlington_amp.sch darlington_amp.sym} {
        set text [read_text [file join $first $name]]
        lappend result $name [expr {$text eq [read_text [file join $second $name]]}] \
            [string match "*$root*" $text] [string match "*lewtrim write*design/darlington_amp/sizing.tcl*" $text]
    }
    lappend result [lsort [glob -nocomplain -types {f hidden} -directory $first *]]
} -result {darlington_amp.spice 1 0 1 darlington_amp.sch 1 0 1 darlington_amp.sym 1 0 1 {}}

test write-committed {the committed netlist, schematic and symbol are those the tool writes} -body {
    set folder [write_result [file join $root design darlington_amp sizing.tcl] committed]
    set result {}
    foreach name {darlington_amp.spice darlington_amp.sch darlington_amp.sym} {
        lappend result $name [expr {[read_text [file join $folder $name]] eq [read_text [file join $root design darlington_amp $name]]}]
    }
    set result
} -result {darlington_amp.spice 1 darlington_amp.sch 1 darlington_amp.sym 1}

# A bad result writes nothing and leaves an earlier file alone
proc write_bad {name} {
    set folder [write_folder $name]
    ::lewtrim::run::write [file join $folder darlington_amp.spice] "earlier\n"
    set status [catch {::lewtrim::write [file join $::cases $name.tcl] --out $folder} message]
    set files [lsort [glob -nocomplain -tails -types {f hidden} -directory $folder *]]
    set files [concat $files [lsort [glob -nocomplain -tails -types f -directory $folder *]]]
    list $status [regsub {^.*/tests/cases/} $message {}] $files [read_text [file join $folder darlington_amp.spice]]
}

test write-missing-key {a result without a key fails} -body {
    write_bad write_missing_key
} -result {1 {write_missing_key.tcl has no rf2} darlington_amp.spice {earlier
}}

test write-garbled-value {a result with a garbled value fails} -body {
    write_bad write_garbled_value
} -result {1 {write_garbled_value.tcl: rf1 l is not a number: 1.2x7u} darlington_amp.spice {earlier
}}

test write-unknown-bias {a result with a bias form that is not built fails} -body {
    write_bad write_unknown_bias
} -result {1 {write_unknown_bias.tcl: bias form mirror is not built, only self and tail} darlington_amp.spice {earlier
}}

test write-garbled-diode {a diode without nx fails} -body {
    write_bad write_garbled_diode
} -result {1 {write_garbled_diode.tcl: diode must be none or an npn13G2 {nx N} with N from 1 to 10, not: emitters 2} darlington_amp.spice {earlier
}}

test write-usage {a second result path fails} -body {
    ::lewtrim::write a.tcl b.tcl
} -returnCodes error -result {unexpected argument 'b.tcl' (usage: lewtrim write [RESULT] [--out DIR])}

cleanupTests

# Tail form

test write-tail-devices {RE returns to the tail node, the sinks mirror ibias, CN crosses over and the pmos sources feed the taps} -body {
    set folder [write_result [file join $cases write_tail.tcl] tail]
    set netlist [read_text [file join $folder darlington_amp.spice]]
    set found [list ports [lindex [netlist_view $netlist] 0]]
    foreach name {XMREF XMT_1 XMT_4 XREP_1 XREN_10 XMBP XMBN XCNP XCNN XMPP XMPN XMPFEED XMPREF} {
        lappend found $name [instance $netlist $name]
    }
    set found
} -result {ports {inp inn outp outn vdd vss ibias} XMREF {{ibias ibias vss vss} sg13_hv_nmos} XMT_1 {{s ibias vss vss} sg13_hv_nmos} XMT_4 {{s ibias vss vss} sg13_hv_nmos} XREP_1 {{e2p_1 s vss} rppd} XREN_10 {{e2n_10 s vss} rppd} XMBP {{b2p ibias vss vss} sg13_hv_nmos} XMBN {{b2n ibias vss vss} sg13_hv_nmos} XCNP {{outn b2p} cap_cmim} XCNN {{outp b2n} cap_cmim} XMPP {{tp pbias vdd vdd} sg13_hv_pmos} XMPN {{tn pbias vdd vdd} sg13_hv_pmos} XMPFEED {{pbias ibias vss vss} sg13_hv_nmos} XMPREF {{pbias pbias vdd vdd} sg13_hv_pmos}}

test write-tail-schematic {xschem's netlist of the tail form's schematic equals the written netlist} -body {
    set folder [write_result [file join $cases write_tail.tcl] tail_schematic]
    set netlist [read_text [file join $folder darlington_amp.spice]]
    differences $netlist [xschem_netlist [file join $folder darlington_amp.sch]]
} -result {}

test write-tail-symbol {the tail form's symbol has the ibias pin as its seventh} -body {
    set folder [write_result [file join $cases write_tail.tcl] tail_symbol]
    regexp -inline {name=ibias dir=in sim_pinnumber=\d+} [read_text [file join $folder darlington_amp.sym]]
} -result {{name=ibias dir=in sim_pinnumber=7}}

test write-tail-without-options {without CN and pmos sources the tail form has neither} -body {
    set result [::lewtrim::result::sizing [file join $cases write_tail.tcl]]
    set result [dict replace $result cn none mp none mpref none]
    set netlist [::lewtrim::write::spice $result]
    list [regexp {XCN|XMP} $netlist] [regexp {pbias} $netlist]
} -result {0 0}

test write-tail-no-mpref {pmos sources without their reference fail} -body {
    write_bad write_tail_no_mpref
} -result {1 {write_tail_no_mpref.tcl: mp and mpref are both none or both devices, because the sources need their reference} darlington_amp.spice {earlier
}}

test write-tail-garbled-cn {CN without its length fails} -body {
    write_bad write_tail_garbled_cn
} -result {1 {write_tail_garbled_cn.tcl: cn must be none or a cap_cmim {w W l L}, not: w 4u} darlington_amp.spice {earlier
}}

test write-tail-missing-mt {the tail form without its tail sink fails} -body {
    write_bad write_tail_missing_mt
} -result {1 {write_tail_missing_mt.tcl has no mt} darlington_amp.spice {earlier
}}

test write-tail-no-units {a tail sink of no units fails} -body {
    write_bad write_tail_no_units
} -result {1 {write_tail_no_units.tcl: mt units must be a whole number of at least 1, not 0} darlington_amp.spice {earlier
}}
