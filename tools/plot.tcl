source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff denvo.limits.toml]
    variable colours {#0072b2 #d55e00 #009e73 #cc79a7 #e69f00}
}

proc plot::fail {message} {
    return -code error -errorcode {PLOT} "plot: $message"
}

# LIMITS AND CORNERS

# The [[KIND]] tables of a TOML file as dicts of their key = value lines,
# with the quotes taken off strings.
proc plot::tables {path kind} {
    set found {}
    set inside 0
    foreach line [split [measure::read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regexp {^"([^"]*)"} $value -> value
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend found $current
    }
    return $found
}

# A limit of a spec row in Hz or dBm, from the unit the row gives.
proc plot::limit {name key} {
    variable limits
    foreach row [tables $limits spec] {
        if {[dict get $row name] ne $name} {
            continue
        }
        if {![dict exists $row $key]} {
            fail "spec row $name in $limits has no $key"
        }
        set scales {Hz 1.0 kHz 1e3 MHz 1e6 dBm 1.0}
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {![dict exists $scales $unit]} {
            fail "spec row $name gives its limit in '$unit', which the plots do not read"
        }
        return [expr {[measure::spice_number [dict get $row $key]] * [dict get $scales $unit]}]
    }
    fail "$limits has no spec row $name"
}

proc plot::corner_label {name} {
    variable limits
    foreach corner [tables $limits corner] {
        if {[dict get $corner name] eq $name} {
            return "$name, [dict get $corner vdd] V, [dict get $corner temp] \u00b0C"
        }
    }
    fail "$limits has no corner $name"
}

proc plot::hertz {value} {
    foreach {scale prefix} {1e6 M 1e3 k 1.0 ""} {
        if {$value >= $scale} {
            return "[format %g [expr {$value / $scale}]] ${prefix}Hz"
        }
    }
    return "[format %g $value] Hz"
}

# POINT TABLES

