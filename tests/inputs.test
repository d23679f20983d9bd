# Bad inputs of every command, each refused with its cause before any run where it can be
package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
set cases [file join $root tests cases]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
# The cases are written for this kit, whatever PDK the shell names
set ::env(PDK) ihp-sg13g2

proc case {name} {
    return [file join $::cases $name]
}

proc empty_folder {name} {
    set folder [file join $::root build tests inputs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The tool as a user runs it, from a folder, with the environment changed by pairs of name and
# value; an empty value removes the name. Gives {exit_code output}.
proc lewtrim {folder changes args} {
    set command [list env]
    foreach {name value} $changes {
        if {$value eq ""} {
            lappend command -u $name
        } else {
            lappend command $name=$value
        }
    }
    set saved [pwd]
    cd $folder
    set code [catch {exec {*}$command tclsh [file join $::root bin lewtrim] {*}$args 2>@1} output options]
    cd $saved
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "lewtrim did not run: $output"
    }
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $status [string trim [regsub {child process exited abnormally\s*$} $output ""]]]
}

# Sizes of a result

test input-write-negative-width {a negative width is refused, naming the key, and nothing is written} -body {
    set folder [empty_folder write_negative]
    set code [catch {::lewtrim::write [case input_negative_width.tcl] --out $folder} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -match glob -result {1 {*input_negative_width.tcl: rf1 w must be above zero, not -2u} {}}

test input-write-zero-width {a width of zero is refused, naming the key} -body {
    ::lewtrim::write [case input_zero_width.tcl] --out [empty_folder write_zero]
} -returnCodes error -match glob -result "*input_zero_width.tcl: rf1 w must be above zero, not 0"

test input-write-zero-fingers {a sink without fingers is refused, naming the key} -body {
    ::lewtrim::write [case input_zero_fingers.tcl] --out [empty_folder write_fingers]
} -returnCodes error -match glob -result "*input_zero_fingers.tcl: mb ng must be a whole number of at least 1, not 0"

test input-least-width {the least width above zero is a size} -body {
    dict get [::lewtrim::result::sizing [case input_least_width.tcl]] rf1 w
} -result 1e-15

test input-check-zero-width {check refuses a width of zero before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check [case input_zero_width.tcl] --jobs 2} message]
    list $code $message [file exists [file join $root build runs check]]
} -match glob -result {1 {*input_zero_width.tcl: rf1 w must be above zero, not 0} 0}

test input-check-negative-width {check refuses a negative width before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check [case input_negative_width.tcl] --jobs 2} message]
    list $code $message [file exists [file join $root build runs check]]
} -match glob -result {1 {*input_negative_width.tcl: rf1 w must be above zero, not -2u} 0}

test input-check-zero-fingers {check refuses a sink without fingers before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check [case input_zero_fingers.tcl] --jobs 2} message]
    list $code $message [file exists [file join $root build runs check]]
} -match glob -result {1 {*input_zero_fingers.tcl: mb ng must be a whole number of at least 1, not 0} 0}

test input-predict-zero-width {predict refuses a width of zero, naming the key} -body {
    ::lewtrim::predict [case input_zero_width.tcl]
} -returnCodes error -match glob -result "*input_zero_width.tcl: rf1 w must be above zero, not 0"

# Ranges of a block spec

test input-size-nx-above-kit {an Nx range one above the kit's is refused} -body {
    ::lewtrim::size [case size_nx_above_kit.tcl]
} -returnCodes error -result "[case size_nx_above_kit.tcl]: q1.nx range {integer 1 11} is outside the kit's nx of 1 to 10"

test input-size-nx-below-kit {an Nx range from zero is refused} -body {
    ::lewtrim::size [case size_nx_below_kit.tcl]
} -returnCodes error -result "[case size_nx_below_kit.tcl]: q1.nx has no positive range from least to most: {integer 0 10}"

test input-size-nx-kit {the kit's own Nx range is taken} -body {
    dict get [::lewtrim::size::block_spec [file join $root specs darlington_amp.tcl]] variables q1.nx
} -result {integer 1 10}

# Corners of the limits

test input-size-unknown-row-corner {a row at a corner that the limits do not define is refused before any run} -setup {
    file delete -force [file join $root build runs size]
} -body {
    set code [catch {::lewtrim::size [case size_unknown_row_corner.tcl] --out [file join [empty_folder size_corner] sizing.tcl]} message]
    list $code $message [file exists [file join $root build runs size]]
} -result {1 {row nf_5ghz names corner nosuch, which the limits do not define} 0}

test input-size-stage-corner {every corner of the stages is among the limits, and a missing one is named} -body {
    set corners {}
    foreach corner [::lewtrim::spec::corners [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]]] {
        dict set corners [dict get $corner name] $corner
    }
    list [::lewtrim::size::check_corners {} $corners] \
        [catch {::lewtrim::size::check_corners {} [dict remove $corners typical_cold]} message] $message
} -result {{} 1 {the stages of the search need corner typical_cold, which the limits do not define}}

proc corner_run {limits name} {
    set corner [::lewtrim::spec::corner [::lewtrim::spec::read [case $limits]] typical]
    set netlist [file join $::root design darlington_amp darlington_amp.spice]
    set devices [::lewtrim::check::devices [::lewtrim::run::read_file $netlist]]
    set deck [::lewtrim::check::deck darlington_amp $corner $netlist $devices]
    return [list [::lewtrim::run::folder tests $name] $deck]
}

