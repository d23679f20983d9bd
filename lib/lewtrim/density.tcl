# lewtrim density: current density of the block's DC paths against the kit's limits
namespace eval ::lewtrim::density {
    # SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, and IMRPPD
    # of section 2.8 Rppd, each for 11 years at 105 C. A metal track is limited per um of width,
    # with a fixed current for the narrowest Metal1 to Metal5 tracks. A contact or via array is
    # limited per cut. The layer names are Magic's (m6 is TopMetal1, via5 TopVia1).
    variable table {
        m1      {per_um 1.0  narrow {0.36 0.36}}
        m2      {per_um 2.0  narrow {0.3 0.6}}
        m3      {per_um 2.0  narrow {0.3 0.6}}
        m4      {per_um 2.0  narrow {0.3 0.6}}
        m5      {per_um 2.0  narrow {0.3 0.6}}
        m6      {per_um 15.0}
        m7      {per_um 16.0}
        contact {per_cut 0.3}
        via1    {per_cut 0.4}
        via2    {per_cut 0.4}
        via3    {per_cut 0.4}
        via4    {per_cut 0.4}
        via5    {per_cut 1.4}
        via6    {per_cut 10.0}
        rppd    {per_um 1.2}
    }
}

# Contacts across one rppd head of a width in um. The kit's generator draws one row, since Rppd.c
# fixes the contacts 0.2 um from the SalBlock, with 0.16 um cuts at 0.18 um spacing over the head's
# width less 0.07 um a side, as layout/cells.tcl counts them.
proc ::lewtrim::density::head_cuts {width} {
    expr {max(0, int(floor(($width - 0.14 + 0.18) / 0.34 + 1e-6)))}
}

# Limit in mA of one element: a track or body of a width in um, or an array of cuts
proc ::lewtrim::density::limit {layer size} {
    variable table
    if {![dict exists $table $layer]} {
        error "no current limit for layer $layer"
    }
    if {![string is double -strict $size] || !($size > 0 && $size < Inf)} {
        error "the size of an element on $layer is no number above zero: $size"
    }
    set entry [dict get $table $layer]
    if {[dict exists $entry per_cut]} {
        if {![string is integer -strict $size]} {
            error "the cut count of an array on $layer is no whole number: $size"
        }
        return [expr {$size * [dict get $entry per_cut]}]
    }
    if {[dict exists $entry narrow]} {
        lassign [dict get $entry narrow] widest current
        if {$size <= $widest} {
            return $current
        }
    }
    return [expr {$size * [dict get $entry per_um]}]
}

# The block's netlist with a 0 V source in series with every terminal of every device, so that
# each terminal's current can be read. Gives {text terminals}, each terminal as a dict of
# instance, model, index, net and source.
proc ::lewtrim::density::ammeters {netlist cell} {
    set lines {}
    set terminals {}
    set inside 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
        } elseif {$head eq ".ends"} {
            set inside 0
        }
        if {$inside && [string index $head 0] eq "+"} {
            error "continued device lines are not read: $line"
        }
        if {!$inside || [string index $head 0] ne "x"} {
            lappend lines $line
            continue
        }
        set plain {}
        set rest {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || [llength $rest] > 0} {
                lappend rest $word
            } else {
                lappend plain $word
            }
        }
        set instance [lindex $words 0]
        set model [lindex $plain end]
        set nodes [lrange $plain 0 end-1]
        set moved {}
        set index 0
        foreach node $nodes {
            set source "vam_[string tolower $instance]_$index"
            set inner "am_[string tolower $instance]_$index"
            lappend lines "$source $node $inner 0"
            lappend moved $inner
            lappend terminals [dict create instance $instance model [string tolower $model] index $index \
                net [net $node] source $source]
            incr index
        }
        lappend lines [join [concat [list $instance] $moved [list $model] $rest]]
    }
    if {[llength $terminals] == 0} {
        error "the netlist holds no device of $cell"
    }
    return [list [join $lines \n] $terminals]
}

# The block's net of a node: the sizer's netlist moves a terminal behind its wire resistance onto
# a node of its own, such as outp_w_XRLBP
proc ::lewtrim::density::net {node} {
    return [string tolower [regsub -nocase {_w_x\w+$} $node ""]]
}

# Lines that print every terminal's current in mA
proc ::lewtrim::density::prints {terminals} {
    set lines {}
    foreach terminal $terminals {
        set source [dict get $terminal source]
        lappend lines "let i_$source = i(v.xdut.$source) * 1e3" "print i_$source"
    }
    return $lines
}

# Currents of one run's log in mA, each terminal's source to its current
proc ::lewtrim::density::readings {log label terminals} {
    set values [::lewtrim::run::values $log "the operating point at $label"]
    set currents {}
    foreach terminal $terminals {
        set name i_[dict get $terminal source]
        if {![dict exists $values $name]} {
            error "no $name in the operating point at $label"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$name at $label is no finite number: $value"
        }
        dict set currents [dict get $terminal source] $value
    }
    return $currents
}

