# Limits and corners from the locked TOML file, read through Python's tomllib
package require json

namespace eval ::lewtrim::spec {
    variable reader [file join [file dirname [info script]] read_toml.py]
}

proc ::lewtrim::spec::read {path} {
    if {[file isdirectory $path]} {
        error "$path is a folder, not a specification file"
    }
    if {![file readable $path]} {
        error "missing specification file: $path"
    }
    if {[auto_execok python3] eq ""} {
        error "python3 is not on PATH"
    }

    # The reader prints its own message with exit status 3, so that it reaches the error whole
    # instead of behind a traceback.
    if {[catch {exec python3 $::lewtrim::spec::reader $path 2>@1} text]} {
        set lines [split [string trim [regsub {child process exited abnormally\s*$} $text ""]] \n]
        error "cannot read $path: [lindex $lines end]"
    }
    return [::json::json2dict $text]
}

proc ::lewtrim::spec::corners {spec} {
    if {![dict exists $spec corner]} {
        error "the specification names no corner"
    }
    set result {}
    foreach corner [dict get $spec corner] {
        foreach key {name process temp vdd} {
            if {![dict exists $corner $key]} {
                error "a corner has no $key"
            }
        }
        foreach key {hbt res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            }
        }
        lappend result $corner
    }
    return $result
}

proc ::lewtrim::spec::corner {spec name} {
    foreach corner [corners $spec] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name"
}

proc ::lewtrim::spec::row {spec name} {
    foreach row [dict get $spec spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row named $name"
}

# Model library lines of the kit for a corner
proc ::lewtrim::spec::models {corner} {
    set folder [file join [::lewtrim::run::kit] libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_[dict get $corner res] \
            CAP cap_[dict get $corner cap] HBT hbt_[dict get $corner hbt]] {
        lappend lines ".lib \"$folder/corner$file.lib\" $section"
    }
    return [join $lines \n]
}
