source [file join [file dirname [file normalize [info script]]] .. model bench sensitivity.tcl]

namespace eval noise {
    namespace export *

    # Table columns, and the lone resistors of the deck
    variable points {100 1e3 10e3 100e3 200e3}
    variable resistors {rppd rhigh}

    # A noise source whose name holds one of these is flicker noise
    variable flicker_marks {flicker 1/f 1overf}

    # The sum of the sources' squares must give ngspice's total to this fraction
    variable closure 1e-6

    # Instances with at least this share at det or at out get a row of their own
    variable row_share 0.5

    variable boltzmann 1.380649e-23
}

proc noise::fail {message} {
    return -code error -errorcode {NOISE} "noise: $message"
}

# RAW FILE

# An ASCII raw file of ngspice's plot noise1. Names may hold spaces, so each
# variable line is split on its tabs. Returns names and columns, frequency first.
proc noise::read_raw {path} {
    if {![file readable $path]} {
        fail "no raw file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set variables ""
    set points ""
    set plot ""
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
        } elseif {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> variables]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            set start [expr {$index + 1}]
            break
        }
        incr index
    }
    if {$plot ne "Noise Spectral Density Curves"} {
        fail "$path is not a plot of noise densities (plot '$plot')"
    }
    if {$variables eq "" || $points eq "" || $start < 0} {
        fail "$path has no counts of variables and points, or no variable list"
    }
    if {$variables < 2 || $points < 2} {
        fail "$path holds $variables variables at $points points, too few for a spectrum"
    }

    set names {}
    foreach line [lrange $lines $start [expr {$start + $variables - 1}]] {
        set fields [split $line \t]
        if {[llength $fields] < 4 || [lindex $fields 1] != [llength $names]} {
            fail "$path: '$line' is not variable [llength $names]"
        }
        lappend names [lindex $fields 2]
    }
    if {[lindex $names 0] ne "frequency"} {
        fail "$path starts with [lindex $names 0], not frequency"
    }
    set marker [expr {$start + $variables}]
    if {[lindex $lines $marker] ne "Values:"} {
        fail "$path has no Values: line after its $variables variables"
    }

    set words [regexp -all -inline {\S+} [join [lrange $lines [expr {$marker + 1}] end] " "]]
    if {[llength $words] != $points * ($variables + 1)} {
        fail "$path holds [llength $words] numbers, not $points points of $variables variables and an index"
    }
    set columns [lrepeat $variables {}]
    set i 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $i] ne $point} {
            fail "$path: point $point is numbered '[lindex $words $i]'"
        }
        incr i
        for {set v 0} {$v < $variables} {incr v} {
            set word [lindex $words $i]
            if {![string is double -strict $word]} {
                fail "$path: '$word' for [lindex $names $v] is not a number"
            }
            lset columns $v end+1 $word
            incr i
        }
    }
    return [list $names $columns]
}

# SOURCES AND INSTANCES

# The block and instance that a device's noise belongs to. ngspice names a
# device inside a subcircuit with its letter first, such as
# n.xdetector.x19.nsg13_lv_nmos or r.xdetector.rfloat0, and one at the top by
# itself, such as rsource. A kit device inside one of our instances counts to
# that instance.
proc noise::instance_of {device} {
    set parts [split $device .]
    if {[llength $parts] == 1} {
        if {![regexp {^[a-z]\w*$} $device]} {
            fail "'$device' is not a device name"
        }
        return $device
    }
    if {[llength $parts] < 3 || ![regexp {^[a-z]$} [lindex $parts 0]] || "" in $parts} {
        fail "'$device' is not a device name"
    }
    return [join [lrange $parts 1 2] .]
}

