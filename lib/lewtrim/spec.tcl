# Limits and corners from the locked TOML file, read through Python's tomllib
package require json

namespace eval ::lewtrim::spec {}

proc ::lewtrim::spec::read {path} {
    if {![file readable $path]} {
        error "missing specification file: $path"
    }
    if {[auto_execok python3] eq ""} {
        error "python3 is not on PATH"
    }

    # Python's own message goes to stdout with exit status 3, so that it reaches the error
    # whole instead of behind a traceback.
    set script [join {
        "import json, sys"
        "try:"
        "    import tomllib"
        "except ImportError:"
        "    print('python3 3.11 or later is needed for tomllib'); sys.exit(3)"
        "try:"
        "    print(json.dumps(tomllib.load(open(sys.argv[1], 'rb'))))"
        "except (OSError, tomllib.TOMLDecodeError) as error:"
        "    print(error); sys.exit(3)"
    } \n]
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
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
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    return [join $lines \n]
}
