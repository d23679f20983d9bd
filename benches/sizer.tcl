# Equation model of lewtrim predict against ngspice on the extracted netlist
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root lib]
package require lewtrim
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {![info exists ::env(PDK)]} {
    set ::env(PDK) ihp-sg13g2
}

namespace eval ::sizer {}

proc ::sizer::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A bench deck without its title line and .end, with lines added before its last .endc
proc ::sizer::body {path extra} {
    set lines [split [::lewtrim::bench::body $path] \n]
    set close [lindex [lsearch -all -regexp $lines {^\s*\.endc\s*$}] end]
    if {$close eq ""} {
        error "$path has no .endc"
    }
    return [join [concat [lrange $lines 0 [expr {$close - 1}]] $extra [lrange $lines $close end]] \n]
}

# One ngspice run of the header, the netlist and a bench body in a folder of its own, with the
# ibias generator at a scale where the cell has the pin
proc ::sizer::simulate {name header netlist body {scale 1}} {
    set folder [file join [setting SIGNOFF_DIR] $name]
    file delete -force $folder
    file mkdir $folder
    file copy [::lewtrim::run::spiceinit] $folder
    set deck [::lewtrim::bench::on_header "sizer: $name" $header $netlist $body $scale]
    return [list $folder [lindex [::lewtrim::run::batch [list [list $folder $deck]] 1] 0]]
}

# The vector of a raw file that ngspice may have written under its type, as v(name)
proc ::sizer::vector {vectors name path} {
    foreach key [dict keys $vectors] {
        if {[regexp "^(\\w\\()?[string tolower $name]\\)?\$" $key]} {
            return [lmap value [dict get $vectors $key] {lindex $value 0}]
        }
    }
    error "$path holds no vector $name"
}

# Largest |predicted - simulated| over the simulated points; every point must be predicted
proc ::sizer::largest_error {predicted simulated} {
    if {[dict size $simulated] == 0} {
        error "no simulated points to compare"
    }
    set largest 0.0
    dict for {ghz value} $simulated {
        set found ""
        dict for {point prediction} $predicted {
            if {abs($point - $ghz) < 1e-6} {
                set found $prediction
            }
        }
        if {$found eq ""} {
            error "no prediction at $ghz GHz"
        }
        set largest [expr {max($largest, abs($found - $value))}]
    }
    return $largest
}

# Predicted curve of one figure from the lines of lewtrim predict, keyed by GHz
proc ::sizer::predicted {values figure} {
    set result {}
    dict for {name value} $values {
        if {[regexp "^${figure}_db_(\\d+(?:p\\d+)?)ghz\$" $name -> text]} {
            dict set result [string map {p .} $text] $value
        }
    }
    if {[dict size $result] == 0} {
        error "lewtrim predict printed no $figure"
    }
    return $result
}

# Errors of the model against ngspice at one ibias scale, as {figure error}. The scale is given to
# lewtrim predict only for a cell with the pin, since predict refuses it for the self-biased form.
proc ::sizer::errors {header netlist corner scale scaled} {
    variable ::root
    set suffix [expr {$scaled ? "_ibias$scale" : ""}]
    set folder [setting SIGNOFF_DIR]

    # Model
    set command [list tclsh [file join $root bin lewtrim] predict --corner $corner --parasitics $netlist --step 0.1]
    if {$scaled} {
        lappend command --ibias-scale $scale
    }
    if {[catch {exec {*}$command 2>@1} log]} {
        error "lewtrim predict failed: [lindex [split $log \n] end]"
    }
    ::lewtrim::run::write [file join $folder predict$suffix.log] $log
    set prediction [::lewtrim::run::values $log "the output of lewtrim predict"]

    # S-parameters
    set extra {
        "let sizer_sdd21_db = db(sdd21)"
        "let sizer_sdd11_db = db(sdd11)"
        "set filetype=ascii"
        "write sizer_sp.raw sizer_sdd21_db sizer_sdd11_db"
    }
    lassign [simulate sp$suffix $header $netlist [body [file join $root benches sp.sp] $extra] $scale] sp_folder
    set raw [file join $sp_folder sizer_sp.raw]
    set vectors [::lewtrim::run::raw $raw]
    set frequencies [vector $vectors frequency $raw]
    set result {}
    foreach figure {sdd21 sdd11} name {gain_error_db sdd11_error_db} {
        set simulated {}
        foreach frequency $frequencies value [vector $vectors sizer_${figure}_db $raw] {
            dict set simulated [expr {round($frequency / 1e8) / 10.0}] $value
        }
        dict set result $name [largest_error [predicted $prediction $figure] $simulated]
    }

    # Noise figure
    lassign [simulate noise$suffix $header $netlist [body [file join $root benches noise.sp] {}] $scale] noise_folder noise_log
    set simulated [::lewtrim::run::values $noise_log $noise_folder]
    foreach {name values where} [list nf_5ghz_db $simulated "the noise bench" nf_5ghz_db $prediction "lewtrim predict"] {
        if {![dict exists $values $name]} {
            error "$where printed no $name"
        }
    }
    dict set result nf_error_db [expr {abs([dict get $prediction nf_5ghz_db] - [dict get $simulated nf_5ghz_db])}]
    return $result
}

# Each error is the largest over the cell's ibias scales
proc ::sizer::main {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set corner [setting SIGNOFF_CORNER]
    set scales [::lewtrim::bench::scales $netlist]
    set largest {}
    foreach scale $scales {
        dict for {name value} [errors $header $netlist $corner $scale [expr {[llength $scales] > 1}]] {
            if {![dict exists $largest $name] || $value > [dict get $largest $name]} {
                dict set largest $name $value
            }
        }
    }
    dict for {name value} $largest {
        puts [format "%s = %.4f" $name $value]
    }
}

# The tests source this file for its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::sizer::main} message]} {
        puts stderr "sizer: $message"
        exit 1
    }
}