test input-check-unknown-hbt {an HBT section that the kit lacks fails with ngspice's own error line} -body {
    ::lewtrim::run::batch [list [corner_run limits_unknown_hbt.toml unknown_hbt]] 1
} -returnCodes error -match glob -result "ngspice failed: error (ERROR, library file *cornerHBT.lib, section definition hbt_nosuch not found) exit status (*) in *unknown_hbt"

test input-check-unknown-process {a MOS process that the kit lacks fails with ngspice's own error line} -body {
    ::lewtrim::run::batch [list [corner_run limits_unknown_process.toml unknown_process]] 1
} -returnCodes error -match glob -result "ngspice failed: error (ERROR, library file *cornerMOSlv.lib, section definition mos_xx not found) exit status (*) in *unknown_process"

test input-size-unknown-hbt {the search gives the outcome of each run, with ngspice's error line} -body {
    set outcomes [::lewtrim::size::simulate [list [corner_run limits_unknown_process.toml size_unknown_process] \
        [corner_run limits_unknown_hbt.toml size_unknown_hbt]] 2]
    list [lindex $outcomes 0 0] [string match "error (ERROR, library file *section definition mos_xx not found) *size_unknown_process" [lindex $outcomes 0 1]] \
        [lindex $outcomes 1 0] [string match "error (ERROR, library file *section definition hbt_nosuch not found) *size_unknown_hbt" [lindex $outcomes 1 1]]
} -result {failed 1 failed 1}

test input-size-unknown-hbt-run {a search whose start fails at a corner names ngspice's error line} -body {
    ::lewtrim::size [case size_unknown_hbt.tcl] --out [file join [empty_folder size_hbt] sizing.tcl] --jobs 4 \
        --start [case self_block.tcl] --wiring [case self_wiring.tcl]
} -returnCodes error -match glob -result "the start sizing did not simulate: * at typical: error (ERROR, library file *section definition hbt_nosuch not found)*"

test input-size-missing-wiring {a wiring table that is not there fails} -body {
    ::lewtrim::size [case size_unknown_hbt.tcl] --out [file join [empty_folder size_no_wiring] sizing.tcl] \
        --start [case self_block.tcl] --wiring [case no_such_wiring.tcl]
} -returnCodes error -match glob -result "*no_such_wiring.tcl*"

# Limits files

test input-truncated-limits {a limits file cut off inside a string gives tomllib's message} -body {
    ::lewtrim::spec::read [case limits_truncated.toml]
} -returnCodes error -result "cannot read [case limits_truncated.toml]: Unterminated string (at end of document)"

test input-size-truncated-limits {size passes tomllib's message on} -body {
    ::lewtrim::size [case size_truncated_limits.tcl]
} -returnCodes error -result "cannot read [case limits_truncated.toml]: Unterminated string (at end of document)"

# Kit

test input-kit {the kit is the folder that PDK names under PDK_ROOT} -body {
    ::lewtrim::run::kit
} -result [file join $::env(PDK_ROOT) $::env(PDK)]

test input-kit-nokit {a kit that is not installed is refused} -setup {
    set saved $::env(PDK)
    set ::env(PDK) nokit
} -body {
    ::lewtrim::run::kit
} -cleanup {
    set ::env(PDK) $saved
} -returnCodes error -result "kit nokit is not installed: no folder [file join $::env(PDK_ROOT) nokit]"

test input-kit-unset {a run without PDK is refused} -setup {
    set saved $::env(PDK)
    unset ::env(PDK)
} -body {
    ::lewtrim::run::kit
} -cleanup {
    set ::env(PDK) $saved
} -returnCodes error -result "PDK is not set (export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2)"

# Each command is given options that write only into the test's folder, so that a tool that
# does not refuse the kit still leaves the committed files alone.
test input-kit-every-command {every command refuses PDK=nokit before it starts} -body {
    set folder [empty_folder nokit]
    set lines {}
    foreach arguments [list {characterise --short} [list write --out $folder] check predict \
            [list size --out [file join $folder sizing.tcl] --budget 1] [list wiring [file join $folder none.spice] --out [file join $folder wiring.tcl]]] {
        lappend lines [lewtrim $folder {PDK nokit} {*}$arguments]
    }
    list [join $lines \n] [glob -nocomplain -directory $folder *]
} -result [list [join [lmap command {characterise write check predict size wiring} {
    list 1 "lewtrim $command: kit nokit is not installed: no folder [file join $::env(PDK_ROOT) nokit]"
}] \n] {}]

# Paths

test input-wiring-other-folder {wiring run from another folder finds the committed result} -body {
    set folder [empty_folder elsewhere]
    set out [file join $folder wiring.tcl]
    lassign [lewtrim $folder {} wiring [file join $root design darlington_amp darlington_amp.spice] --out $out] code output
    list $code [lindex [split $output \n] 0] [dict get [::lewtrim::result::load $out] block]
} -result [list 0 "wrote [file join $root build tests inputs elsewhere wiring.tcl]" darlington_amp]

cleanupTests
