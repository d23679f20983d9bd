# Emitter counts of the npn13G2 devices of a netlist, one a line, for npn13g2_cells.py
source [file join [file dirname [file normalize [info script]]] .. lib lewtrim spice.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/emitter_counts.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
set channel [open $path]
set text [read $channel]
close $channel

set counts {}
foreach device [::lewtrim::spice::devices $text] {
    if {[dict get $device letter] ne "x" || ![string equal -nocase [dict get $device model] npn13G2]} {
        continue
    }
    set nx 1
    foreach {key value} [dict get $device parameters] {
        if {[string equal -nocase $key nx]} {
            set nx [::lewtrim::spice::count "Nx of [dict get $device name]" $value 1 10]
        }
    }
    lappend counts $nx
}
if {[llength $counts] == 0} {
    puts stderr "$path holds no npn13G2"
    exit 1
}
puts [join [lsort -integer -unique $counts] \n]
