# Levers of the output pair and the whole current, each from the committed block on the study's
# wiring table, at slow_hot, typical and fast_cold (and fast_hot for the supply) at every ibias
# scale, with the sizer's netlist and benches. Run from the project's root:
# tclsh design/darlington_amp/study/pair/p_levers.tcl | grep '^e0' > design/darlington_amp/study/pair/p_levers_report.txt
lappend auto_path [file join [pwd] lib]
package require lewtrim
set study design/darlington_amp/study/pair
set options [dict create spec $study/p_spec.tcl start design/darlington_amp/sizing.tcl \
    budget 40 jobs 2 log [file join [pwd] build p_levers.txt] group p_levers undrawn 1]
file mkdir build
::lewtrim::size::prepare $options
set base [dict get $::lewtrim::size::state start]
dict set ::lewtrim::size::state wiring [::lewtrim::size::wiring $study/p_wiring.tcl darlington_amp $base]
dict set ::lewtrim::size::state held {}
proc with {result args} {
    foreach {name value} $args {
        set result [::lewtrim::size::put $result $name $value]
    }
    return $result
}

# The load resistors keep their widths (RLA 16 um, RLB 14 um), so their lengths are the
# second review's 5.2 and 1.85 um at 12 um scaled to these widths
set paired [with $base pair npn]
set whole [with $base rla.l 6.93 rlb.l 2.16 mt.w 390 rf1.l 0.66 rf2.l 0.66 mb.w 120 mb.ng 24]
set candidates [list $base \
    [with $base rla.l 6.93] \
    [with $base mt.w 390] \
    $paired \
    [with $paired mpair.w 22] \
    [with $paired mpair.w 40] \
    $whole \
    [with $whole pair npn mpair.w 22]]
set plan [dict create sp {slow_hot typical fast_cold} dc {slow_hot typical fast_cold fast_hot} \
    stability {slow_hot typical fast_cold}]
set records [::lewtrim::size::evaluate p_levers $candidates $plan {sdd21_min sdd11_max sdd22_max}]
close [dict get $::lewtrim::size::state log]
foreach record $records {
    set line "[dict get $record id] [::lewtrim::size::changes [dict get $record result]]"
    if {[dict get $record status] ne "ok"} {
        puts "$line | failed: [dict get $record reason]"
        continue
    }
    foreach corner {slow_hot typical fast_cold} {
        set figures [dict get $record figures $corner]
        append line [format " | sdd21 %s %.2f" $corner [dict get $figures sp.sdd21_min_db]]
    }
    foreach row {sdd11_max sdd22_max stability_mu supply_current vce_max vcb_q2_min cn_over_cbc} {
        append line " | $row [::lewtrim::size::figure_at $record $row]"
    }
    puts $line
}
