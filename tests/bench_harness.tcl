# Runs one of our ngspice benches on a stand-in cell, the way signoff assembles a deck
set ::harness(root) [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::harness(root) lib]
package require lewtrim
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2

# Returns a dict of every "name = number" line; raises an error on any ngspice error or a missing file.
proc run_bench {name deck cell args} {
    set options [dict merge {-temp 27 -vdd 3.3 -corner {typ typ typ tt}} $args]
    foreach path [list $deck $cell] {
        if {![file readable $path]} {
            error "missing input: $path"
        }
    }
    set folder [file join $::harness(root) build tests $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    lassign [dict get $options -corner] hbt res cap process
    set corner [dict create process $process hbt $hbt res $res cap $cap \
        temp [dict get $options -temp] vdd [dict get $options -vdd] params {vdd_lv 1.2}]
    ::lewtrim::run::write [file join $folder deck.sp] \
        [::lewtrim::bench::deck $name $corner $cell [::lewtrim::bench::body $deck]]

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log]
    cd $here
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    if {$status} {
        error "ngspice failed in $folder"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y(?!\s*=)|simulation\(s\) aborted|Timestep too small|Unable to open|no such command} $line]} {
            error "ngspice error in $folder: [string trim $line]"
        }
    }
    return [parse_values $log $folder]
}

proc parse_values {log folder} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "unparsed value for $key in $folder: $value"
            }
            dict set values [string tolower $key] $value
        }
    }
    return $values
}
