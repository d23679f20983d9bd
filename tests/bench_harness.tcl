# Runs one of our ngspice benches on a stand-in cell, the way signoff assembles a deck
set ::harness(root) [file normalize [file join [file dirname [info script]] ..]]

proc corner_models {hbt res cap mos} {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {file section} [list MOSlv mos_$mos MOShv mos_$mos RES res_$res CAP cap_$cap HBT hbt_$hbt] {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    return [join $lines \n]
}

# Drops the bench's title line; everything else is the body that signoff appends to its header.
proc bench_body {deck} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set body [lrange $lines 1 end]
    set end [lsearch -regexp $body {^\s*\.end\s*$}]
    if {$end >= 0} {
        set body [lrange $body 0 [expr {$end - 1}]]
    }
    return [join $body \n]
}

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

    set text "* $name\n[corner_models {*}[dict get $options -corner]]\n"
    append text ".temp [dict get $options -temp]\n.param vdd=[dict get $options -vdd]\n.param vdd_lv=1.2\n"
    append text ".include [file normalize $cell]\n[bench_body $deck]\n.end\n"
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel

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
