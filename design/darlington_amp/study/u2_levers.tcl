# Changes from u1_result.tcl toward the match rows, each at every corner with the sizer's netlist,
# u1_wiring.tcl and the ibias scales, sp and dc benches only. Run from the project's root:
# tclsh design/darlington_amp/study/u2_levers.tcl | grep '^e0' > design/darlington_amp/study/u2_levers_report.txt
lappend auto_path [file join [pwd] lib]
package require lewtrim
set study design/darlington_amp/study
set options [dict create spec $study/t1_spec.tcl start $study/u1_result.tcl \
    budget 40 jobs 6 log [file join [pwd] build u2_levers.txt] group u2_levers undrawn 1]
file mkdir build
::lewtrim::size::prepare $options
set base [dict get $::lewtrim::size::state start]
dict set ::lewtrim::size::state wiring [::lewtrim::size::wiring $study/u1_wiring.tcl darlington_amp $base]
dict set ::lewtrim::size::state held {}
dict set ::lewtrim::size::state hard {supply_current vce_max vcb_q2_min cn_over_cbc}
proc with {result args} {
    foreach {name value} $args { set result [::lewtrim::size::put $result $name $value] }
    return $result
}

# Shorter feedback and a larger CN first, then fewer Q2 units with CN scaled to their Cbc
set matched [with $base rf1.l 0.5 rf2.l 0.5 cn.w 8.5]
set fewer [with $matched cn.w 7.2 q2.units 8]
set candidates [list $base \
    [with $base rf1.l 0.5 rf2.l 0.5] \
    $matched \
    [with $matched rlb.l 2.2] \
    [with $matched re.l 1.0] \
    [with $matched mt.w 270] \
    [with $matched rla.l 5.3 rlb.l 2.5] \
    $fewer \
    [with $fewer rlb.l 2.2] \
    [with $fewer mt.w 270 rlb.l 2.2] \
    [with $fewer q2.units 6 cn.w 5.5] \
    [with $fewer q2.units 6 cn.w 5.5 rlb.l 2.2] \
    [with $fewer q2.units 6 cn.w 5.5 rlb.l 2.2 mt.w 270] \
    [with $fewer q2.units 8 q2.nx 3 cn.w 5.5]]
set corners {typical typical_cold typical_hot slow_cold slow_hot fast_cold fast_hot}
set records [::lewtrim::size::evaluate u2_levers $candidates [dict create sp $corners dc $corners] {sdd21_min sdd11_max sdd22_max}]
close [dict get $::lewtrim::size::state log]
foreach record $records {
    set line "[dict get $record id] [::lewtrim::size::changes [dict get $record result]]"
    foreach row {sdd21_min sdd21_flatness sdd11_max sdd22_max supply_current vce_max vcb_q2_min cn_over_cbc} {
        append line " | $row [::lewtrim::size::figure_at $record $row]"
    }
    puts $line
}