# Each source density's instance, and whether it is flicker noise. A device's
# own total is the name that its sources extend with an underscore, and is left
# out, so the sources alone add up to the output's total.
proc noise::sources {names} {
    variable flicker_marks
    set known [dict create]
    foreach name $names {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            dict set known [string range $name 7 end] 1
        }
    }
    set owners [dict create]
    dict for {name -} $known {
        set owner ""
        set from 0
        while {[set at [string first _ $name $from]] > 0} {
            set prefix [string range $name 0 [expr {$at - 1}]]
            if {[dict exists $known $prefix]} {
                set owner $prefix
            }
            set from [expr {$at + 1}]
        }
        dict set owners $name $owner
    }
    set devices [dict create]
    dict for {name owner} $owners {
        if {$owner ne ""} {
            dict set devices $owner 1
        }
    }

    set result [dict create]
    dict for {name owner} $owners {
        if {[dict exists $devices $name]} {
            continue
        }
        set device [expr {$owner eq "" ? $name : $owner}]
        set flicker 0
        foreach mark $flicker_marks {
            if {[string first $mark [string range $name [string length $device] end]] >= 0} {
                set flicker 1
            }
        }
        dict set result onoise_$name [list [instance_of $device] $flicker]
    }
    if {![dict size $result]} {
        fail "no noise sources among [llength $names] vectors"
    }
    return $result
}

# Densities of each instance, all its sources and the flicker ones alone, each
# as the root of the sum of squares at every frequency. The sources must add up
# to ngspice's onoise_spectrum.
proc noise::by_instance {names columns} {
    variable closure
    set total_index [lsearch -exact $names onoise_spectrum]
    if {$total_index < 0} {
        fail "no onoise_spectrum among the vectors"
    }
    set total [lindex $columns $total_index]
    set count [llength $total]
    set squares [dict create]
    set flickers [dict create]
    set sum [lrepeat $count 0.0]
    set sources [sources $names]
    foreach name $names column $columns {
        if {![dict exists $sources $name]} {
            continue
        }
        lassign [dict get $sources $name] instance flicker
        if {![dict exists $squares $instance]} {
            dict set squares $instance [lrepeat $count 0.0]
            dict set flickers $instance [lrepeat $count 0.0]
        }
        set own [dict get $squares $instance]
        set flick [dict get $flickers $instance]
        set i 0
        foreach d $column {
            set s [expr {$d * $d}]
            lset own $i [expr {[lindex $own $i] + $s}]
            lset sum $i [expr {[lindex $sum $i] + $s}]
            if {$flicker} {
                lset flick $i [expr {[lindex $flick $i] + $s}]
            }
            incr i
        }
        dict set squares $instance $own
        dict set flickers $instance $flick
    }
    foreach s $sum t $total f [lindex $columns 0] {
        if {abs($s - $t * $t) > $closure * $t * $t} {
            fail [format "the sources add up to %.6g V/rtHz at %g Hz, against a total of %.6g V/rtHz" \
                [expr {sqrt($s)}] $f $t]
        }
    }
    set result [dict create]
    dict for {instance own} $squares {
        dict set result $instance [list \
            [lmap s $own {expr {sqrt($s)}}] \
            [lmap s [dict get $flickers $instance] {expr {sqrt($s)}}]]
    }
    return [list $total $result]
}

# BREAKDOWN

# Per instance: densities at the points, band variance and its flicker part,
# with the output's total under the name total.
proc noise::breakdown {path f_low f_high} {
    variable points
    lassign [read_raw $path] names columns
    set frequencies [lindex $columns 0]
    lassign [by_instance $names $columns] total instances
    set result [dict create]
    dict set instances total [list $total [lrepeat [llength $total] 0.0]]
    dict for {instance pair} $instances {
        lassign $pair densities flicker
        set at [lmap f $points {sensitivity::density_at $frequencies $densities $f}]
        set variance [sensitivity::band_variance $frequencies $densities $f_low $f_high]
        set flicker_variance [sensitivity::band_variance $frequencies $flicker $f_low $f_high]
        dict set result $instance [dict create densities $at variance $variance flicker $flicker_variance]
    }
    return $result
}

