# lewtrim density: the kit's table, terminal currents, the path file and the verdict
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

proc case {name} {
    return [file join $::cases $name]
}

# One element against the kit's table, with its current given, as the verdict's use in percent
proc use {kind layer size current} {
    set element [dict create kind $kind net outp layer $layer size $size carries net where test]
    set largest [dict create terminals {} nets [dict create outp [list $current typical]]]
    set row [lindex [dict get [::lewtrim::density::verdict [list $element] {} $largest] rows] 0]
    format %.2f [expr {100.0 * [dict get $row use]}]
}

# Table

test density-table {the kit's figures: 2 mA/um on Metal2, 0.4 mA a Via3 cut, 15 mA/um on TopMetal1, 1.2 mA/um of rppd} -body {
    list [::lewtrim::density::limit m2 5] [::lewtrim::density::limit via3 10] [::lewtrim::density::limit m6 1.64] \
        [::lewtrim::density::limit rppd 12] [::lewtrim::density::limit contact 43] [::lewtrim::density::limit m1 0.3]
} -result {10.0 4.0 24.599999999999998 14.399999999999999 12.9 0.36}

test density-track-past {a 1 um Metal2 track at 2.001 mA is past its limit} -body {
    use track m2 1.0 2.001
} -result 100.05

test density-track-inside {a 1 um Metal2 track at 1.999 mA is inside its limit} -body {
    use track m2 1.0 1.999
} -result 99.95

test density-via-short {26 Via3 cuts carry 10.4 mA; with one cut short 10.33 mA is past the limit} -body {
    list [use vias via3 26 10.33] [use vias via3 25 10.33]
} -result {99.33 103.30}

test density-narrow {a Metal2 track of 0.3 um is held to 0.6 mA, one of 0.31 um to 0.62 mA} -body {
    list [::lewtrim::density::limit m2 0.3] [::lewtrim::density::limit m2 0.31]
} -result {0.6 0.62}

test density-limit-unknown {a layer outside the table fails} -body {
    ::lewtrim::density::limit m9 1
} -returnCodes error -result "no current limit for layer m9"

test density-limit-cuts {a cut count that is no whole number fails} -body {
    ::lewtrim::density::limit via1 2.5
} -returnCodes error -result "the cut count of an array on via1 is no whole number: 2.5"

# Path file

test density-paths {each kind of element is read with its net, layer, size and what it carries} -body {
    lmap element [::lewtrim::density::paths [case density_paths.paths]] {
        list [dict get $element kind] [dict get $element net] [dict get $element layer] [dict get $element size] [dict get $element carries]
    }
} -result {{track outp m2 5.2 net} {vias outp via3 26 net} {contacts vss contact 10 net} {track outp m1 2.0 XQ2P_1}}

test density-paths-garbled {a cut count that is no number fails, naming the line} -body {
    ::lewtrim::density::paths [case density_garbled.paths]
} -returnCodes error -result "[case density_garbled.paths] line 3: the size of an element on via3 is no number above zero: many"

test density-paths-layer {a layer outside the kit's table fails} -body {
    ::lewtrim::density::paths [case density_unknown_layer.paths]
} -returnCodes error -result "[case density_unknown_layer.paths] line 2: no current limit for layer m9"

test density-paths-short {a line without its place fails} -body {
    ::lewtrim::density::paths [case density_short.paths]
} -returnCodes error -result "[case density_short.paths] line 2: not KIND NET LAYER SIZE CARRIES WHERE: track outp m2"

test density-paths-kind {a via layer given as a track fails} -body {
    ::lewtrim::density::paths [case density_track_via.paths]
} -returnCodes error -result "[case density_track_via.paths] line 2: a track cannot be on via3"

test density-paths-missing {a missing path file fails} -body {
    ::lewtrim::density::paths [case no_such.paths]
} -returnCodes error -result "missing path file of the layout: [case no_such.paths]"

# Terminal currents

set netlist {.subckt blk a b vss
XR1 a_w_XR1 b vss rppd w=2u l=1u
XQ1 b a vss vss npn13G2 Nx=1
.ends blk}