# The largest current of each terminal and each net over the runs, each as {mA label}. A net
# carries at most the larger of the currents that its devices draw from it and push into it,
# which holds for every piece of its wiring whatever its shape, and counts the port of a supply.
proc ::lewtrim::density::largest {runs terminals} {
    if {[llength $runs] == 0} {
        error "no operating point to judge"
    }
    set by_terminal {}
    set by_net {}
    foreach {label currents} $runs {
        set drawn {}
        set pushed {}
        foreach terminal $terminals {
            set source [dict get $terminal source]
            if {![dict exists $currents $source]} {
                error "no current of $source at $label"
            }
            set value [dict get $currents $source]
            set net [dict get $terminal net]
            if {![dict exists $drawn $net]} {
                dict set drawn $net 0.0
                dict set pushed $net 0.0
            }
            if {$value > 0} {
                dict set drawn $net [expr {[dict get $drawn $net] + $value}]
            } else {
                dict set pushed $net [expr {[dict get $pushed $net] - $value}]
            }
            if {![dict exists $by_terminal $source] || abs($value) > [lindex [dict get $by_terminal $source] 0]} {
                dict set by_terminal $source [list [expr {abs($value)}] $label]
            }
        }
        dict for {net value} $drawn {
            set value [expr {max($value, [dict get $pushed $net])}]
            if {![dict exists $by_net $net] || $value > [lindex [dict get $by_net $net] 0]} {
                dict set by_net $net [list $value $label]
            }
        }
    }
    return [dict create terminals $by_terminal nets $by_net]
}

# The current that an element carries: its net's, or the sum over the terminals that one
# instance has on the net
proc ::lewtrim::density::carried {element terminals largest} {
    set net [dict get $element net]
    set carries [dict get $element carries]
    if {$carries eq "net"} {
        if {![dict exists $largest nets $net]} {
            error "net $net of [dict get $element where] is no net of the block's devices"
        }
        return [dict get $largest nets $net]
    }
    set total 0.0
    set label ""
    set found 0
    foreach terminal $terminals {
        if {[string equal -nocase [dict get $terminal instance] $carries] && [dict get $terminal net] eq $net} {
            lassign [dict get $largest terminals [dict get $terminal source]] value label
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {$found == 0} {
        error "[dict get $element where]: $carries has no terminal on $net"
    }
    return [list $total $label]
}

# Elements of a layout's path file: lines of kind, net, layer, size, what it carries and where it
# is, with # comments. A kind is track (size a width in um), vias or contacts (size a cut count).
proc ::lewtrim::density::paths {path} {
    if {[file isdirectory $path]} {
        error "$path is a folder, not a file"
    }
    if {![file readable $path]} {
        error "missing path file of the layout: $path"
    }
    set elements {}
    set number 0
    foreach line [split [::lewtrim::run::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            error "$path line $number: not KIND NET LAYER SIZE CARRIES WHERE: $line"
        }
        lassign $words kind net layer size carries
        if {$kind ni {track vias contacts}} {
            error "$path line $number: unknown kind $kind"
        }
        if {[catch {limit $layer $size} message]} {
            error "$path line $number: $message"
        }
        if {($kind eq "track") != [dict exists [dict get $::lewtrim::density::table $layer] per_um]} {
            error "$path line $number: a $kind cannot be on $layer"
        }
        lappend elements [dict create kind $kind net [string tolower $net] layer $layer size $size \
            carries $carries where "[join [lrange $words 5 end]] (line $number)"]
    }
    if {[llength $elements] == 0} {
        error "$path lists no element"
    }
    return $elements
}

# rppd bodies of the netlist, each an element of its width carrying its larger terminal current
proc ::lewtrim::density::bodies {netlist cell} {
    set elements {}
    foreach device [::lewtrim::spice::devices $netlist $cell] {
        if {![string equal -nocase [dict get $device model] rppd]} continue
        set parameters [dict get $device parameters]
        if {![dict exists $parameters w]} {
            error "[dict get $device name] has no w"
        }
        set width [expr {[::lewtrim::spice::number [dict get $parameters w]] * 1e6}]
        lappend elements [dict create kind body net [dict get $device name] layer rppd \
            size $width carries [dict get $device name] where "body of [dict get $device name]"]
    }
    return $elements
}

# Verdict on every element: its current, limit and use, the failing ones first by use
proc ::lewtrim::density::verdict {elements terminals largest} {
    set rows {}
    foreach element $elements {
        if {[dict get $element kind] eq "body"} {
            set best {0.0 ""}
            foreach terminal $terminals {
                if {[string equal -nocase [dict get $terminal instance] [dict get $element carries]] && [dict get $terminal index] < 2} {
                    set here [dict get $largest terminals [dict get $terminal source]]
                    if {[lindex $here 0] > [lindex $best 0]} {
                        set best $here
                    }
                }
            }
            if {[lindex $best 1] eq ""} {
                error "[dict get $element where]: no current of its terminals"
            }
            lassign $best current label
        } else {
            lassign [carried $element $terminals $largest] current label
        }
        set limit [limit [dict get $element layer] [dict get $element size]]
        lappend rows [dict merge $element [dict create current $current label $label limit $limit use [expr {$current / $limit}]]]
    }
    set rows [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a use] < [dict get $b use] ? -1 : [dict get $a use] > [dict get $b use] ? 1 : 0}
    }}} $rows]
    set failing {}
    foreach row $rows {
        if {[dict get $row use] > 1} {
            lappend failing $row
        }
    }
    return [dict create rows $rows failing $failing pass [expr {[llength $failing] == 0}]]
}