# Shares of the total band variance in percent, by instance or by block
proc noise::shares {breakdown {level instance}} {
    set total [dict get $breakdown total variance]
    if {$total <= 0} {
        fail "the total band variance is $total V^2"
    }
    set result [dict create]
    dict for {instance entry} $breakdown {
        if {$instance eq "total"} {
            continue
        }
        set key [expr {$level eq "block" ? [lindex [split $instance .] 0] : $instance}]
        if {![dict exists $result $key]} {
            dict set result $key 0.0
        }
        dict set result $key [expr {[dict get $result $key] + 100.0 * [dict get $entry variance] / $total}]
    }
    return $result
}

# NETLIST

# Lines of a deck and the files it includes from its own folder, continuations joined
proc noise::netlist_lines {path} {
    set text [measure::read_file $path]
    set folder [file dirname $path]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]
                && [file pathtype $name] ne "absolute" && [file readable [file join $folder $name]]} {
            lappend lines {*}[netlist_lines [file join $folder $name]]
        } elseif {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Model, size and nets of each instance one level inside the deck's blocks,
# such as "sg13_lv_nmos 4u/0.3u on vss sense_signal sense_signal vss"
proc noise::describe {path} {
    set lines [netlist_lines $path]
    set bodies [dict create]
    set top {}
    set current ""
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set bodies $current {}
        } elseif {[string match .ends* $line]} {
            set current ""
        } elseif {[regexp {^[a-z]} $line]} {
            if {$current eq ""} {
                lappend top $line
            } else {
                dict lappend bodies $current $line
            }
        }
    }
    set result [dict create]
    foreach line $top {
        set words [regexp -all -inline {\S+} $line]
        set block [lindex $words 0]
        set cell [lindex [lmap w $words {if {[string first = $w] >= 0} continue; set w}] end]
        if {[string index $block 0] ne "x" || ![dict exists $bodies $cell]} {
            continue
        }
        foreach inner [dict get $bodies $cell] {
            set words [regexp -all -inline {\S+} $inner]
            set plain [lmap w [lrange $words 1 end] {if {[string first = $w] >= 0} continue; set w}]
            set settings [dict create]
            foreach w $words {
                if {[regexp {^(\w+)=(\S+)$} $w -> key value]} {
                    dict set settings $key $value
                }
            }
            set text [lindex $plain end]
            if {[dict exists $settings w] && [dict exists $settings l]} {
                append text " [dict get $settings w]/[dict get $settings l]"
            }
            if {[dict exists $settings m] && [dict get $settings m] ne "1"} {
                append text " m=[dict get $settings m]"
            }
            append text " on [join [lrange $plain 0 end-1]]"
            dict set result $block.[lindex $words 0] $text
        }
    }
    return $result
}

# RESISTOR CHECK

# Output times input density over 4kT, at the first row of a lone resistor's run
proc noise::thermal_ratio {path celsius} {
    variable boltzmann
    set table [measure::read_table $path]
    set output [measure::column $table output]
    set input [measure::column $table input]
    set o [lindex $output 0]
    set i [lindex $input 0]
    if {$o < 0 || $i < 0} {
        fail "$path: a noise density is negative, $o and $i"
    }
    return [expr {$o * $i / (4.0 * $boltzmann * ($celsius + 273.15))}]
}

# TABLE

proc noise::label {f} {
    if {$f >= 1e3} {
        return "[format %g [expr {$f / 1e3}]] kHz"
    }
    return "[format %g $f] Hz"
}

