# npn13G2 device tables, optimum currents and the characterisation report
namespace eval ::lewtrim::characterisation {
    variable cores 1
    variable full {
        nx {1 2 4 6 8 10}
        currents_ma {0.007 0.01 0.015 0.02 0.03 0.05 0.07 0.1 0.15 0.2 0.3 0.5 0.7 1 1.5 2 3}
        frequencies_ghz {1 2 5 10 20}
        rolloff_ghz {40 80}
        corners {typ bcs wcs}
        temperatures {-40 27 125}
        vce 1.2
    }

    # The decks also run 40 and 80 GHz, which are not tabulated. The twoport figures read fT where
    # the local slope of |h21| is nearest -20 dB a decade, which for a hot device at 3 mA per
    # emitter is at 40 GHz, and the base resistance at the highest frequency. The short form keeps
    # the same list for that reason and compares only 2 and 10 GHz.
    variable short {
        nx {4}
        currents_ma {0.1 1 3}
        frequencies_ghz {1 2 5 10 20}
        rolloff_ghz {40 80}
        compared_ghz {2 10}
        corners {typ}
        temperatures {27}
        vce 1.2
    }

    # Name, print format and the short form's tolerance. A tolerance is an absolute part plus a
    # part relative to the table's value. The absolute part of the relative columns is one unit
    # of the last printed digit, since the table holds rounded values. Key columns must match as
    # printed.
    variable columns {
        temp_c            %.0f  key
        nx                %.0f  key
        ic_ma             %.4f  key
        ic_per_emitter_ma %.3f  key
        vbe_v             %.5f  {1e-5 0.005}
        beta              %.2f  {0.01 0.005}
        ft_ghz            %.3f  {0.001 0.005}
        rb_ohm            %.3f  {0.001 0.005}
        freq_ghz          %.1f  key
        nfmin_db          %.4f  {0.02 0}
        rn_ohm            %.3f  {0.001 0.005}
        gopt_ms           %.4f  {1e-4 0.005}
        bopt_ms           %.4f  {1e-4 0.005}
    }
}

proc ::lewtrim::characterise {args} {
    set short 0
    set jobs cores
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --short {
                set short 1
            }
            --jobs {
                set args [lassign $args jobs]
                ::lewtrim::usage::jobs $jobs
            }
            default {
                error "unknown option '$option' ([::lewtrim::usage::line characterise])"
            }
        }
    }

    # The core count is taken before the first batch, because the batch sets OMP_NUM_THREADS to 1
    # and nproc honours it, so a later count would say one core.
    set cores [::lewtrim::run::cores]
    if {$jobs eq "cores"} {
        set jobs $cores
    }
    set ::lewtrim::characterisation::cores $cores

    if {$short} {
        ::lewtrim::characterisation::check $jobs
    } else {
        ::lewtrim::characterisation::sweep_and_write $jobs
    }
}

# Sweep

proc ::lewtrim::characterisation::hbt_corner {name} {
    return [dict create process tt hbt $name res typ cap typ]
}

proc ::lewtrim::characterisation::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Table rows for each HBT corner
proc ::lewtrim::characterisation::sweep {grid jobs group} {
    foreach name {deck figures} {
        if {[namespace which ::lewtrim::twoport::$name] eq ""} {
            error "::lewtrim::twoport::$name is not loaded"
        }
    }
    set frequencies_hz {}
    foreach f [concat [dict get $grid frequencies_ghz] [dict get $grid rolloff_ghz]] {
        lappend frequencies_hz [expr {$f * 1e9}]
    }
    set vce [dict get $grid vce]
    set batches [expr {[llength [dict get $grid corners]] * [llength [dict get $grid temperatures]]}]
    set count 0
    set result {}
    foreach corner [dict get $grid corners] {
        set models [hbt_corner $corner]
        dict set result $corner {}
        foreach temp [dict get $grid temperatures] {
            set start [clock milliseconds]
            set batch {}
            set points {}
            foreach nx [dict get $grid nx] {
                foreach current [dict get $grid currents_ma] {
                    set ic [expr {$nx * $current * 1e-3}]
                    set folder [::lewtrim::run::folder $group ${corner}_${temp}c_nx${nx}_ic${current}]
                    lappend batch [list $folder [::lewtrim::twoport::deck $models $temp $nx $ic $vce $frequencies_hz]]
                    lappend points [list $nx $current $ic $folder]
                }
            }
            set logs [::lewtrim::run::batch $batch $jobs]

            foreach point $points log $logs {
                lassign $point nx current ic folder
                if {[catch {::lewtrim::twoport::figures $folder $log $frequencies_hz $temp} figures]} {
                    error "extraction of $folder failed: $figures"
                }
                foreach row [rows $figures $folder $temp $nx $current $ic [dict get $grid frequencies_ghz]] {
                    dict lappend result $corner $row
                }
            }
            incr count
            puts [format "characterise: %d/%d hbt_%s at %s C, %d runs in %.1f s" $count $batches $corner $temp \
                [llength $batch] [expr {([clock milliseconds] - $start) / 1000.0}]]
            flush stdout
        }
    }
    return $result
}

