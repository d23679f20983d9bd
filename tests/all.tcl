# tcltest suite of lewtrim-sizer

# The cases are written for this kit, whatever PDK the shell names. It is set before tcltest is
# loaded, because tcltest puts the environment back as it found it after each file.
set ::env(PDK) ihp-sg13g2
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set build [file join $here .. build tests]
file mkdir $build
set transcript [file join $here .. build tcltest.out]
file delete $transcript
configure -testdir $here -tmpdir $build -singleproc 1 -outfile $transcript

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
outputChannel stdout

set channel [open $transcript]
set text [read $channel]
close $channel
puts -nonewline $text

# Failing cases listed as miss:NAME in signoff/pending are printed but do not fail the suite
set listed {}
set channel [open [file join $here .. signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)\s+(.*)$} $line -> name reason]} {
        dict set listed $name $reason
    }
}
close $channel
set failures {}
set misses {}
foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    if {[dict exists $listed $name]} {
        dict set misses $name 1
    } else {
        dict set failures $name 1
    }
}
foreach name [dict keys $listed] {
    if {[dict exists $misses $name]} {
        puts "miss: $name ([dict get $listed $name])"
    } else {
        puts "listed miss passes or is gone, remove its row: miss:$name"
        dict set failures $name 1
    }
}

if {![dict exists $::totals Total]} {
    puts "no test totals were recorded"
    exit 1
}
puts "[dict size $misses] listed misses"
puts "[expr {[dict get $::totals Total] - [dict size $failures] - [dict size $misses]}] passed, [dict size $failures] failed"
if {[dict size $failures] > 0 || [dict get $::totals Total] == 0} {
    exit 1
}
