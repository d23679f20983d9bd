# tcltest suite of lewtrim-sizer
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1
file mkdir [configure -tmpdir]

# The closing line that CI reads and the exit code come from the totals of the last cleanup,
# which runAllTests calls with calledFromAllFile set, after every file has been counted.
set ::totals {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set caller [info level -1]
    if {[llength $caller] > 1 && [lindex $caller 1]} {
        set ::totals [array get numTests]
    }
}

runAllTests

if {![dict exists $::totals Total]} {
    puts "no test totals were recorded"
    exit 1
}
set failed [dict get $::totals Failed]
puts "[dict get $::totals Passed] passed, $failed failed"
if {$failed > 0 || [dict get $::totals Total] == 0} {
    exit 1
}