test density-ammeters {each terminal of each device gets a 0 V source, the wired node back to its net} -body {
    lassign [::lewtrim::density::ammeters $netlist blk] text terminals
    list [lrange [split $text \n] 1 4] [lmap terminal $terminals {list [dict get $terminal source] [dict get $terminal net]}]
} -result {{{vam_xr1_0 a_w_XR1 am_xr1_0 0} {vam_xr1_1 b am_xr1_1 0} {vam_xr1_2 vss am_xr1_2 0} {XR1 am_xr1_0 am_xr1_1 am_xr1_2 rppd w=2u l=1u}} {{vam_xr1_0 a} {vam_xr1_1 b} {vam_xr1_2 vss} {vam_xq1_0 b} {vam_xq1_1 a} {vam_xq1_2 vss} {vam_xq1_3 vss}}}

test density-ammeters-continued {a device line continued on the next fails} -body {
    ::lewtrim::density::ammeters ".subckt blk a b vss\nXR1 a b vss rppd\n+ w=2u l=1u\n.ends blk" blk
} -returnCodes error -result "continued device lines are not read: + w=2u l=1u"

test density-ammeters-empty {a netlist without the cell's devices fails} -body {
    ::lewtrim::density::ammeters ".subckt other a b\nR1 a b 1k\n.ends other" blk
} -returnCodes error -result "the netlist holds no device of blk"

set terminals [lindex [::lewtrim::density::ammeters $netlist blk] 1]
proc run_of {values} {
    set currents {}
    foreach terminal $::terminals value $values {
        dict set currents [dict get $terminal source] $value
    }
    return $currents
}

# Q1 draws 2 mA through XR1 from a and returns it to vss; its base takes 0.01 mA from a
set cool [run_of {2.0 -2.0 0.0 2.0 0.01 -2.01 0.0}]
set hot [run_of {3.0 -3.0 0.0 3.0 0.02 -3.02 0.0}]

test density-largest-first {the larger of two runs, given first, is each terminal's and net's largest} -body {
    set largest [::lewtrim::density::largest [list hot $hot cool $cool] $terminals]
    list [dict get $largest terminals vam_xq1_0] [dict get $largest nets b] [dict get $largest nets vss]
} -result {{3.0 hot} {3.0 hot} {3.02 hot}}

test density-largest-last {the larger of two runs, given last, is each terminal's and net's largest} -body {
    set largest [::lewtrim::density::largest [list cool $cool hot $hot] $terminals]
    list [dict get $largest terminals vam_xq1_0] [dict get $largest nets b] [dict get $largest nets vss]
} -result {{3.0 hot} {3.0 hot} {3.02 hot}}

test density-net-both-ways {a net's current is the larger of what its devices draw and push} -body {
    set largest [::lewtrim::density::largest [list cool $cool] $terminals]
    list [dict get $largest nets a] [dict get $largest nets vss]
} -result {{2.01 cool} {2.01 cool}}

test density-instance {an element that carries one instance's terminal takes that current, not the net's} -body {
    set largest [::lewtrim::density::largest [list cool $cool] $terminals]
    ::lewtrim::density::carried [dict create net b carries XQ1 where stub] $terminals $largest
} -result {2.0 cool}

test density-instance-off-net {an element that names an instance with no terminal on its net fails} -body {
    set largest [::lewtrim::density::largest [list cool $cool] $terminals]
    ::lewtrim::density::carried [dict create net vss carries XQ9 where stub] $terminals $largest
} -returnCodes error -result "stub: XQ9 has no terminal on vss"

test density-largest-missing {a run without one terminal's current fails} -body {
    ::lewtrim::density::largest [list cool [dict remove $cool vam_xq1_1]] $terminals
} -returnCodes error -result "no current of vam_xq1_1 at cool"

test density-largest-empty {no runs is no verdict} -body {
    ::lewtrim::density::largest {} $terminals
} -returnCodes error -result "no operating point to judge"

test density-readings-garbled {a current that is no number fails} -body {
    ::lewtrim::density::readings "i_vam_xr1_0 = 2.0O0e+00\n" typical [lrange $terminals 0 0]
} -returnCodes error -match glob -result "*i_vam_xr1_0*"