# Three significant digits, without an exponent from 100 up
proc noise::figure {value} {
    if {abs($value) >= 100} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

# Markdown rows for one output, densities in the given unit and scale, largest
# share first, with the smaller ones gathered into one row
proc noise::table {title breakdown other descriptions unit scale rms_unit rms_scale} {
    variable points
    variable row_share
    set shares [shares $breakdown]
    set other_shares [shares $other]
    set total [dict get $breakdown total variance]

    set header "| instance | device |"
    set rule "|---|---|"
    foreach f $points {
        append header " [label $f] ($unit) |"
        append rule "---|"
    }
    append header " band ($rms_unit rms) | share (%) | flicker (%) |"
    append rule "---|---|---|"
    set lines [list "### $title" "" $header $rule]

    set order [lsort -real -decreasing -stride 2 -index 1 $shares]
    set rest_variance 0.0
    set rest_count 0
    foreach {instance share} $order {
        set elsewhere [expr {[dict exists $other_shares $instance] ? [dict get $other_shares $instance] : 0.0}]
        if {$share < $row_share && $elsewhere < $row_share} {
            set rest_variance [expr {$rest_variance + [dict get $breakdown $instance variance]}]
            incr rest_count
            continue
        }
        set entry [dict get $breakdown $instance]
        set row "| $instance | [expr {[dict exists $descriptions $instance] ? [dict get $descriptions $instance] : {-}}] |"
        foreach d [dict get $entry densities] {
            append row " [figure [expr {$scale * $d}]] |"
        }
        set variance [dict get $entry variance]
        set flicker [expr {$variance > 0 ? 100.0 * [dict get $entry flicker] / $variance : 0.0}]
        append row [format " %s | %.1f | %.0f |" [figure [expr {$rms_scale * sqrt($variance)}]] $share $flicker]
        lappend lines $row
    }
    set row "| $rest_count others | |"
    foreach f $points {
        append row " |"
    }
    append row [format " %s | %.1f | |" [figure [expr {$rms_scale * sqrt($rest_variance)}]] [expr {100.0 * $rest_variance / $total}]]
    lappend lines $row
    set row "| total | |"
    foreach d [dict get $breakdown total densities] {
        append row " [figure [expr {$scale * $d}]] |"
    }
    append row " [figure [expr {$rms_scale * sqrt($total)}]] | 100 | |"
    lappend lines $row
    return [join $lines \n]
}

# BENCH

proc noise::bench {folder celsius} {
    variable points
    variable resistors
    measure::check_log $folder
    set table [measure::read_table [file join $folder band.dat]]
    set band [measure::band [measure::column $table frequency] [measure::column $table gain]]
    set f_low [dict get $band f_low]
    set f_high [dict get $band f_high]

    set det [breakdown [file join $folder noise_det.raw] $f_low $f_high]
    set out [breakdown [file join $folder noise_out.raw] $f_low $f_high]
    set descriptions [describe [file join $folder run.sp]]

    set figures [list band_low_hz $f_low band_high_khz [expr {1e-3 * $f_high}]]
    foreach f $points d [dict get $det total densities] {
        lappend figures det_nv_rthz_[string map {" " ""} [string tolower [label $f]]] [expr {1e9 * $d}]
    }
    lappend figures det_rms_uv [expr {1e6 * sqrt([dict get $det total variance])}]
    lappend figures out_rms_uv [expr {1e6 * sqrt([dict get $out total variance])}]
    dict for {block share} [shares $out block] {
        lappend figures out_share_${block}_pct $share
    }
    foreach resistor $resistors {
        set ratio [thermal_ratio [file join $folder ${resistor}_noise.dat] $celsius]
        if {$ratio < 0.5} {
            fail [format "a lone %s gives %.3g of its thermal noise, so it is silent in .noise" $resistor $ratio]
        }
        lappend figures ${resistor}_noise_ratio $ratio
    }

    set text [format "Band %.4g Hz to %.4g kHz from the series probe. Shares are of the variance over that band.\n\n" \
        $f_low [expr {1e-3 * $f_high}]]
    append text [table "det minus rep" $det $out $descriptions nV/rtHz 1e9 uV 1e6]\n\n
    append text [table out $out $det $descriptions uV/rtHz 1e6 uV 1e6]\n
    return [list $figures $text]
}

proc noise::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh noise_table.tcl FOLDER"
        exit 2
    }
    set folder [lindex $arguments 0]
    if {[catch {
        lassign [bench $folder [measure::environment SIGNOFF_TEMP]] figures text
        set channel [open [file join $folder noise_table.md] w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach {key value} $figures {
        puts [format "%s = %.6g" $key $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    noise::main $argv
}
