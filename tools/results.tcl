# Writes the results table between the RESULTS markers of a Markdown file, from
# the values.csv and report that signoff leaves in its spec folder, and the limits
# of the configuration and the files it includes.

package require csv

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LIMITS
# Each [[spec]] block's name, min, max and stretch flag, in the order written.
proc read_limits {config} {
    set text [read_file $config]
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
    set lines [split [string trim [read_file $path]] \n]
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

proc main {config spec markdown} {
    set limits [read_limits $config]
    set values [read_values [file join $spec values.csv]]
    set corners {tt slow_cold fast_hot}

    set table "| row | limit | unit | view | [join $corners { | }] |\n"
    append table "|---|---|---|---|[string repeat ---| [llength $corners]]\n"
    foreach entry $limits {
        lassign $entry row limit stretch unit
        if {$stretch} {
            set limit "$limit (stretch)"
        }
        set shown 0
        foreach netlist {schematic extracted} {
            set cells [lmap corner $corners {cell $values $row $netlist $corner}]
            if {[join $cells ""] eq ""} {
                continue
            }
            append table "| $row | $limit | $unit | $netlist | [join $cells { | }] |\n"
            set shown 1
        }
        if {!$shown} {
            append table "| $row | $limit | $unit | none | no value |[string repeat { |} [expr {[llength $corners] - 1}]]\n"
        }
    }

    set text [read_file $markdown]
    set begin "<!-- RESULTS: written by tools/results.tcl -->"
    set end "<!-- END OF RESULTS -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "$markdown has no RESULTS markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table[string range $text $last end]"
    set channel [open $markdown w]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh results.tcl CONFIG SPEC_FOLDER MARKDOWN"
    exit 2
}
main {*}$argv