test density-readings-missing {a log without a terminal's current fails} -body {
    ::lewtrim::density::readings "i_vam_xr1_0 = 2.000e+00\n" typical [lrange $terminals 0 1]
} -returnCodes error -result "no i_vam_xr1_1 in the operating point at typical"

test density-body {an rppd body carries the larger current of its two ends, against 1.2 mA a um of width} -body {
    set largest [::lewtrim::density::largest [list cool $cool] $terminals]
    set row [lindex [dict get [::lewtrim::density::verdict [::lewtrim::density::bodies $netlist blk] $terminals $largest] rows] 0]
    list [dict get $row current] [dict get $row limit] [dict get $row net]
} -result {2.0 2.4 XR1}

test density-verdict-order {the most used element comes first and only those past their limit fail} -body {
    set largest [::lewtrim::density::largest [list cool $cool] $terminals]
    set elements [list [dict create kind track net b layer m2 size 2.0 carries net where wide] \
        [dict create kind track net b layer m2 size 0.9 carries net where narrow]]
    set verdict [::lewtrim::density::verdict $elements $terminals $largest]
    list [lmap row [dict get $verdict rows] {dict get $row where}] [lmap row [dict get $verdict failing] {dict get $row where}] [dict get $verdict pass]
} -result {{narrow wide} narrow 0}

# The sizer's count of an rppd head's contacts against the layout's own, from the cut rules that
# layout/cells.tcl draws with
test density-head-cuts {the sizer counts a head's contacts as the layout draws them, 0.5 to 24 um} -body {
    set layout [interp create]
    $layout eval [list set layout_dir [file join $root layout]]
    $layout eval [list source [file join $root layout cells.tcl]]
    set differ {}
    foreach width {0.5 0.84 2 12 14 16 22.67 24} {
        set drawn [$layout eval [list cut_count contact [list [expr {-$width / 2.0 + 0.07}] 0 [expr {$width / 2.0 - 0.07}] 0.16]]]
        if {$drawn != [::lewtrim::density::head_cuts $width]} {
            lappend differ $width $drawn [::lewtrim::density::head_cuts $width]
        }
    }
    interp delete $layout
    set differ
} -result {}

# The block

test density-supply {the ground net's current from the terminals equals the supply current, and Q2's collector ammeter the model's ic} -body {
    set result [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]]
    set wired [::lewtrim::size::netlist $result [::lewtrim::size::wiring [file join $root design darlington_amp wiring.tcl] darlington_amp] ""]
    lassign [::lewtrim::density::ammeters $wired darlington_amp] measured block_terminals
    set folder [::lewtrim::run::folder tests density_supply]
    set path [file join $folder darlington_amp.spice]
    ::lewtrim::run::write $path $measured
    set corner [::lewtrim::spec::corner [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]] fast_hot]
    set deck [::lewtrim::check::deck darlington_amp $corner $path [::lewtrim::check::devices $wired] 1.0]
    set log [lindex [::lewtrim::run::batch [list [list [::lewtrim::run::folder tests density_supply_run] \
        [::lewtrim::size::before_endc $deck [::lewtrim::density::prints $block_terminals]]]] 1] 0]
    set currents [::lewtrim::density::readings $log fast_hot $block_terminals]
    set ground [lindex [dict get [::lewtrim::density::largest [list fast_hot $currents] $block_terminals] nets vss] 0]
    set values [::lewtrim::run::values $log]
    set supply [dict get $values idd_ma]

    # The collector current that lewtrim check reads from the model against the ammeter in series
    # with the collector of the same unit
    set model [dict get $values ic_xq2p_1]
    set ammeter [dict get $currents vam_xq2p_1_0]
    list [expr {abs($ground - $supply) < 1e-3 * $supply}] [format %.2f $ground] [format %.2f $supply] \
        [expr {abs($model - $ammeter) < 1e-3 * $ammeter}] [format %.3f $ammeter]
} -match glob -result {1 2*.* 2*.* 1 1.*}

cleanupTests
