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

test input-least-width {the least rppd width that the kit draws is a size} -body {
    dict get [::lewtrim::result::sizing [case input_least_width.tcl]] rf1 w
} -result 0.5u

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
            [list size --out [file join $folder sizing.tcl] --budget 1] [list wiring [file join $folder none.spice] --out [file join $folder wiring.tcl]] \
            [list density --paths [file join $folder none.paths]]] {
        lappend lines [lewtrim $folder {PDK nokit} {*}$arguments]
    }
    list [join $lines \n] [glob -nocomplain -directory $folder *]
} -result [list [join [lmap command {characterise write check predict size wiring density} {
    list 1 "lewtrim $command: kit nokit is not installed: no folder [file join $::env(PDK_ROOT) nokit]"
}] \n] {}]

# Paths

test input-wiring-other-folder {wiring run from another folder finds the committed result} -body {
    set folder [empty_folder elsewhere]
    set out [file join $folder wiring.tcl]
    lassign [lewtrim $folder {} wiring [case parasitics_unit.spice] --out $out] code output
    list $code [lindex [split $output \n] 0] [dict get [::lewtrim::result::load $out] block]
} -result [list 0 "wrote [file join $root build tests inputs elsewhere wiring.tcl]" darlington_amp]

# Units and ranges of sizes, and names given twice

# A base case with the values of some keys changed, written into a folder of its own
proc variant {base name changes} {
    set lines {}
    foreach line [split [string trimright [::lewtrim::run::read_file [case $base]]] \n] {
        set key [lindex [split $line] 0]
        if {[dict exists $changes $key]} {
            set line [list $key [dict get $changes $key]]
        }
        lappend lines $line
    }
    set path [file join [empty_folder sizes_$name] $name.tcl]
    ::lewtrim::run::write $path "[join $lines \n]\n"
    return $path
}

# The message of a variant that is refused, without its path, and a field of one that is taken
proc refused {base name changes} {
    set path [variant $base $name $changes]
    if {![catch {::lewtrim::result::sizing $path} message]} {
        return "taken: $path"
    }
    return [string range $message [string length "$path: "] end]
}

proc taken {base name changes key field} {
    dict get [::lewtrim::result::sizing [variant $base $name $changes]] $key $field
}

# Units of a sizing

test input-write-bare-length {a length without a unit is refused, naming the key, and nothing is written} -body {
    set folder [empty_folder write_bare]
    set code [catch {::lewtrim::write [case input_bare_length.tcl] --out $folder} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result [list 1 "[case input_bare_length.tcl]: rla l has no unit: 6.03" {}]

test input-check-bare-length {check refuses a length without a unit before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check [case input_bare_length.tcl] --jobs 2} message]
    list $code $message [file exists [file join $root build runs check]]
} -result [list 1 "[case input_bare_length.tcl]: rla l has no unit: 6.03" 0]

test input-predict-bare-length {predict refuses a length without a unit} -body {
    ::lewtrim::predict [case input_bare_length.tcl]
} -returnCodes error -result "[case input_bare_length.tcl]: rla l has no unit: 6.03"

test input-size-bare-length {size refuses a start with a length without a unit before any run} -setup {
    file delete -force [file join $root build runs size]
} -body {
    set code [catch {::lewtrim::size [file join $root specs darlington_amp.tcl] --start [case input_bare_length.tcl] \
        --out [file join [empty_folder size_bare] sizing.tcl]} message]
    list $code $message [file exists [file join $root build runs size]]
} -result [list 1 "[case input_bare_length.tcl]: rla l has no unit: 6.03" 0]

test input-exponent-size {a size in an exponent without a suffix is taken} -body {
    taken input_sizes_self.tcl exponent {rla {w 12e-6 l 6.03u}} rla w
} -result 12e-6

test input-count-bare {a count stays a bare whole number, and one with a suffix is refused} -body {
    refused input_sizes_self.tcl count_suffix {mb {w 180u l 0.5u ng 36u}}
} -result "mb ng must be a whole number of at least 1, not 36u"

# Ranges of a sizing