# Rows of one bias point
proc ::lewtrim::characterisation::rows {figures folder temp nx current ic frequencies_ghz} {
    foreach key {ic beta vbe ft_ghz rb_ohm points} {
        if {![dict exists $figures $key]} {
            error "figures of $folder have no $key"
        }
    }
    foreach key {ic beta vbe ft_ghz rb_ohm} {
        if {![finite [dict get $figures $key]]} {
            error "figures of $folder: $key is '[dict get $figures $key]'"
        }
    }

    # The table is keyed by the target current, so the bias must have met it.
    set measured [dict get $figures ic]
    if {abs($measured / $ic - 1) > 1e-3} {
        error "bias of $folder is off target: IC $measured A against $ic A"
    }

    set points [dict get $figures points]
    set rows {}
    foreach f $frequencies_ghz {
        set found {}
        dict for {key value} $points {
            if {[finite $key] && abs($key / ($f * 1e9) - 1) < 1e-9} {
                set found $value
            }
        }
        if {$found eq ""} {
            error "figures of $folder have no point at $f GHz"
        }
        set row [dict create temp_c $temp nx $nx ic_ma [expr {$ic * 1e3}] ic_per_emitter_ma $current \
            vbe_v [dict get $figures vbe] beta [dict get $figures beta] ft_ghz [dict get $figures ft_ghz] \
            rb_ohm [dict get $figures rb_ohm] freq_ghz $f]
        foreach key {nfmin_db rn_ohm gopt_ms bopt_ms} {
            if {![dict exists $found $key] || ![finite [dict get $found $key]]} {
                error "figures of $folder at $f GHz: no number for $key"
            }
            dict set row $key [dict get $found $key]
        }
        lappend rows $row
    }
    return $rows
}

# Tables

proc ::lewtrim::characterisation::column_names {} {
    variable columns
    set names {}
    foreach {name format tolerance} $columns {
        lappend names $name
    }
    return $names
}

