# ngspice runs of the tool, each in its own folder under build/runs
namespace eval ::lewtrim::run {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pending {}
    variable running {}
    variable logs
    variable done
    variable kits {ihp-sg13g2}

    # gmin of each try of a deck whose operating point does not converge, after its own
    variable gmin_ladder {1e-14 1e-13 1e-12 1e-11 1e-10}
    variable op_failure {could not be simulated successfully|Transient op failed}
    variable error_pattern {^\s*(error|fatal)\y(?!\s*=)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^\s*doAnalyses:|Unable to open|could not find a valid modelname|^Undefined parameter|Too (few|many) parameters for subcircuit|is not a valid .* line}
}

# nproc obeys OMP_NUM_THREADS, which every batch sets to 1, so it is asked without it
proc ::lewtrim::run::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Folder of the kit named by PDK under PDK_ROOT. The tool's models, symbols and device limits are
# those of SG13G2, so any other kit is refused, and so is one that is not installed.
proc ::lewtrim::run::kit {} {
    variable kits
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set (export PDK_ROOT=/opt/pdk PDK=[lindex $kits 0])"
        }
    }
    set folder [file join $::env(PDK_ROOT) $::env(PDK)]
    if {![file isdirectory $folder]} {
        error "kit $::env(PDK) is not installed: no folder $folder"
    }
    if {$::env(PDK) ni $kits} {
        error "kit $::env(PDK) is not supported, only [join $kits {, }]"
    }
    return $folder
}

proc ::lewtrim::run::spiceinit {} {
    set path [file join [kit] libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        error "no ngspice start-up file of the kit at $path"
    }
    return $path
}

# A fresh folder for one run, with the kit's .spiceinit beside the deck
proc ::lewtrim::run::folder {group name} {
    variable root
    set path [file join $root build runs $group $name]
    file delete -force $path
    file mkdir $path
    file copy [spiceinit] $path
    return $path
}

# A deck with KLU as its solver, named on the line after the title. Sparse 1.3 spends most of a run
# of an extracted netlist factoring it. ngspice 45 refuses .noise under KLU, so a deck sets
# "option sparse" itself just before its noise analysis.
proc ::lewtrim::run::with_solver {text} {
    set lines [split $text \n]
    return [join [linsert $lines 1 ".options klu"] \n]
}

proc ::lewtrim::run::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::lewtrim::run::read_file {path} {
    if {![file readable $path]} {
        error "missing file: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs every job {folder deck_text} with at most one ngspice a core, and returns for each job, in
# the jobs' order, a dict of its folder, status (ok or failed), reason and log. A progress command
# is called with the runs done and their total after each run.
proc ::lewtrim::run::outcomes {jobs {limit 0} {progress ""}} {
    variable pending
    variable running
    variable logs
    variable done
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {$limit < 1} {
        set limit [cores]
    }
    kit
    set ::env(OMP_NUM_THREADS) 1
    set pending {}
    set running {}
    array unset logs
    set index 0
    set texts {}
    foreach job $jobs {
        lassign $job path text
        dict set texts $index [with_solver $text]
        write [file join $path deck.sp] [dict get $texts $index]
        lappend pending [list $index $path]
        incr index
    }
    set reasons {}
    set tries {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $pending] > 0 && [llength $running] < $limit} {
            set pending [lassign $pending next]
            launch {*}$next
        }
        vwait ::lewtrim::run::done
        lassign $done finished path reason
        set running [lsearch -all -inline -not -exact $running $finished]

        # An operating point that fails under one gmin is tried again under the next
        set retry [next_gmin [dict get $texts $finished] $logs($finished)]
        if {$reason ne "" && $retry ne ""} {
            lassign $retry gmin text
            file rename -force [file join $path run.log] [file join $path run_gmin_[current_gmin [dict get $texts $finished]].log]
            dict lappend tries $finished [current_gmin [dict get $texts $finished]]
            dict set texts $finished $text
            write [file join $path deck.sp] $text
            lappend pending [list $finished $path]
            continue
        }
        dict set reasons $finished $reason
        if {$progress ne ""} {
            {*}$progress [dict size $reasons] $index
        }
    }
    set result {}
    for {set i 0} {$i < $index} {incr i} {
        set reason [dict get $reasons $i]
        lappend result [dict create folder [lindex $jobs $i 0] status [expr {$reason eq "" ? "ok" : "failed"}] \
            reason $reason log $logs($i) failed_gmin [expr {[dict exists $tries $i] ? [dict get $tries $i] : {}}]]
    }
    return $result
}

# gmin that a deck sets with its own "option gmin=" line, or ""
proc ::lewtrim::run::current_gmin {text} {
    if {[regexp -line {^option gmin=(\S+)\s*$} $text -> gmin]} {
        return $gmin
    }
    return ""
}

