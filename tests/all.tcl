# tcltest suite of lewtrim-sizer
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1
file mkdir [configure -tmpdir]

# tcltest counts only into its summary line, so the totals are collected here for the closing line
# that CI reads and for the exit code.
set ::totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set caller [info level -1]
    if {[llength $caller] > 1 && [lindex $caller 1]} {
        return
    }
    foreach key {Total Passed Skipped Failed} {
        dict incr ::totals $key $numTests($key)
    }
}

runAllTests

set failed [dict get $::totals Failed]
puts "[dict get $::totals Passed] passed, $failed failed"
if {$failed > 0 || [dict get $::totals Total] == 0} {
    exit 1
}