# A value as printed, without the sign of a zero
proc ::lewtrim::characterisation::printed {format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc ::lewtrim::characterisation::format_row {row} {
    variable columns
    set fields {}
    foreach {name format tolerance} $columns {
        lappend fields [printed $format [dict get $row $name]]
    }
    return $fields
}

proc ::lewtrim::characterisation::write_table {path rows made_by} {
    set channel [open $path w]
    puts $channel "# made by $made_by"
    puts $channel [join [column_names] ,]
    foreach row $rows {
        puts $channel [join [format_row $row] ,]
    }
    close $channel
}

# Table rows as dicts of numbers
proc ::lewtrim::characterisation::read_table {path} {
    if {![file readable $path]} {
        error "missing table: $path"
    }
    set lines [split [::lewtrim::run::read_file $path] \n]

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            foreach name [column_names] {
                if {$name ni $header} {
                    error "table $path has no column $name"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "table $path line $number: [llength $fields] fields where the header has [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            if {![finite $field]} {
                error "table $path line $number: $name is not a number: '$field'"
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    if {$header eq ""} {
        error "table $path is empty"
    }
    if {[llength $rows] == 0} {
        error "table $path holds no rows"
    }
    return $rows
}

# Optimum and fit

# The point {current nfmin} of least NFmin. On a tie the lower current wins, since it costs less
# supply current for the same noise.
proc ::lewtrim::characterisation::optimum {points} {
    if {[llength $points] == 0} {
        error "no points to pick an optimum from"
    }
    set best {}
    foreach point $points {
        lassign $point current nfmin
        if {![finite $current] || ![finite $nfmin]} {
            error "point '$point' is not a pair of numbers"
        }
        if {$best eq ""} {
            set best $point
            continue
        }
        lassign $best best_current best_nfmin
        if {$nfmin < $best_nfmin || ($nfmin == $best_nfmin && $current < $best_current)} {
            set best $point
        }
    }
    return $best
}

# The optimum {current nfmin edge} between grid points, from the parabola in log(IC) through the
# least point and its two neighbours. A least point at either end of the currents is kept as it is
# and marked as an edge.
proc ::lewtrim::characterisation::refined_optimum {points} {
    lassign [optimum $points] current nfmin
    set sorted [lsort -real -index 0 $points]
    if {[llength [lsort -real -unique -index 0 $points]] < [llength $points]} {
        error "a current appears twice in '$sorted'"
    }
    set index [lsearch -exact -index 0 $sorted $current]
    if {$index == 0 || $index == [llength $sorted] - 1} {
        return [list $current $nfmin 1]
    }

    # The tie rule leaves the lower neighbour strictly above the least point, so c > 0.
    lassign [lindex $sorted $index-1] below_current below_nfmin
    lassign [lindex $sorted $index+1] above_current above_nfmin
    set below [expr {log($below_current / $current)}]
    set above [expr {log($above_current / $current)}]
    set rise_below [expr {($below_nfmin - $nfmin) / $below}]
    set rise_above [expr {($above_nfmin - $nfmin) / $above}]
    set c [expr {($rise_above - $rise_below) / ($above - $below)}]
    set b [expr {$rise_above - $c * $above}]
    return [list [expr {$current * exp(-$b / (2.0 * $c))}] [expr {$nfmin - $b * $b / (4.0 * $c)}] 0]
}

proc ::lewtrim::characterisation::key {row args} {
    lmap name $args {format %g [dict get $row $name]}
}

# Optimum row for each temperature, Nx and frequency
proc ::lewtrim::characterisation::optima {rows} {
    set groups {}
    foreach row $rows {
        dict lappend groups [key $row temp_c nx freq_ghz] $row
    }
    set result {}
    dict for {key members} $groups {
        set points {}
        foreach row $members {
            lappend points [list [dict get $row ic_per_emitter_ma] [dict get $row nfmin_db]]
        }
        set best [lindex [optimum $points] 0]
        foreach row $members {
            if {[dict get $row ic_per_emitter_ma] == $best} {
                dict set result $key $row
                break
            }
        }
    }
    return $result
}

# Refined optimum {current nfmin edge} for each temperature, Nx and frequency
proc ::lewtrim::characterisation::refined_optima {rows} {
    set groups {}
    foreach row $rows {
        dict lappend groups [key $row temp_c nx freq_ghz] \
            [list [dict get $row ic_per_emitter_ma] [dict get $row nfmin_db]]
    }
    set result {}
    dict for {key points} $groups {
        dict set result $key [refined_optimum $points]
    }
    return $result
}

# Least-squares parabola a + b x + c x^2
proc ::lewtrim::characterisation::parabola {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "parabola fit: [llength $xs] abscissae and [llength $ys] ordinates"
    }
    if {[llength [lsort -real -unique $xs]] < 3} {
        error "parabola fit needs at least three distinct abscissae, not '$xs'"
    }
    foreach value [concat $xs $ys] {
        if {![finite $value]} {
            error "parabola fit: '$value' is not a number"
        }
    }

    # Normal equations with partial pivoting
    set sums {0.0 0.0 0.0 0.0 0.0}
    set moments {0.0 0.0 0.0}
    foreach x $xs y $ys {
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $y * $x ** $k}]
        }
    }
    set matrix {}
    for {set i 0} {$i < 3} {incr i} {
        lappend matrix [list {*}[lrange $sums $i [expr {$i + 2}]] [lindex $moments $i]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set coefficients {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set value [lindex $matrix $i 3]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set value [expr {$value - [lindex $matrix $i $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$value / [lindex $matrix $i $i]}]
    }
    return $coefficients
}

proc ::lewtrim::characterisation::residual {coefficients xs ys} {
    lassign $coefficients a b c
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - ($a + $b * $x + $c * $x ** 2)) ** 2}]
    }
    return [expr {sqrt($sum / [llength $xs])}]
}