proc ::lewtrim::density::describe {row} {
    set unit [expr {[dict get $row kind] in {vias contacts} ? "cuts" : "um"}]
    format "%s %s on %s, %g %s, carries %.3f mA at %s, limit %.3f mA, %.0f%% of it" \
        [dict get $row kind] [dict get $row net] [dict get $row layer] [dict get $row size] $unit \
        [dict get $row current] [dict get $row label] [dict get $row limit] [expr {100.0 * [dict get $row use]}]
}

# lewtrim density ?RESULT? ?--paths FILE? ?--jobs N?
proc ::lewtrim::density {args} {
    set root $::lewtrim::run::root
    set path [file join $root design darlington_amp sizing.tcl]
    set paths_file [file join $root build layout darlington_amp.paths]
    set jobs 0
    set given 0
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -glob -- $option {
            --jobs {
                set args [lassign $args jobs]
                ::lewtrim::usage::jobs $jobs
            }
            --paths {
                if {[llength $args] == 0} {
                    error "--paths needs a file ([::lewtrim::usage::line density])"
                }
                set args [lassign $args paths_file]
            }
            -* {
                error "unknown option '$option' ([::lewtrim::usage::line density])"
            }
            default {
                if {$given} {
                    error "one sizing result at a time ([::lewtrim::usage::line density])"
                }
                set path [file normalize $option]
                set given 1
            }
        }
    }

    # Inputs, all read before any run
    set result [::lewtrim::result::sizing $path]
    set block [dict get $result block]
    set layout [::lewtrim::density::paths $paths_file]
    set spec [::lewtrim::spec::read [file join $root signoff $block.limits.toml]]
    set corners [::lewtrim::spec::corners $spec]
    set table [file join $root design $block wiring.tcl]
    set netlist [::lewtrim::size::netlist $result [::lewtrim::size::wiring $table $block] $path]
    lassign [::lewtrim::density::ammeters $netlist $block] measured terminals
    set elements [concat [::lewtrim::density::bodies $netlist $block] $layout]

    # One operating point a corner and ibias scale
    set folder [::lewtrim::run::folder density netlist]
    set netlist_path [file join $folder $block.spice]
    ::lewtrim::run::write $netlist_path $measured
    set devices [::lewtrim::check::devices $netlist]
    set scales [::lewtrim::bench::scales $netlist_path]
    set runs {}
    set labels {}
    foreach corner $corners {
        foreach scale $scales {
            set label [::lewtrim::check::label [dict get $corner name] $scale [llength $scales]]
            lappend labels $label
            set deck [::lewtrim::check::deck $block $corner $netlist_path $devices $scale]
            lappend runs [list [::lewtrim::run::folder density [string map {" " _ , ""} $label]] \
                [::lewtrim::size::before_endc $deck [::lewtrim::density::prints $terminals]]]
        }
    }
    set logs [::lewtrim::run::batch $runs $jobs]
    set readings {}
    foreach label $labels log $logs {
        lappend readings $label [::lewtrim::density::readings $log $label $terminals]
    }

    # Report and verdict
    set verdict [::lewtrim::density::verdict $elements $terminals [::lewtrim::density::largest $readings $terminals]]
    puts "current density of $path with the layout's paths in $paths_file"
    puts "largest current of [llength $labels] operating points, against SG13G2 Process Specification section 2.15 and IMRPPD (11 years at 105 C)"
    puts ""
    foreach row [dict get $verdict rows] {
        puts [::lewtrim::density::describe $row]
    }
    if {![dict get $verdict pass]} {
        set lines [list "[llength [dict get $verdict failing]] paths past their limit:"]
        foreach row [dict get $verdict failing] {
            lappend lines "  [::lewtrim::density::describe $row] ([dict get $row where])"
        }
        error [join $lines \n]
    }
    set top [lindex [dict get $verdict rows] 0]
    puts [format "pass: every path within its limit, the most used %s at %.0f%%" [dict get $top where] [expr {100.0 * [dict get $top use]}]]
}