# {gmin text} of the next try of a deck whose log shows a failed operating point: the first gmin
# of the ladder that it has not run under, in place of its own. "" when the deck sets no gmin,
# the log shows no such failure, or the ladder is spent.
proc ::lewtrim::run::next_gmin {text log} {
    variable gmin_ladder
    variable op_failure
    set gmin [current_gmin $text]
    if {$gmin eq "" || ![regexp $op_failure $log]} {
        return ""
    }
    set position [lsearch -exact $gmin_ladder $gmin]
    if {$position < 0 || $position + 1 >= [llength $gmin_ladder]} {
        return ""
    }
    set next [lindex $gmin_ladder [expr {$position + 1}]]
    regsub -line {^option gmin=\S+\s*$} $text "option gmin=$next" text
    return [list $next $text]
}

# As outcomes, but returns only the logs; any failed run stops the whole batch with an error
# naming its folder and ngspice's own error line
proc ::lewtrim::run::batch {jobs {limit 0}} {
    set failures {}
    set result {}
    foreach outcome [outcomes $jobs $limit] {
        if {[dict get $outcome status] ne "ok"} {
            lappend failures "[dict get $outcome reason] in [dict get $outcome folder]"
        }
        lappend result [dict get $outcome log]
    }
    if {[llength $failures] > 0} {
        error "ngspice failed: [join [lsort $failures] {; }]"
    }
    return $result
}

proc ::lewtrim::run::launch {index path} {
    variable running
    variable logs
    set here [pwd]
    cd $path
    # ngspice's warnings on stderr can land inside a value line of stdout when both share one
    # pipe ("vcm_out_v = Warning: singular matrix ..."), so stderr goes to a file of its own
    set channel [open "|ngspice -b deck.sp 2>stderr.log" r]
    cd $here
    fconfigure $channel -blocking 0
    set logs($index) ""
    lappend running $index
    fileevent $channel readable [list ::lewtrim::run::collect $channel $index $path]
}

proc ::lewtrim::run::collect {channel index path} {
    variable logs
    variable done
    variable error_pattern
    append logs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set exit ""
    if {[catch {close $channel} message]} {
        set exit "exit status ([string trim [lindex [split $message \n] end]])"
    }
    set errors [file join $path stderr.log]
    if {[file readable $errors]} {
        append logs($index) \n [read_file $errors]
    }
    write [file join $path run.log] $logs($index)

    # The first error line of the log names the cause, which the exit status does not
    set status ""
    foreach line [split $logs($index) \n] {
        if {[regexp -nocase $error_pattern $line]} {
            set status "error ([string trim $line])"
            break
        }
    }
    if {$exit ne ""} {
        set status [string trim "$status $exit"]
    }
    set done [list $index $path $status]
}

# Every "name = number" line of a log, as a dict; a value that is no number is an error
proc ::lewtrim::run::values {log {where "log"}} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unparsed value of $name in $where: $line"
            }
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

# Vectors of an ASCII raw file: dict of name -> list of values; complex values as {re im}
proc ::lewtrim::run::raw {path} {
    set lines [split [read_file $path] \n]
    set names {}
    set count -1
    set complex 0
    set position 0
    while {$position < [llength $lines]} {
        set line [lindex $lines $position]
        incr position
        if {[regexp {^No\. Points:\s*(\d+)} $line -> count]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            set complex [expr {[string first complex $flags] >= 0}]
            continue
        }
        if {[regexp {^Variables:} $line]} {
            while {$position < [llength $lines]} {
                set line [lindex $lines $position]
                if {[regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
                    lappend names [string tolower $name]
                    incr position
                } else {
                    break
                }
            }
            continue
        }
        if {[regexp {^Values:} $line]} break
    }
    if {$count < 0 || [llength $names] == 0 || $position >= [llength $lines]} {
        error "no vectors in raw file $path"
    }
    set words [regexp -all -inline {\S+} [join [lrange $lines $position end] " "]]
    set width [llength $names]
    if {[llength $words] != $count * ($width + 1)} {
        error "raw file $path holds [llength $words] words, not $count points of $width vectors"
    }
    # An op's raw file repeats its first vector as the scale, so only the first of a name is kept.
    set result {}
    set keep {}
    foreach name $names {
        lappend keep [expr {![dict exists $result $name]}]
        dict set result $name {}
    }
    set cursor 0
    for {set point 0} {$point < $count} {incr point} {
        incr cursor
        foreach name $names first $keep {
            set word [lindex $words $cursor]
            incr cursor
            if {!$first} continue
            if {$complex} {
                set parts [split $word ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] || ![string is double -strict [lindex $parts 1]]} {
                    error "unparsed complex value $word in $path"
                }
                dict lappend result $name $parts
            } else {
                if {![string is double -strict $word]} {
                    error "unparsed value $word in $path"
                }
                dict lappend result $name $word
            }
        }
    }
    return $result
}
