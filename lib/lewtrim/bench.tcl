# Bench decks assembled the way signoff assembles them
namespace eval ::lewtrim::bench {}

# A bench without its title line and its .end, which is what signoff appends to its header
proc ::lewtrim::bench::body {path} {
    set lines [lrange [split [::lewtrim::run::read_file $path] \n] 1 end]
    set end [lsearch -regexp $lines {^\s*\.end\s*$}]
    if {$end >= 0} {
        set lines [lrange $lines 0 [expr {$end - 1}]]
    }
    return [join $lines \n]
}

# Title, the corner's models, temperature and parameters, the cell netlist and the bench body;
# models other than the corner's own, such as its mismatch sections, may be given
proc ::lewtrim::bench::deck {title corner cell body {models ""}} {
    if {$models eq ""} {
        set models [::lewtrim::spec::models $corner]
    }
    set lines [list "* $title" $models \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
    if {[dict exists $corner params]} {
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
    }
    lappend lines ".include [file normalize $cell]" $body ".end"
    return "[join $lines \n]\n"
}

# Capacitors of a block in an extracted netlist, as {net net farad}; nets in lower case
proc ::lewtrim::bench::capacitors {path block} {
    if {![file readable $path]} {
        error "missing parasitics netlist: $path"
    }
    set inside 0
    set found 0
    set result {}
    set number 0
    foreach line [split [::lewtrim::run::read_file $path] \n] {
        incr number
        if {[regexp -nocase "^\\s*\\.subckt\\s+$block\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^\s*c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || [catch {::lewtrim::result::number [lindex $fields 3]} farad] || $farad < 0} {
            error "$path line $number: unparsed capacitor '$line'"
        }
        lappend result [list [string tolower [lindex $fields 1]] [string tolower [lindex $fields 2]] $farad]
    }
    if {!$found} {
        error "$path holds no subcircuit $block"
    }
    return $result
}