# Parabola fits at the optimum currents
proc ::lewtrim::characterisation::fits {rows} {
    set optimal {}
    dict for {key row} [optima $rows] {
        lassign $key temp nx f
        dict lappend optimal [list $temp $nx [format %g [dict get $row ic_per_emitter_ma]]] $f
    }
    set curves {}
    foreach row $rows {
        set key [key $row temp_c nx ic_per_emitter_ma]
        if {[dict exists $optimal $key]} {
            dict lappend curves $key [list [dict get $row freq_ghz] [dict get $row nfmin_db]]
        }
    }
    set result {}
    foreach key [lsort -command compare_keys [dict keys $optimal]] {
        lassign $key temp nx current
        set xs {}
        set ys {}
        foreach point [lsort -real -index 0 [dict get $curves $key]] {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
        set coefficients [parabola $xs $ys]
        lassign $coefficients a b c
        lappend result [dict create temp_c $temp nx $nx ic_per_emitter_ma $current \
            optimal_at [lsort -real [dict get $optimal $key]] a $a b $b c $c \
            rms [residual $coefficients $xs $ys] frequencies $xs nfmin $ys]
    }
    return $result
}

proc ::lewtrim::characterisation::compare_keys {left right} {
    foreach l $left r $right {
        if {$l < $r} {
            return -1
        }
        if {$l > $r} {
            return 1
        }
    }
    return 0
}

# Short form

# Differences beyond tolerance and missing points
proc ::lewtrim::characterisation::compare {measured table} {
    variable columns
    set keys {}
    foreach {name format tolerance} $columns {
        if {$tolerance eq "key"} {
            lappend keys $name
        }
    }
    set reference {}
    foreach row $table {
        set key {}
        foreach name $keys {
            lappend key $name=[lindex [format_row $row] [lsearch -exact [column_names] $name]]
        }
        dict set reference $key $row
    }

    set problems {}
    foreach row $measured {
        set printed [format_row $row]
        set key {}
        foreach name $keys {
            lappend key $name=[lindex $printed [lsearch -exact [column_names] $name]]
        }
        if {![dict exists $reference $key]} {
            lappend problems "no point at [join $key { }] in the table"
            continue
        }
        set expected [dict get $reference $key]
        set index 0
        foreach {name format tolerance} $columns {
            set value [lindex $printed $index]
            incr index
            if {$tolerance eq "key"} {
                continue
            }
            lassign $tolerance absolute relative
            set target [dict get $expected $name]
            if {abs($value - $target) > $absolute + $relative * abs($target)} {
                lappend problems "$name at [join $key { }]: $value against $target in the table"
            }
        }
    }
    return $problems
}

proc ::lewtrim::characterisation::check {jobs} {
    variable short
    set root $::lewtrim::run::root
    set path [file join $root char tables npn13g2_typ.csv]
    set table [read_table $path]
    set rows {}
    foreach row [dict get [sweep $short $jobs characterise_short] typ] {
        if {[dict get $row freq_ghz] in [dict get $short compared_ghz]} {
            lappend rows $row
        }
    }
    set problems [compare $rows $table]
    foreach problem $problems {
        puts $problem
    }
    if {[llength $problems] > 0} {
        error "[llength $problems] differences or missing points in [llength $rows] against [file join char tables npn13g2_typ.csv]"
    }
    puts "characterise: [llength $rows] points agree with [file join char tables npn13g2_typ.csv]"
}

# Full sweep and its outputs

proc ::lewtrim::characterisation::sweep_and_write {jobs} {
    variable full
    variable cores
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    set root $::lewtrim::run::root
    set made_by "lewtrim characterise"
    set stage [file join $root build characterise]
    file delete -force $stage
    file mkdir [file join $stage tables] [file join $stage plots] [file join $stage gnuplot]

    set start [clock milliseconds]
    set tables [sweep $full $jobs characterise]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Outputs are staged under build and moved into char only when every one of them is made, so a
    # failed sweep leaves the committed tables as they were.
    set outputs {}
    dict for {corner rows} $tables {
        set name npn13g2_$corner.csv
        write_table [file join $stage tables $name] $rows $made_by
        lappend outputs [file join tables $name]
    }
    dict for {corner rows} $tables {
        set rows [read_table [file join $stage tables npn13g2_$corner.csv]]
        dict set tables $corner $rows
        foreach temp [dict get $full temperatures] {
            foreach name [plots $stage $corner $temp $rows $made_by] {
                lappend outputs [file join plots $name]
            }
        }
    }
    set runs [expr {[llength [dict get $full corners]] * [llength [dict get $full temperatures]] \
        * [llength [dict get $full nx]] * [llength [dict get $full currents_ma]]}]
    write_report [file join $stage report.md] $tables $made_by [dict create runs $runs]
    lappend outputs report.md

    foreach output $outputs {
        set target [file join $root char $output]
        file mkdir [file dirname $target]
        file rename -force [file join $stage $output] $target
    }
    puts [format "characterise: %d runs in %s of wall time with at most %d at a time on %d cores, tables, plots and report written to char" \
        $runs [duration $seconds] $jobs $cores]
}

# Plots

proc ::lewtrim::characterisation::gnuplot {script} {
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

# NFmin against IC and against f
proc ::lewtrim::characterisation::plots {stage corner temp rows made_by} {
    variable full
    set nx_values [dict get $full nx]
    set frequencies [dict get $full frequencies_ghz]
    set here {}
    foreach row $rows {
        if {[dict get $row temp_c] == $temp} {
            lappend here $row
        }
    }
    set label "npn13G2, hbt_$corner at $temp C, VCE [dict get $full vce] V (made by $made_by)"
    set tag ${corner}_${temp}c
    set data [file join $stage gnuplot $tag.dat]
    set script [file join $stage gnuplot $tag.gp]

    # Data blocks for each Nx and frequency, then each fit
    set channel [open $data w]
    set block 0
    set blocks {}
    foreach nx $nx_values {
        foreach f $frequencies {
            set curve {}
            foreach row $here {
                if {[dict get $row nx] == $nx && [dict get $row freq_ghz] == $f} {
                    lappend curve [list [dict get $row ic_per_emitter_ma] [dict get $row nfmin_db]]
                }
            }
            if {[llength $curve] == 0} {
                error "no rows at Nx = $nx and $f GHz for hbt_$corner at $temp C"
            }
            foreach point [lsort -real -index 0 $curve] {
                puts $channel [join $point " "]
            }
            puts $channel "\n"
            dict set blocks $nx $f $block
            incr block
        }
    }
    set fit_blocks {}
    foreach fit [fits $here] {
        foreach x [dict get $fit frequencies] y [dict get $fit nfmin] {
            puts $channel "$x $y"
        }
        puts $channel "\n"
        dict lappend fit_blocks [dict get $fit nx] [list $block $fit]
        incr block
    }
    close $channel

    set ic_png nfmin_ic_$tag.png
    set f_png nfmin_f_$tag.png
    set lines [list \
        "set terminal pngcairo noenhanced size 1500,900 font ',10'" \
        "set grid" \
        "set key top left" \
        "set output '[file join $stage plots $ic_png]'" \
        "set multiplot layout 2,3 title 'NFmin against IC per emitter, $label'" \
        "set logscale x" \
        "set xlabel 'IC per emitter (mA)'" \
        "set ylabel 'NFmin (dB)'"]
    foreach nx $nx_values {
        set curves {}
        set colour 1
        foreach f $frequencies {
            lappend curves "'$data' index [dict get $blocks $nx $f] using 1:2 with linespoints lc $colour pt 7 ps 0.6 title '$f GHz'"
            incr colour
        }
        lappend lines "set title 'Nx = $nx'" "plot [join $curves {, }]"
    }
    lappend lines "unset multiplot" \
        "set output '[file join $stage plots $f_png]'" \
        "set multiplot layout 2,3 title 'NFmin against f at the optimum currents with parabola fits, $label'" \
        "unset logscale x" \
        "set xrange \[0:21\]" \
        "set xlabel 'f (GHz)'"
    foreach nx $nx_values {
        set curves {}
        set colour 1
        foreach entry [dict get $fit_blocks $nx] {
            lassign $entry index fit
            set a [format %.6g [dict get $fit a]]
            set b [format %.6g [dict get $fit b]]
            set c [format %.6g [dict get $fit c]]
            set current [format %g [dict get $fit ic_per_emitter_ma]]
            lappend curves "'$data' index $index using 1:2 with points lc $colour pt 7 title '$current mA'" \
                "($a) + ($b) * x + ($c) * x**2 with lines lc $colour notitle"
            incr colour
        }
        lappend lines "set title 'Nx = $nx'" "plot [join $curves {, }]"
    }
    lappend lines "unset multiplot"

    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    gnuplot $script
    return [list $ic_png $f_png]
}

# Report

proc ::lewtrim::characterisation::write_report {path tables made_by run} {
    variable full
    variable short
    variable columns
    set title "Research on SiGe HBT Ultra-Wideband Low-Noise Amplifiers"
    set currents [dict get $full currents_ma]
    set frequencies [dict get $full frequencies_ghz]

    set lines [list "<!-- made by $made_by -->" "# npn13G2 characterisation" ""]
    lappend lines \
        "These tables give the small-signal and noise figures of npn13G2 that the sizer reads. Each bias point is one ngspice run of the device alone, with the emitter current forced until IC meets its target within 0.1% and VCE held at [dict get $full vce] V. Beta is IC over IB at the operating point. fT is f |h21| at the frequency where the local slope of |h21| is nearest -20 dB a decade, the slope at a frequency being that of the parabola in log f through it and its two neighbours. The decks run [and_list [concat [dict get $full frequencies_ghz] [dict get $full rolloff_ghz]]] GHz for this, so fT is read between [lindex [dict get $full frequencies_ghz] 1] and [lindex [dict get $full rolloff_ghz] end-1] GHz. The noise parameters come from the Z-parameter method of \"$title\" (abstract, second contribution), and NFmin is referred to 290 K at every temperature." \
        "" \
        "| quantity | values |" \
        "|---|---|" \
        "| Nx | [join [dict get $full nx] {, }] |" \
        "| IC per emitter (mA) | [join $currents {, }] |" \
        "| VCE (V) | [dict get $full vce] |" \
        "| frequency (GHz) | [join $frequencies {, }] |" \
        "| HBT corner | [join [lmap corner [dict get $full corners] {string cat hbt_ $corner}] {, }] |" \
        "| temperature (C) | [join [dict get $full temperatures] {, }] |" \
        "" \
        "MOS is at tt and the resistors and capacitors at typ throughout. The currents are a rounded logarithmic grid of about 1.5 per step." \
        "" \
        [format "The sweep makes %d ngspice runs, one for each bias point, in %d batches (one for each corner and temperature)." \
            [dict get $run runs] [expr {[llength [dict get $full corners]] * [llength [dict get $full temperatures]]}]] \
        "" \
        "The tables are `tables/npn13g2_typ.csv`, `tables/npn13g2_bcs.csv` and `tables/npn13g2_wcs.csv`, with one row for each temperature, Nx, IC and frequency. Currents are in mA, fT in GHz, resistances in ohm and the optimum source admittance Yopt = Gopt + jBopt in mS." \
        ""

    lappend lines "## Optimum collector current" "" \
        "\"$title\" (abstract, third contribution) finds an optimum collector current for each frequency, at which NFmin is least. We first take the grid current of least NFmin, where a tie goes to the lower current. A parabola in log(IC) is then put through that point and its two neighbours on the grid, and each cell gives the IC per emitter at the least point of the parabola in mA and the parabola's NFmin there in dB. A least grid point at the end of the grid has no neighbour on one side, so it is given unrefined and marked (edge), and the true optimum may lie beyond it." ""
    dict for {corner rows} $tables {
        set best [refined_optima $rows]
        foreach temp [dict get $full temperatures] {
            lappend lines "### hbt_$corner at $temp C" "" \
                "| Nx | [join [lmap f $frequencies {string cat $f " GHz"}] { | }] |" \
                "|---|[string repeat ---| [llength $frequencies]]"
            foreach nx [dict get $full nx] {
                set cells {}
                foreach f $frequencies {
                    lassign [dict get $best [lmap value [list $temp $nx $f] {format %g $value}]] current nfmin edge
                    set cell [format "%.2g / %.3f" $current $nfmin]
                    if {$edge} {
                        append cell " (edge)"
                    }
                    lappend cells $cell
                }
                lappend lines "| $nx | [join $cells { | }] |"
            }
            lappend lines ""
        }
    }

    lappend lines "## NFmin against frequency" "" \
        "At each grid current of least NFmin at some frequency, NFmin at the five frequencies is fitted by least squares with NFmin = a + b f + c f², f in GHz. \"$title\" (abstract, third contribution) finds that NFmin grows parabolically with f, and reads the conditions for a low NFmin (high beta, low base resistance, high fT) from the slope of the parabola. The residual is the rms distance of the five points from the fit." ""
    dict for {corner rows} $tables {
        foreach temp [dict get $full temperatures] {
            set here {}
            foreach row $rows {
                if {[dict get $row temp_c] == $temp} {
                    lappend here $row
                }
            }
            lappend lines "### hbt_$corner at $temp C" "" \
                "| Nx | IC per emitter (mA) | optimum at (GHz) | a (dB) | b (dB/GHz) | c (dB/GHz²) | residual (dB) |" \
                "|---|---|---|---|---|---|---|"
            foreach fit [fits $here] {
                lappend lines [format "| %d | %g | %s | %s | %s | %s | %.4f |" [dict get $fit nx] \
                    [dict get $fit ic_per_emitter_ma] [join [lmap f [dict get $fit optimal_at] {format %g $f}] {, }] \
                    [printed %.4f [dict get $fit a]] [printed %.5f [dict get $fit b]] \
                    [printed %.6f [dict get $fit c]] [dict get $fit rms]]
            }
            lappend lines ""
        }
    }

    lappend lines "## Plots" "" \
        "Each corner and temperature has a plot of NFmin against IC per emitter at the five frequencies, and one of NFmin against f at the optimum currents with their parabolas. Both have a panel for each Nx." "" \
        "| corner | temperature (C) | NFmin against IC | NFmin against f |" "|---|---|---|---|"
    foreach corner [dict keys $tables] {
        foreach temp [dict get $full temperatures] {
            set tag ${corner}_${temp}c
            lappend lines "| hbt_$corner | $temp | \[nfmin_ic_$tag.png\](plots/nfmin_ic_$tag.png) | \[nfmin_f_$tag.png\](plots/nfmin_f_$tag.png) |"
        }
    }
    lappend lines ""

    lappend lines "## Check in CI" "" \
        [format "CI runs `lewtrim characterise --short`. It reruns Nx = %s at %s mA per emitter, at hbt_typ and 27 C, and compares every figure at %s GHz with `tables/npn13g2_typ.csv`. Its decks keep all five frequencies and the two untabulated ones at 40 and 80 GHz, because fT is read where the local slope of |h21| is nearest -20 dB a decade and the base resistance at the highest (80 GHz), so a shorter list would give other values. It writes nothing here and fails on any point missing from the table or any figure outside the tolerances below, which allow one unit of the last printed digit besides the relative part." \
            [join [dict get $short nx] {, }] [and_list [dict get $short currents_ma]] [and_list [dict get $short compared_ghz]]] \
        "" "| column | tolerance |" "|---|---|"
    foreach {name format tolerance} $columns {
        if {$tolerance eq "key"} {
            continue
        }
        lassign $tolerance absolute relative
        if {$relative == 0} {
            lappend lines "| $name | $absolute |"
        } else {
            lappend lines "| $name | $absolute + [format %g [expr {$relative * 100}]]% |"
        }
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::lewtrim::characterisation::and_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc ::lewtrim::characterisation::duration {seconds} {
    set seconds [expr {round($seconds)}]
    if {$seconds < 60} {
        return "$seconds s"
    }
    return [format "%d min %d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}