test input-write-huge-length {a length of 1Meg is refused with its range, and nothing is written} -body {
    set folder [empty_folder write_huge]
    set code [catch {::lewtrim::write [case input_huge_length.tcl] --out $folder} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result [list 1 "[case input_huge_length.tcl]: rla l is 1Meg, outside 0.5u (Rppd.e) to 2000u (the project's largest size)" {}]

test input-rppd-width {an rppd width below Rppd.a is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl rppd_narrow {rf1 {w 0.49u l 0.61u}}] \
        [taken input_sizes_self.tcl rppd_least_width {rf1 {w 0.5u l 0.61u}} rf1 w]
} -result {{rf1 w is 0.49u, outside 0.5u (Rppd.a) to 2000u (the project's largest size)} 0.5u}

test input-re-unit-width {RE's share of width a Q2 unit is held to Rppd.a, just under refused and at it taken} -body {
    list [refused input_sizes_tail.tcl re_unit_narrow {re {w 4.99u l 0.502u}}] \
        [taken input_sizes_tail.tcl re_unit_least {re {w 5u l 0.502u}} re w]
} -result {{re w 4.99u over 10 units of Q2: re w is 0.499u, outside 0.5u (Rppd.a) to 2000u (the project's largest size)} 5u}

test input-bypass-unit-length {the RE bypass's share of length a Q2 unit is held to MIM.a} -body {
    list [refused input_sizes_tail.tcl bypass_unit_short {re_bypass {w 20u l 11.39u}}] \
        [taken input_sizes_tail.tcl bypass_unit_least {re_bypass {w 20u l 11.4u}} re_bypass l]
} -result {{re_bypass l 11.39u over 10 units of Q2: re_bypass l is 1.139u, outside 1.14u (MIM.a) to 2000u (the project's largest size)} 11.4u}

test input-rppd-length {an rppd length below Rppd.e is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl rppd_short {rla {w 12u l 0.49u}}] \
        [taken input_sizes_self.tcl rppd_least_length {rla {w 12u l 0.5u}} rla l]
} -result {{rla l is 0.49u, outside 0.5u (Rppd.e) to 2000u (the project's largest size)} 0.5u}

test input-largest-size {a width above the project's largest size is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl re_wide {re {w 2001u l 0.502u}}] \
        [taken input_sizes_self.tcl re_largest {re {w 2000u l 0.502u}} re w]
} -result {{re w is 2001u, outside 0.5u (Rppd.a) to 2000u (the project's largest size)} 2000u}

test input-mim-width {a MIM width below MIM.a is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl mim_narrow {cb {w 1.13u l 3u across rf1}}] \
        [taken input_sizes_self.tcl mim_least_width {cb {w 1.14u l 3u across rf1}} cb w]
} -result {{cb w is 1.13u, outside 1.14u (MIM.a) to 2000u (the project's largest size)} 1.14u}

# The least width of MIM.a on both sides gives 1.2996 um2, under the least area of MIM.f
test input-mim-least-area {a MIM area below MIM.f is refused and one above it taken} -body {
    list [refused input_sizes_self.tcl mim_small {cb {w 1.14u l 1.14u across rf1}}] \
        [taken input_sizes_self.tcl mim_least_area {cb {w 1.14u l 1.15u across rf1}} cb l]
} -result {{cb area is 1.2996 um2 (w 1.14u by l 1.14u), outside 1.3 um2 (MIM.f) to 5625 um2 (MIM.g)} 1.15u}

test input-mim-largest-area {a MIM area above MIM.g is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl mim_large {cb {w 75u l 75.01u across rf1}}] \
        [taken input_sizes_self.tcl mim_largest_area {cb {w 75u l 75u across rf1}} cb l]
} -result {{cb area is 5625.75 um2 (w 75u by l 75.01u), outside 1.3 um2 (MIM.f) to 5625 um2 (MIM.g)} 75u}

test input-mim-options {the RE bypass and the neutralisation are held to the MIM rules} -body {
    list [refused input_sizes_self.tcl bypass_narrow {re_bypass {w 1u l 20u}}] \
        [refused input_sizes_tail.tcl cn_large {cn {w 75u l 75.01u}}]
} -result {{re_bypass w is 1u, outside 1.14u (MIM.a) to 2000u (the project's largest size)} {cn area is 5625.75 um2 (w 75u by l 75.01u), outside 1.3 um2 (MIM.f) to 5625 um2 (MIM.g)}}

test input-nmos-length {an hv nmos length below Gat.a3 is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl nmos_short {mb {w 180u l 0.44u ng 36}}] \
        [taken input_sizes_self.tcl nmos_least_length {mb {w 180u l 0.45u ng 36}} mb l]
} -result {{mb l is 0.44u, outside 0.45u (Gat.a3) to 2000u (the project's largest size)} 0.45u}

test input-nmos-finger {an hv nmos finger narrower than Act.a is refused and one at it taken} -body {
    list [refused input_sizes_self.tcl nmos_thin {mb {w 5.39u l 0.5u ng 36}}] \
        [taken input_sizes_self.tcl nmos_least_finger {mb {w 5.4u l 0.5u ng 36}} mb w]
} -result {{mb finger width is 0.149722u (w 5.39u over ng 36), below 0.15u (Act.a)} 5.4u}

test input-nmos-tail-finger {the tail sink's finger is held to Act.a} -body {
    refused input_sizes_tail.tcl tail_thin {mt {units 4 w 7.45u l 0.5u ng 50}}
} -result {mt finger width is 0.149u (w 7.45u over ng 50), below 0.15u (Act.a)}

test input-pmos-length {an hv pmos length below Gat.a4 is refused and one at it taken} -body {
    list [refused input_sizes_tail.tcl pmos_short {mp {w 20u l 0.39u ng 4}}] \
        [taken input_sizes_tail.tcl pmos_least_length {mp {w 20u l 0.4u ng 4}} mp l]
} -result {{mp l is 0.39u, outside 0.4u (Gat.a4) to 2000u (the project's largest size)} 0.4u}

test input-pmos-finger {an hv pmos finger narrower than Act.a is refused} -body {
    refused input_sizes_tail.tcl pmos_thin {mpref {w 0.29u l 0.5u ng 2}}
} -result {mpref finger width is 0.145u (w 0.29u over ng 2), below 0.15u (Act.a)}

test input-committed-sizes {the committed sizing and block specs are read under the rules} -body {
    list [dict get [::lewtrim::result::sizing [file join $root design darlington_amp sizing.tcl]] re w] \
        [dict get [::lewtrim::size::block_spec [file join $root specs darlington_amp.tcl]] variables rla.l] \
        [dict get [::lewtrim::size::block_spec [file join $root specs darlington_amp_tail.tcl]] variables mt.w]
} -result {1000u {real 5 8} {real 20 400}}

# Ranges of a block spec

test input-spec-microns {the ranges of sizes reach the search in um, and counts as written} -body {
    set variables [dict get [::lewtrim::size::block_spec [file join $root specs darlington_amp_tail.tcl]] variables]
    lmap name {re.w rf1.l cb.w mb.ng q1.nx} {dict get $variables $name}
} -result {{real 1 2000} {real 0.5 3} {real 1.14 6} {integer 1 40} {integer 1 10}}

test input-spec-search {the search clamps and puts a size in um and writes it with its unit} -body {
    set variables [dict get [::lewtrim::size::block_spec [file join $root specs darlington_amp.tcl]] variables]
    set result [::lewtrim::result::sizing [case input_sizes_self.tcl]]
    set result [::lewtrim::size::put $result rla.l [::lewtrim::size::clamp $variables rla.l 20]]
    set result [::lewtrim::size::put $result cb.w [::lewtrim::size::clamp $variables cb.w 0.1]]
    list [dict get $result rla l] [dict get $result cb w] [format %.6g [::lewtrim::size::get $result rla.l]]
} -result {8u 1.14u 8}

test input-size-spec-bare {a bare number in a range of a size is refused, naming the variable} -body {
    ::lewtrim::size [case input_spec_bare.tcl]
} -returnCodes error -result "[case input_spec_bare.tcl]: mb.w range {real 10 400} has no unit: 10"

test input-size-spec-below-kit {a range of a size that starts below the kit's rule is refused} -body {
    ::lewtrim::size [case input_spec_short.tcl]
} -returnCodes error -result "[case input_spec_short.tcl]: rla.l range {real 0.49u 8u} is outside 0.5u (Rppd.e) to 2000u (the project's largest size)"

test input-size-spec-above-largest {a range of a size that ends above the project's largest size is refused} -body {
    ::lewtrim::size [case input_spec_long.tcl]
} -returnCodes error -result "[case input_spec_long.tcl]: re.w range {real 1u 2001u} is outside 0.5u (Rppd.a) to 2000u (the project's largest size)"

test input-size-spec-integer-size {a size of kind integer is refused} -body {
    ::lewtrim::size [case input_spec_integer_size.tcl]
} -returnCodes error -result "[case input_spec_integer_size.tcl]: mb.w is a size, so its kind must be real, not integer"

# Names given twice

test input-write-duplicate-key {a key given twice in a sizing is refused with both lines, and nothing is written} -body {
    set folder [empty_folder write_duplicate]
    set code [catch {::lewtrim::write [case input_duplicate_key.tcl] --out $folder} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result [list 1 "[case input_duplicate_key.tcl]: key rla on lines 9 and 15" {}]

test input-check-duplicate-key {check refuses a key given twice before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check [case input_duplicate_key.tcl] --jobs 2} message]
    list $code $message [file exists [file join $root build runs check]]
} -result [list 1 "[case input_duplicate_key.tcl]: key rla on lines 9 and 15" 0]

test input-duplicate-field {a field given twice on one line of a device is refused with its line} -body {
    ::lewtrim::write [case input_duplicate_field.tcl] --out [empty_folder write_duplicate_field]
} -returnCodes error -result "[case input_duplicate_field.tcl]: rla field w twice on line 12"

test input-duplicate-field-lines {a field given twice over the lines of a device is refused with both lines} -body {
    ::lewtrim::predict [case input_duplicate_field_lines.tcl]
} -returnCodes error -result "[case input_duplicate_field_lines.tcl]: rlb field l on lines 15 and 17"

test input-size-spec-duplicate-key {a key given twice in a block spec is refused with both lines} -body {
    ::lewtrim::size [case input_spec_duplicate_key.tcl]
} -returnCodes error -result "[case input_spec_duplicate_key.tcl]: key limits on lines 3 and 8"

test input-size-spec-duplicate-variable {a variable given twice is refused with both lines} -body {
    ::lewtrim::size [case input_spec_duplicate_variable.tcl]
} -returnCodes error -result "[case input_spec_duplicate_variable.tcl]: variable rla.l on lines 6 and 9"

test input-wiring-table-read {a wiring table, whose keys are each given once, is still read} -body {
    dict get [::lewtrim::result::load [file join $root design darlington_amp wiring.tcl]] block
} -result darlington_amp

# Garbled and missing files

test input-write-garbled-sizing {a sizing cut off inside a device fails} -body {
    ::lewtrim::write [case input_garbled_sizing.tcl] --out [empty_folder write_garbled]
} -returnCodes error -result "[case input_garbled_sizing.tcl] is not a list of keys and values"

test input-write-missing-sizing {a sizing that is not there fails} -body {
    ::lewtrim::write [case input_no_such_sizing.tcl] --out [empty_folder write_missing]
} -returnCodes error -result "missing file: [case input_no_such_sizing.tcl]"

test input-size-garbled-spec {a block spec with an unclosed variable list fails} -body {
    ::lewtrim::size::block_spec [case size_garbled_spec.tcl]
} -returnCodes error -result "[case size_garbled_spec.tcl] is not a list of keys and values"

test input-size-missing-spec {a block spec that is not there fails} -body {
    ::lewtrim::size [case input_no_such_spec.tcl]
} -returnCodes error -result "missing file: [case input_no_such_spec.tcl]"

# Refusals of the commands, each before any run and with nothing written or lost

proc digest {path} {
    return [::lewtrim::run::read_file $path]
}

test input-wiring-schematic {the schematic netlist is no extraction: refused, and the committed table is left as it was} -setup {
    set committed [file join $root design darlington_amp wiring.tcl]
    set before [digest $committed]
    file delete -force [file join $root build wiring]
} -body {
    set folder [empty_folder wiring_schematic]
    lassign [lewtrim $folder {} wiring [file join $root design darlington_amp darlington_amp.spice]] code output
    list $code $output [expr {[digest $committed] eq $before}] [file exists [file join $root build wiring]]
} -result [list 1 "lewtrim wiring: [file join $root design darlington_amp darlington_amp.spice] holds no extracted parasitics (no capacitor or wire resistor), so it is no extraction of darlington_amp" 1 0]

test input-wiring-default-out {without --out the table goes under build, never over the committed one} -setup {
    set committed [file join $root design darlington_amp wiring.tcl]
    set before [digest $committed]
} -body {
    lassign [lewtrim [empty_folder wiring_default] {} wiring [case parasitics_unit.spice]] code output
    list $code [lindex [split $output \n] 0] [expr {[digest $committed] eq $before}]
} -result [list 0 "wrote [file join $root build wiring wiring.tcl]" 1]

test input-wiring-zero {an extraction whose capacitors are all 0 F writes no table} -body {
    set folder [empty_folder wiring_zero]
    set code [catch {::lewtrim::wiring [case parasitics_zero.spice] --out [file join $folder wiring.tcl]} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result [list 1 "every net of [case parasitics_zero.spice] reads 0 fF, so no table is written" {}]

test input-wiring-zero-table {a table whose nets all read 0 fF is refused by the search} -body {
    set path [file join [empty_folder wiring_zero_table] wiring.tcl]
    ::lewtrim::run::write $path "block darlington_amp\nnets {tp 0.0 tn 0 outp 0.0}\n"
    ::lewtrim::size::wiring $path darlington_amp
} -returnCodes error -match glob -result "*wiring.tcl: every net reads 0 fF, as a table of a netlist without extraction would"

test input-wiring-out-folder {wiring --out naming a folder is refused and nothing is written} -body {
    set folder [empty_folder wiring_out_folder]
    set code [catch {::lewtrim::wiring [case parasitics_unit.spice] --out $folder} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result [list 1 "--out names the folder [file join $root build tests inputs wiring_out_folder], where a file is needed" {}]

test input-wiring-folder {a folder given as the extracted netlist is refused} -body {
    ::lewtrim::wiring [empty_folder wiring_folder] --out [file join [empty_folder wiring_folder_out] wiring.tcl]
} -returnCodes error -result "[file join $root build tests inputs wiring_folder] is a folder, not a file"

test input-check-dead {a block whose RLA is 2 mm long does not amplify: check names the supply and both stages} -body {
    ::lewtrim::check [case input_dead_amp.tcl] --jobs 4
} -returnCodes error -match glob -output * -result "the block does not amplify: 21 readings of supply current below the least 5 mA of the block spec's least_current, the least 0.* mA at *
the block does not amplify: * readings of collector current of a Q1 unit below the least 0.05 mA of the block spec's least_current, the least * mA on XQ1* at *
the block does not amplify: * readings of collector current of a Q2 unit below the least 0.2 mA of the block spec's least_current, the least * mA on XQ2* at *"

test input-check-one-meg {the 1Meg RLA is refused by its range before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check [case input_huge_length.tcl] --jobs 2} message]
    list $code $message [file exists [file join $root build runs check]]
} -result [list 1 "[case input_huge_length.tcl]: rla l is 1Meg, outside 0.5u (Rppd.e) to 2000u (the project's largest size)" 0]

set floors {supply 5.0 q1 0.05 q2 0.2 qd 0.2}

test input-alive-edges {a current just under each least is refused, one just over is taken} -body {
    set verdicts {}
    foreach {device least} {supply 5.0 XQ1P_1 0.05 XQ2N_3 0.2 XQDP 0.2} {
        foreach value [list [expr {$least * 0.999}] [expr {$least * 1.001}]] {
            lappend verdicts [dict get [::lewtrim::check::alive [list [list $device typical $value]] $floors] pass]
        }
    }
    set verdicts
} -result {0 1 0 1 0 1 0 1}

test input-alive-least-first {the lesser of two Q2 currents, listed first, is the stage's least} -body {
    dict get [::lewtrim::check::alive {{XQ2P_1 slow_cold 0.9} {XQ2N_1 fast_hot 1.4}} $floors] least q2
} -result {XQ2P_1 slow_cold 0.9}

test input-alive-least-last {the lesser of two Q2 currents, listed last, is the stage's least} -body {
    dict get [::lewtrim::check::alive {{XQ2N_1 fast_hot 1.4} {XQ2P_1 slow_cold 0.9}} $floors] least q2
} -result {XQ2P_1 slow_cold 0.9}

test input-alive-rejects-one {only the reading under its stage's least is refused} -body {
    set verdict [::lewtrim::check::alive {{supply typical 21.5} {XQ1P_1 typical 0.049} {XQ2P_1 typical 0.049}} $floors]
    list [dict get $verdict pass] [dict get $verdict rejected]
} -result {0 {{XQ1P_1 typical 0.049} {XQ2P_1 typical 0.049}}}

test input-alive-garbled {a current that is no number is no verdict} -body {
    ::lewtrim::check::alive {{XQ2P_1 typical nan}} $floors
} -returnCodes error -result "current of XQ2P_1 at typical is no finite number: nan"

test input-alive-empty {no currents is no verdict} -body {
    ::lewtrim::check::alive {} $floors
} -returnCodes error -result "no current to judge"

test input-alive-unknown-stage {a device of no stage is no verdict} -body {
    ::lewtrim::check::alive {{XQ9P_1 typical 1.0}} $floors
} -returnCodes error -result "XQ9P_1 is of no stage of the block (Q1, Q2, the diode QD or the output pair QX)"

test input-alive-pair {each device of the output pair is held at the pair's own least, just past and just inside} -body {
    set verdict [::lewtrim::check::alive {{XQXP typical 0.049} {XQXN typical 0.051}} [dict merge $floors {qx 0.05}]]
    list [dict get $verdict pass] [dict get $verdict rejected]
} -result {0 {{XQXP typical 0.049}}}

test input-alive-pair-unlisted {a pair whose spec gives it no least current is no verdict} -body {
    ::lewtrim::check::alive {{XQXP typical 1.0}} $floors
} -returnCodes error -result "no least current of stage qx"

test input-least-current-missing {a block spec without least_current fails the check before any run} -body {
    set folder [empty_folder least_missing]
    set spec [file join $folder spec.tcl]
    ::lewtrim::run::write $spec [regsub {least_current \{[^\}]*\}} [digest [file join $root specs darlington_amp_tail.tcl]] ""]
    set sizing [file join $folder sizing.tcl]
    ::lewtrim::run::write $sizing [regsub -line {^spec .*$} [digest [file join $root design darlington_amp sizing.tcl]] "spec [list $spec]"]
    ::lewtrim::check $sizing --jobs 2
} -returnCodes error -match glob -result "*spec.tcl has no least_current {supply I q1 I q2 I qd I}"

test input-least-current-bare {a least current without a unit fails} -body {
    set folder [empty_folder least_bare]
    set spec [file join $folder spec.tcl]
    ::lewtrim::run::write $spec [string map {"q1 50u" "q1 50"} [digest [file join $root specs darlington_amp_tail.tcl]]]
    ::lewtrim::check::least_currents [list spec $spec] sizing.tcl
} -returnCodes error -match glob -result "*spec.tcl: least_current q1 has no unit: 50"

test input-least-current-pair-bare {the output pair's least current without a unit fails} -body {
    set folder [empty_folder least_pair_bare]
    set spec [file join $folder spec.tcl]
    ::lewtrim::run::write $spec [string map {"qx 50u" "qx 50"} [digest [file join $root specs darlington_amp_tail.tcl]]]
    ::lewtrim::check::least_currents [list spec $spec] sizing.tcl
} -returnCodes error -match glob -result "*spec.tcl: least_current qx has no unit: 50"

test input-least-current-pair-read {the output pair's least current is read in mA beside the others} -body {
    set least [::lewtrim::check::least_currents [list spec [file join $root specs darlington_amp_tail.tcl]] sizing.tcl]
    format %.3f [dict get $least qx]
} -result 0.050

test input-check-input-level-high {an input level above the supply is refused before any run} -setup {
    file delete -force [file join $root build runs check]
} -body {
    set code [catch {::lewtrim::check --input-level 100} message]
    list $code $message [file exists [file join $root build runs check]]
} -result {1 {--input-level needs a voltage from 0 to the supply of 3.3 V, not '100'} 0}

test input-check-input-level-over {an input level just over the supply is refused} -body {
    ::lewtrim::check --input-level 3.3001
} -returnCodes error -result "--input-level needs a voltage from 0 to the supply of 3.3 V, not '3.3001'"

test input-check-input-level-negative {a negative input level is refused} -body {
    ::lewtrim::check --input-level -0.1
} -returnCodes error -result "--input-level needs a voltage from 0 to the supply, not '-0.1'"

test input-jobs-zero {--jobs 0 is refused alike by every command that takes it} -body {
    set folder [empty_folder jobs_zero]
    set lines {}
    foreach arguments [list {characterise --short --jobs 0} {check --jobs 0} [list size --out [file join $folder sizing.tcl] --jobs 0]] {
        lappend lines [lewtrim $folder {} {*}$arguments]
    }
    list [join $lines \n] [glob -nocomplain -directory $folder *]
} -result [list [join [lmap command {characterise check size} {
    list 1 "lewtrim $command: --jobs needs a whole number of at least 1, not '0'"
}] \n] {}]

test input-size-out-folder {size --out naming a folder is refused before any run} -setup {
    file delete -force [file join $root build runs size]
} -body {
    set folder [empty_folder size_out_folder]
    set code [catch {::lewtrim::size --out $folder} message]
    list $code $message [glob -nocomplain -directory $folder *] [file exists [file join $root build runs size]]
} -result [list 1 "--out names the folder [file join $root build tests inputs size_out_folder], where a file is needed" {} 0]

test input-size-spec-folder {a folder given as the block spec is refused} -body {
    ::lewtrim::size [empty_folder spec_folder] --out [file join [empty_folder spec_folder_out] sizing.tcl]
} -returnCodes error -result "[file join $root build tests inputs spec_folder] is a folder, not a file"

test input-write-folder {a folder given as the sizing is refused by write, check and predict} -body {
    set folder [empty_folder sizing_folder]
    set out [empty_folder sizing_folder_out]
    list [catch {::lewtrim::write $folder --out $out} first] $first \
        [catch {::lewtrim::check $folder} second] $second \
        [catch {::lewtrim::predict $folder} third] $third [glob -nocomplain -directory $out *]
} -result [list 1 "$root/build/tests/inputs/sizing_folder is a folder, not a file" \
    1 "$root/build/tests/inputs/sizing_folder is a folder, not a file" \
    1 "$root/build/tests/inputs/sizing_folder is a folder, not a file" {}]

test input-predict-step-fine {a step under 0.01 GHz is refused before any run} -body {
    ::lewtrim::predict --step 0.0001
} -returnCodes error -result "--step needs a number of GHz from 0.01 to 9, not '0.0001'"

test input-predict-step-under {a step just under 0.01 GHz is refused} -body {
    ::lewtrim::predict --step 0.0099
} -returnCodes error -result "--step needs a number of GHz from 0.01 to 9, not '0.0099'"

test input-predict-step-least {the least step gives 901 frequencies} -body {
    set lines [split [lindex [lewtrim [empty_folder step_least] {} predict --step 0.01] 1] \n]
    llength [lsearch -all -regexp $lines {^\s*[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s*$}]
} -result 901

# Limits rows

test input-size-duplicate-row {two rows of one name are refused with both lines, before any run} -setup {
    file delete -force [file join $root build runs size]
} -body {
    set code [catch {::lewtrim::size [case size_duplicate_row.tcl] --out [file join [empty_folder size_duplicate_row] sizing.tcl]} message]
    list $code $message [file exists [file join $root build runs size]]
} -result [list 1 "cannot read [file join $root tests cases limits_duplicate_row.toml]: \[\[spec\]\] sdd21_min on lines 77 and 91" 0]

test input-size-min-above-max {a row with min above max is refused with that fault} -body {
    ::lewtrim::size [case size_min_above_max.tcl] --out [file join [empty_folder size_min_above_max] sizing.tcl]
} -returnCodes error -result "cannot read [file join $root tests cases limits_min_above_max.toml]: row sdd21_min: min 40 is above max 30"

test input-size-unprinted-figure {a row on a figure that its bench does not print is refused before any run} -setup {
    file delete -force [file join $root build runs size]
} -body {
    set code [catch {::lewtrim::size [case size_unprinted_figure.tcl] --out [file join [empty_folder size_unprinted] sizing.tcl]} message]
    list $code $message [file exists [file join $root build runs size]]
} -result {1 {row sdd11_max: benches/sp.sp prints no sdd11_largest_db} 0}

test input-size-printed-figures {every binding row of the locked limits is on a figure that its bench prints} -body {
    set bodies {}
    foreach bench {sp dc noise stability offset} {
        dict set bodies $bench [::lewtrim::bench::body [file join $root benches $bench.sp]]
    }
    set limits [::lewtrim::spec::read [file join $root signoff darlington_amp.limits.toml]]
    foreach row [concat [::lewtrim::size::binding_rows $limits] [list [::lewtrim::size::offset_row $limits]]] {
        ::lewtrim::size::printed_figure $row $bodies
    }
} -result {}

# Help

test input-help {lewtrim help and --help print every command and exit 0} -body {
    set folder [empty_folder help]
    lassign [lewtrim $folder {} help] first text
    lassign [lewtrim $folder {} --help] second same
    list $first $second [expr {$text eq $same}] [string match "usage: lewtrim COMMAND*size *wiring *" $text]
} -result {0 0 1 1}

test input-help-command {COMMAND --help prints its synopsis and options and exits 0, needing no kit} -body {
    set folder [empty_folder help_command]
    set found {}
    foreach command {characterise write check predict size wiring density} {
        lassign [lewtrim $folder {PDK nokit} $command --help] code text
        lappend found $code [string equal [lindex [split $text \n] 0] "usage: [::lewtrim::usage::synopsis $command]"]
    }
    list $found [glob -nocomplain -directory $folder *]
} -result {{0 1 0 1 0 1 0 1 0 1 0 1 0 1} {}}

test input-help-wiring {wiring --help is help, not a file name} -body {
    lassign [lewtrim [empty_folder help_wiring] {} wiring --help] code text
    list $code [lindex [split $text \n] 0]
} -result {0 {usage: lewtrim wiring EXTRACTED_NETLIST [--result RESULT] [--out TABLE]}}

test input-help-unknown {help of an unknown command fails} -body {
    lewtrim [empty_folder help_unknown] {} help nosuch
} -result {2 {unknown command 'nosuch'; the commands are characterise, write, check, predict, size, wiring, density, help}}

test input-help-readme {the README shows the tool's own tables of commands and options} -body {
    set readme [digest [file join $root README.md]]
    expr {[string first [::lewtrim::usage::markdown] $readme] >= 0}
} -result 1

# A path with a space

# One command run in a folder as a user runs it there. Gives its output, and stops the test with
# the command, its exit code and the end of its output when it fails.
proc in_folder {folder args} {
    set saved [pwd]
    cd $folder
    set code [catch {exec {*}$args 2>@1} output options]
    cd $saved
    if {$code} {
        set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
        error "'[join $args]' failed in $folder ([dict get $options -errorcode]):\n$tail"
    }
    return $output
}


# The working files are copied, not cloned, so that edits not yet committed are the ones tried.
# A recipe that splits the path at its space writes a folder named after the first word beside
# the copy, or one named after the second word inside it, so both places are looked at.
test input-path-with-space {make netlist, lewtrim check and make layout work in a folder whose path has a space} -body {
    set parent [file join $root build tests inputs spaces]
    set copy [file join $parent "work tree"]
    file delete -force $parent
    file mkdir $copy
    exec rsync -a --exclude /build --exclude /.git $root/ $copy/

    # Netlist
    in_folder $copy make netlist
    set netlist [file join $copy build design darlington_amp.spice]

    # Check of the committed sizing
    set printed [in_folder $copy tclsh bin/lewtrim check --jobs 4]
    set decks [glob -nocomplain -directory [file join $copy build runs check] */deck.sp]
    set include ".include \"[file join $copy build runs check netlist darlington_amp.spice]\""
    set included [expr {[llength $decks] > 0}]
    foreach deck $decks {
        if {[string first $include [digest $deck]] < 0} {
            set included 0
        }
    }

    # Layout in Magic and KLayout
    in_folder $copy make layout
    set gds [file join $copy build layout darlington_amp.gds]

    list [expr {[file size $netlist] > 0}] [regexp -line {^pass: largest VCE} $printed] $included [expr {[file size $gds] > 0}] \
        [lmap path [glob -directory $parent *] {file tail $path}] [file exists [file join $copy tree]]
} -result {1 1 1 1 {{work tree}} 0}

cleanupTests