# A whitespace table whose first line names the columns. Lines starting with #
# are comments, and - stands for no value.
proc plot::read_points {path} {
    if {![file readable $path]} {
        fail "no table of points $path"
    }
    set rows {}
    set number 0
    foreach line [split [measure::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend rows [list $number $line]
    }
    if {[llength $rows] < 2} {
        fail "$path holds no header line and points"
    }

    set names [lindex $rows 0 1]
    foreach name $names {
        if {[string is double -strict $name]} {
            fail "$path has no header line of column names"
        }
    }
    set columns [lrepeat [llength $names] {}]
    foreach row [lrange $rows 1 end] {
        lassign $row number line
        if {[llength $line] != [llength $names]} {
            fail "$path line $number has [llength $line] fields, not [llength $names]"
        }
        set i 0
        foreach word $line {
            if {$word ne "-" && ([catch {expr {abs($word) < Inf}} finite] || !$finite
                    || ![string is double -strict $word])} {
                fail "$path line $number: '$word' is not a number"
            }
            lset columns $i end+1 $word
            incr i
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# The rows where both columns have a value, in rising x.
proc plot::pairs {table x y} {
    foreach name [list $x $y] {
        if {![dict exists $table $name]} {
            fail "the table has no column $name, only [join [dict keys $table] {, }]"
        }
    }
    set pairs {}
    foreach a [dict get $table $x] b [dict get $table $y] {
        if {$a ne "-" && $b ne "-"} {
            lappend pairs [list $a $b]
        }
    }
    if {![llength $pairs]} {
        fail "column $y has no values"
    }
    return [lsort -real -index 0 $pairs]
}

# GNUPLOT

proc plot::data {rows} {
    set text ""
    foreach row $rows {
        append text [join $row " "] \n
    }
    return $text
}

proc plot::terminal {out {size 640,400} {enhanced noenhanced}} {
    return [join [list \
        "set terminal pngcairo size $size font 'DejaVu Sans,10' $enhanced" \
        "set output '[file normalize $out]'" \
        "set grid lc rgb '#d0d0d0'" \
        "set border lc rgb '#404040'" \
        "set key samplen 2"] \n]
}

# Writes the script and its data files to a scratch folder under build/ and
# runs gnuplot there. The folder is kept when gnuplot fails, for a look.
proc plot::render {script files out} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        fail "no gnuplot on the path"
    }
    set folder [file join $root build plot.[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list {*}$files plot.gp $script] {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel $text
        close $channel
    }

    file mkdir [file dirname [file normalize $out]]
    file delete $out
    set here [pwd]
    cd $folder
    set failed [catch {exec gnuplot plot.gp 2>@1} output]
    cd $here
    if {$failed || $output ne ""} {
        file delete $out
        fail "gnuplot failed on [file join $folder plot.gp]: $output"
    }
    if {![file exists $out] || [file size $out] == 0} {
        fail "gnuplot wrote no $out"
    }
    file delete -force $folder
}

# BAND

proc plot::band {run out} {
    variable colours
    set files {}
    set curves {}
    set gains {}
    foreach corner {tt slow_cold fast_hot} colour [lrange $colours 0 2] {
        set table [measure::read_table [file join $run spec band $corner band.dat]]
        set rows {}
        foreach f [measure::column $table frequency] g [measure::column $table gain] {
            if {$g <= 0} {
                fail "$corner: gain $g at $f Hz is not a magnitude"
            }
            lappend rows [list $f [expr {20.0 * log10($g)}]]
            lappend gains [expr {20.0 * log10($g)}]
        }
        lappend files $corner.dat [data $rows]
        lappend curves "'$corner.dat' using 1:2 with lines lw 2 lc rgb '$colour' title '[corner_label $corner]'"
    }
    set low [limit band_low max]
    set high [limit band_high min]
    set bottom [expr {10 * int(floor([tcl::mathfunc::min {*}$gains] / 10.0))}]
    set top [expr {10 * int(ceil([tcl::mathfunc::max {*}$gains] / 10.0)) + 10}]

    set script [terminal $out]
    append script \n [string map [list @low_text [hertz $low] @high_text [hertz $high] \
            @low $low @high $high @at_most \u2264 @at_least \u2265 @bottom $bottom @top $top] {
set logscale x
set xrange [0.01:1e8]
set xtics 100
set mxtics 10
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set yrange [@bottom:@top]
set ytics 10
set arrow from @low, graph 0 to @low, graph 1 nohead dt 2 lw 1.5 lc rgb '#606060'
set arrow from @high, graph 0 to @high, graph 1 nohead dt 2 lw 1.5 lc rgb '#606060'
set label 'low edge @at_most @low_text' at @low, graph 0.95 right offset -0.5, 0 tc rgb '#404040'
set label 'high edge @at_least @high_text' at @high, graph 0.95 left offset 0.5, 0 tc rgb '#404040'
set key bottom center reverse Left box opaque
}]
    append script "plot [join $curves ", \\\n    "]\n"
    render $script $files $out
}

# START-UP

# The currents' scale is set by their final values. The fast ramp's charging
# spike is a hundred times larger and is named on the panel instead.
proc plot::startup {run out} {
    variable colours
    set files {}
    set panels {}
    set finals {}
    foreach ramp {fast slow} {
        set path [file join $run spec startup tt startup_$ramp.dat]
        set table [measure::read_table $path]
        set times [measure::column $table time]
        set vdd [measure::column $table vdd]
        set vref [measure::column $table vref]
        set currents [lmap name {i_det i_amp i_cmp} {measure::column $table $name}]

        set top [lindex $vdd end]
        set rise ""
        foreach t $times v $vdd {
            if {$v >= $top} {
                set rise $t
                break
            }
        }
        set length [expr {$rise < 1e-3 ? "[format %.2g [expr {1e6 * $rise}]] \u00b5s"
            : "[format %.2g [expr {1e3 * $rise}]] ms"}]

        set rows {}
        set peak 0.0
        set peak_time 0.0
        foreach t $times v $vdd r $vref a [lindex $currents 0] b [lindex $currents 1] c [lindex $currents 2] {
            lappend rows [list [expr {1e6 * $t}] $v $r [expr {1e9 * $a}] [expr {1e9 * $b}] [expr {1e9 * $c}]]
            foreach current [list $a $b $c] {
                if {$current > $peak} {
                    set peak $current
                    set peak_time $t
                }
            }
        }
        foreach current $currents {
            lappend finals [lindex $current end]
        }
        lappend files $ramp.dat [data $rows]
        lappend panels $ramp $length [expr {1e6 * [lindex $times end]}] $peak $peak_time
    }
    set scale [expr {20 * int(ceil(1.5e9 * [measure::worst $finals] / 20.0))}]

    set script [terminal $out 640,480]
    append script \n [string map [list @scale $scale] {
set multiplot layout 2, 1
set lmargin 9
set rmargin 9
set ylabel 'vdd and vref (V)'
set y2label 'Bias currents (nA)'
set yrange [0:1.6]
set ytics 0.4 nomirror
set format y '%.1f'
set y2range [0:@scale]
set y2tics
set key top left horizontal maxrows 1 reverse Left opaque box
}]
    foreach {ramp length end peak peak_time} $panels {
        if {$ramp eq "slow"} {
            append script "set key off\nset xlabel 'Time from the start of the supply ramp (\u00b5s)'\n"
        }
        append script "set xrange \[0:$end\]\n"
        append script "set label 1 '$length ramp' at graph 0.98, graph 0.9 right tc rgb '#404040'\n"
        if {1e9 * $peak > $scale} {
            append script [format "set label 2 'currents peak at %.2g \u00b5A at %.2g \u00b5s' at graph 0.98, graph 0.1 right tc rgb '#404040'\n" \
                [expr {1e6 * $peak}] [expr {1e6 * $peak_time}]]
        } else {
            append script "unset label 2\n"
        }
        append script "plot '$ramp.dat' using 1:2 axes x1y1 with lines lw 2 lc rgb '#404040' title 'vdd', \\\n"
        append script "    '' using 1:3 axes x1y1 with lines lw 2 lc rgb '[lindex $colours 3]' title 'vref'"
        set column 4
        # At tt i_cmp settles within a few pA of i_det, so it is dashed to leave both in sight
        foreach name {i_det i_amp i_cmp} colour [lrange $colours 0 2] dash {1 1 2} {
            append script ", \\\n    '' using 1:$column axes x1y2 with lines lw 1.5 dt $dash lc rgb '$colour' title '$name'"
            incr column
        }
        append script \n
    }
    append script "unset multiplot\n"
    render $script $files $out
}

# DETECTOR AND BIT ERRORS

proc plot::detector {points out} {
    variable colours
    set table [read_points $points]
    set measured [pairs $table power_dbm step_mv]
    set model [pairs $table power_dbm model_mv]
    foreach pair [concat $measured $model] {
        if {[lindex $pair 1] <= 0} {
            fail "a step of [lindex $pair 1] mV at [lindex $pair 0] dBm has no place on a log axis"
        }
    }
    set script [terminal $out]
    append script \n {
set logscale y
set format y '%g'
set xlabel 'Available power (dBm)'
set ylabel 'Detector step (mV)'
set offsets 1, 1, 0, 0
set key top left reverse Left box opaque
}
    append script "plot 'model.dat' using 1:2 with lines lw 2 lc rgb '[lindex $colours 0]' title 'model', \\\n"
    append script "    'transistors.dat' using 1:2 with points pt 7 ps 1.2 lc rgb '[lindex $colours 1]' title 'transistors'\n"
    render $script [list model.dat [data $model] transistors.dat [data $measured]] $out
}

# Rates under the axis's floor of 1e-5 are drawn on the floor with marks of
# their own, and a point with no errors at all with another.
proc plot::ber {points out} {
    variable colours
    set table [read_points $points]
    set rates [pairs $table power_dbm ber]
    set floor 1e-5
    set groups [dict create shown {} under {} none {}]
    foreach pair $rates {
        lassign $pair power rate
        if {$rate < 0 || $rate > 1} {
            fail "a bit-error rate of $rate at $power dBm is no rate"
        }
        if {$rate == 0} {
            dict lappend groups none [list $power $floor]
        } elseif {$rate < $floor} {
            dict lappend groups under [list $power $floor]
        } else {
            dict lappend groups shown $pair
        }
    }
    set limit [limit sensitivity max]

    set script [terminal $out 640,400 enhanced]
    append script \n [string map [list @limit [format %g $limit]] {
set logscale y
set yrange [1e-5:1]
set format y '10^{%L}'
set xlabel 'Available power (dBm)'
set ylabel 'Bit-error rate'
set offsets 1, 1, 0, 0
set arrow from @limit, graph 0 to @limit, graph 1 nohead dt 2 lw 1.5 lc rgb '#606060'
set label 'sensitivity limit, @limit dBm' at @limit, graph 0.5 left offset 0.5, 0 tc rgb '#404040'
set key bottom left reverse Left box opaque
}]
    set styles [dict create \
        shown "with linespoints lw 2 pt 7 lc rgb '[lindex $colours 0]' title 'bit-error rate'" \
        under "with points pt 11 ps 1.5 lc rgb '[lindex $colours 0]' title 'under 10^{-5}'" \
        none "with points pt 10 ps 1.5 lc rgb '[lindex $colours 1]' title 'no errors counted'"]
    set files {}
    set curves {}
    dict for {group rows} $groups {
        if {[llength $rows]} {
            lappend files $group.dat [data $rows]
            lappend curves "'$group.dat' using 1:2 [dict get $styles $group]"
        }
    }
    append script "plot [join $curves ", \\\n    "]\n"
    render $script $files $out
}

# COMMAND LINE

proc plot::main {arguments} {
    set usage "usage: tclsh plot.tcl band RUN OUT.png | startup RUN OUT.png | detector POINTS OUT.png | ber POINTS OUT.png"
    if {[llength $arguments] != 3 || [lindex $arguments 0] ni {band startup detector ber}} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments kind input out
    if {[catch {$kind $input $out} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plot::main $argv
}
