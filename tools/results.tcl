# Writes the results table between the RESULTS markers of a Markdown file, from
# the values.csv and report that signoff leaves in its spec folder, and the limits
# of the configuration and the files it includes.

package require csv
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

# LIMITS
# Each [[spec]] block's name, min, max and stretch flag, in the order written.
proc read_limits {config} {
    set text [measure::read_file $config]
    set rows {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [read_limits $included]
    }
    foreach block [lrange [regsplit {\n\[\[} $text] 1 end] {
        if {![string match {spec]]*} $block]} {
            continue
        }
        set block [lindex [regsplit {\n\[} $block] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            fail "a \[\[spec\]\] in $config has no name"
        }
        set limit {}
        if {[regexp -line {^min\s*=\s*(\S+)} $block -> low]} {
            lappend limit "at least $low"
        }
        if {[regexp -line {^max\s*=\s*(\S+)} $block -> high]} {
            lappend limit "at most $high"
        }
        set stretch [regexp -line {^stretch\s*=\s*true} $block]
        set unit ""
        regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
        lappend rows [list $name [join $limit ", "] $stretch $unit]
    }
    return $rows
}

proc regsplit {pattern text} {
    set parts {}
    set start 0
    foreach match [regexp -all -inline -indices $pattern $text] {
        lappend parts [string range $text $start [expr {[lindex $match 0] - 1}]]
        set start [expr {[lindex $match 1] + 1}]
    }
    lappend parts [string range $text $start end]
    return $parts
}

# VALUES
proc read_values {path} {
    set lines [split [string trim [measure::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with signoff's header row"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value - netlist
        if {![string is double -strict $value]} {
            fail "$path: '$value' for $row is not a number"
        }
        set corner [lindex [split $where ,] 0]
        dict lappend values [list $row $netlist $corner] $value
    }
    return $values
}

proc cell {values row netlist corner} {
    set key [list $row $netlist $corner]
    if {![dict exists $values $key]} {
        return ""
    }
    set numbers [lsort -real [dict get $values $key]]
    set low [format %.4g [lindex $numbers 0]]
    set high [format %.4g [lindex $numbers end]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

# The bench that a row's figure comes from
proc read_benches {config} {
    set text [measure::read_file $config]
    set benches {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set benches [read_benches $included]
    }
    foreach block [lrange [regsplit {\n\[\[} $text] 1 end] {
        if {[string match {spec]]*} $block]
                && [regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
                && [regexp -line {^figure\s*=\s*"([^".]+)\.} $block -> bench]} {
            dict set benches $name $bench
        }
    }
    return $benches
}

# One line a row and view: the model bench's rows are the model's, a drawn
# block's own rows are extracted, and the rest take the view given for the run.
# A row with no value in this run is returned as its name alone.
proc rows {config spec view} {
    set limits [read_limits $config]
    set benches [read_benches $config]
    set values [read_values [file join $spec values.csv]]
    set corners {tt slow_cold fast_hot}
    set lines {}
    foreach entry $limits {
        lassign $entry row limit stretch unit
        if {$stretch} {
            set limit "$limit (stretch)"
        }
        set shown 0
        foreach netlist {schematic layout extracted} {
            set cells [lmap corner $corners {cell $values $row $netlist $corner}]
            if {[join $cells ""] eq ""} {
                continue
            }
            if {[dict exists $benches $row] && [dict get $benches $row] eq "model"} {
                set label model
            } elseif {$netlist eq "schematic"} {
                set label $view
            } else {
                set label extracted
            }
            lappend lines [list $row $limit $unit $label {*}$cells]
            set shown 1
        }
        if {!$shown} {
            lappend lines [list $row $limit $unit]
        }
    }
    return $lines
}

# The lines of every run, grouped by row in the order first met. A row that no
# run gave a value shows so.
proc merge {sources} {
    set order {}
    set grouped [dict create]
    foreach {config spec view} $sources {
        foreach line [rows $config $spec $view] {
            set row [lindex $line 0]
            if {$row ni $order} {
                lappend order $row
                dict set grouped $row {}
            }
            dict lappend grouped $row $line
        }
    }
    set merged {}
    foreach row $order {
        set found [lmap line [dict get $grouped $row] {
            if {[llength $line] == 3} continue
            set line
        }]
        if {[llength $found]} {
            lappend merged {*}$found
        } else {
            lappend merged [list {*}[lindex [dict get $grouped $row] 0] none "no value" "" ""]
        }
    }
    return $merged
}

proc markdown {lines} {
    set table "| row | limit | unit | view | tt | slow_cold | fast_hot |\n"
    append table "|---|---|---|---|---|---|---|\n"
    foreach line $lines {
        append table "| [join $line { | }] |\n"
    }
    return $table
}

proc restructured {lines} {
    set table "\n.. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 {row limit unit view tt slow_cold fast_hot}] {
        set first 1
        foreach field $line {
            set bullet [expr {$first ? "   * -" : "     -"}]
            append table [string trimright "$bullet $field"] \n
            set first 0
        }
    }
    append table "\n"
    return $table
}

proc main {format path run sources} {
    set lines [merge $sources]

    switch -- $format {
        markdown {
            set begin "<!-- RESULTS: written by tools/results.tcl -->"
            set end "<!-- END OF RESULTS -->"
            set table [markdown $lines]
            append table "\nFrom $run.\n\n"
        }
        rst {
            set begin ".. RESULTS: written by tools/results.tcl"
            set end ".. END OF RESULTS"
            set table [restructured $lines]
            append table "From $run.\n\n"
        }
        default {
            fail "no format '$format', only markdown or rst"
        }
    }

    measure::write_between $path $begin $end $table
}

if {[llength $argv] < 6 || [llength $argv] % 3 != 0} {
    puts stderr "usage: tclsh results.tcl markdown|rst FILE RUN CONFIG SPEC_FOLDER VIEW ?CONFIG SPEC_FOLDER VIEW ...?"
    exit 2
}
if {[catch {main [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
    fail $message
}
