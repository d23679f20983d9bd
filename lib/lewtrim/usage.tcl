# Commands and options of lewtrim: the help text, the usage lines and the README's tables
namespace eval ::lewtrim::usage {
    variable commands {
        characterise {
            synopsis "characterise \[--short\] \[--jobs N\]"
            about "full sweep of npn13G2 into `char/tables`, `char/plots` and `char/report.md`; with `--short`, a few points compared with the committed tables (run in CI)"
        }
        write {
            synopsis "write \[RESULT\] \[--out DIR\]"
            about "SPICE netlist, xschem schematic and symbol of a sizing result"
        }
        check {
            synopsis "check \[RESULT\] \[--jobs N\] \[--input-level V\] \[--no-wiring\]"
            about "operating point at every corner, rejects any VCE above the `vce_max` row (1.4 V), any port current above our `port_dc_current` row (10 uA) and a block whose supply or collector currents fall below the block spec's `least_current`"
        }
        predict {
            synopsis "predict \[RESULT\] \[--corner NAME\] \[--parasitics NETLIST\] \[--tables DIR\] \[--step GHZ\] \[--ibias-scale S\]"
            about "equation model of the block"
        }
        size {
            synopsis "size \[SPEC\] \[--out RESULT\] \[--start RESULT\] \[--wiring TABLE\] \[--budget N\] \[--jobs N\] \[--undrawn\]"
            about "search of a sizing over the corners, every figure from ngspice"
        }
        wiring {
            synopsis "wiring EXTRACTED_NETLIST \[--result RESULT\] \[--out TABLE\]"
            about "wiring table (capacitance and wire resistance) of an extracted netlist for the next search"
        }
        density {
            synopsis "density \[RESULT\] \[--paths FILE\] \[--jobs N\]"
            about "current of every rppd body and of every track, via and contact array that the layout lists on a DC path, the largest of any corner and ibias scale, against the kit's limits"
        }
        help {
            synopsis "help \[COMMAND\]"
            about "this text, or one command's synopsis and options; `--help` after any command does the same"
        }
    }

    # option, commands, meaning, default
    variable options {
        {--jobs N} {characterise check size density} "ngspice runs at a time, each on one thread, at least 1" "the core count"
        {--input-level V} {check} "holds both inputs at V, from 0 to the supply, through 50 ohm instead of their own open level, as a source of another block would" "the open level"
        {--no-wiring} {check} "leaves out the wiring table of the last extraction (`design/darlington_amp/wiring.tcl`)" "the table is put in"
        {--ibias-scale S} {predict} "the tail form's ibias as a multiple of the generator's nominal" "1"
        {--short} {characterise} "the short comparison instead of the full sweep" "off"
        {--out DIR} {write} "folder of the three views" "`design/darlington_amp`"
        {--corner NAME} {predict} "corner of the limits file" "`typical`"
        {--parasitics NETLIST} {predict} "extracted netlist whose capacitance and wire resistance are added" "none"
        {--tables DIR} {predict} "device tables of `characterise`" "`char/tables`"
        {--step GHZ} {predict} "frequency step, from 0.01 to 9 GHz, so at most 901 frequencies from 1 to 10 GHz" "1"
        {--out RESULT} {size} "result file, not a folder, with `evaluations.txt` beside it" "`build/size/sizing.tcl`"
        {--start RESULT} {size} "sizing that the search starts from" "the committed sizing"
        {--wiring TABLE} {size} "wiring table of the layout that the search sizes for, such as a study layout's" "`design/darlington_amp/wiring.tcl`"
        {--budget N} {size} "most evaluations of the search, at least the stages' own need" "200"
        {--undrawn} {size} "lets the pick use the RE bypass, the tracking diode or the tail form's pmos sources, which the layouts do not draw" "off"
        {--paths FILE} {density} "the layout's list of the tracks, via and contact arrays on DC paths, written by `make layout`" "`build/layout/darlington_amp.paths`"
        {--result RESULT} {wiring} "sizing whose netlist names the terminals" "the committed sizing"
        {--out TABLE} {wiring} "table file, not a folder; the committed table is replaced only when named here" "`build/wiring/wiring.tcl`"
    }

    # Least step of predict's grid, which keeps it at 901 frequencies
    variable least_step 0.01
}

proc ::lewtrim::usage::names {} {
    variable commands
    return [dict keys $commands]
}

proc ::lewtrim::usage::synopsis {command} {
    variable commands
    return "lewtrim [dict get $commands $command synopsis]"
}

# The usage line that a command's refusal ends with
proc ::lewtrim::usage::line {command} {
    return "usage: [synopsis $command]"
}

proc ::lewtrim::usage::plain {text} {
    return [string map {` ""} $text]
}

# Help of every command, or of one with its options
proc ::lewtrim::usage::help {{command ""}} {
    variable commands
    variable options
    if {$command eq ""} {
        set lines [list "usage: lewtrim COMMAND \[options\]" ""]
        dict for {name entry} $commands {
            lappend lines [format "  %-14s %s" $name [plain [dict get $entry about]]]
        }
        lappend lines "" "lewtrim help COMMAND, or lewtrim COMMAND --help, gives the command's options."
        return [join $lines \n]
    }
    if {![dict exists $commands $command]} {
        error "unknown command '$command'; the commands are [join [names] {, }]"
    }
    set lines [list "usage: [synopsis $command]" "" [plain [dict get $commands $command about]]]
    set own {}
    foreach {option users meaning default} $options {
        if {$command in $users} {
            lappend own [list $option $meaning $default]
        }
    }
    if {[llength $own] > 0} {
        lappend lines "" "options:"
        foreach entry $own {
            lassign $entry option meaning default
            lappend lines [format "  %-22s %s (default: %s)" $option [plain $meaning] [plain $default]]
        }
    }
    return [join $lines \n]
}

# The README's tables of commands and options, which a test holds equal to the README
proc ::lewtrim::usage::markdown {} {
    variable commands
    variable options
    set lines [list "| command | what it does |" "| --- | --- |"]
    dict for {name entry} $commands {
        lappend lines "| `[dict get $entry synopsis]` | [dict get $entry about] |"
    }
    lappend lines "" "| option | commands | meaning | default |" "| --- | --- | --- | --- |"
    foreach {option users meaning default} $options {
        lappend lines "| `$option` | [join $users {, }] | $meaning | $default |"
    }
    return [join $lines \n]
}

# Option values that mean the same for every command

proc ::lewtrim::usage::jobs {value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "--jobs needs a whole number of at least 1, not '$value'"
    }
    return $value
}

# A file that a command writes; a folder of that name is refused, because the file would land
# beside it or fail half-way
proc ::lewtrim::usage::out_file {option value} {
    if {$value eq ""} {
        error "$option needs a file name"
    }
    if {[file isdirectory $value]} {
        error "$option names the folder $value, where a file is needed"
    }
    return $value
}

# A file that a command reads
proc ::lewtrim::usage::in_file {value} {
    if {[file isdirectory $value]} {
        error "$value is a folder, not a file"
    }
    if {![file readable $value]} {
        error "missing file: $value"
    }
    return $value
}
