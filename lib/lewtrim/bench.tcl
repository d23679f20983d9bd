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

# Capacitors of a block in an extracted netlist, as {net net farad} with nets in lower case. A
# piece of a net (NET__something in an RC extraction) counts as the net.
proc ::lewtrim::bench::capacitors {path block} {
    set result {}
    foreach capacitor [dict get [::lewtrim::wires::read $path $block] capacitors] {
        lassign $capacitor first second farad
        lappend result [list [::lewtrim::wires::net $first] [::lewtrim::wires::net $second] $farad]
    }
    return $result
}
