# One change at a time from the start of study t1, each at every corner with the sizer's netlist,
# wiring and ibias scales. Run from the project's root: tclsh design/darlington_amp/study/levers.tcl
lappend auto_path [file join [pwd] lib]
package require lewtrim
set options [dict create spec design/darlington_amp/study/t1_spec.tcl start design/darlington_amp/study/t1_start.tcl \
    budget 40 jobs 7 log [file join [pwd] build levers.txt] group levers undrawn 1]
file mkdir build
::lewtrim::size::prepare $options
dict set ::lewtrim::size::state held {}
dict set ::lewtrim::size::state hard {supply_current vce_max vcb_q2_min cn_over_cbc stability_mu cm_reflection step_residual step_ringing}
set base [dict get $::lewtrim::size::state start]
proc with {result args} {
    foreach {name value} $args { set result [::lewtrim::size::put $result $name $value] }
    return $result
}
set candidates [list $base \
    [with $base cn.w 11] \
    [with $base cn none] \
    [with $base mt.w 300] \
    [with $base re.w 2000] \
    [with $base q2.units 14] \
    [with $base rla.l 7] \
    [with $base rf1.l 0.85 rf2.l 1.13] \
    [with $base mp pmos] \
    [with $base cn.w 11 re.w 2000 rf1.l 0.85 rf2.l 1.13]]
set corners {typical typical_cold typical_hot slow_cold slow_hot fast_cold fast_hot}
set records [::lewtrim::size::evaluate levers $candidates [dict create sp $corners dc $corners stability $corners] {sdd21_min sdd11_max sdd22_max}]
close [dict get $::lewtrim::size::state log]
foreach record $records {
    set line "[dict get $record id] [::lewtrim::size::changes [dict get $record result]]"
    foreach row {sdd21_min sdd21_flatness sdd11_max sdd22_max supply_current vce_max stability_mu cm_reflection step_ringing cn_over_cbc} {
        append line " | $row [::lewtrim::size::figure_at $record $row]"
    }
    puts $line
}
