proc fail {message} {
    puts stderr "parameters: $message"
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

# Scale and unit a parameter is shown in, by the ending of its name
proc shown {name value} {
    foreach {ending scale unit} {
        _dbm 1 dBm _v 1e3 mV _hz 1e-3 kHz _s 1e6 us _v_rthz 1e9 nV/rtHz
    } {
        if {[string match *$ending $name]} {
            set best [list $scale $unit]
        }
    }
    if {![info exists best]} {
        return [list [format %.4g $value] [expr {$name eq "amplifier_gain" ? "V/V" : "1"}]]
    }
    lassign $best scale unit
    if {$name eq "amplifier_low_hz"} {
        lassign {1 Hz} scale unit
    }
    return [list [format %.4g [expr {$value * $scale}]] $unit]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh parameters.tcl MODEL_SPEC_FOLDER FILE RUN"
    exit 2
}
lassign $argv spec path run
set corners {tt slow_cold fast_hot}

# The model's parameter file of each corner's run
set names {}
foreach corner $corners {
    set values [dict create]
    foreach line [split [read_file [file join $spec $corner model.params]] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            fail "$corner: unreadable line '$line'"
        }
        dict set values $name $value
        if {$name ni $names} {
            lappend names $name
        }
    }
    dict set table $corner $values
}

set text "\n.. list-table::\n   :header-rows: 1\n\n"
foreach field {parameter unit tt slow_cold fast_hot} {
    append text [expr {$field eq "parameter" ? "   * - " : "     - "}] $field \n
}
foreach name $names {
    set cells {}
    foreach corner $corners {
        if {![dict exists $table $corner $name]} {
            fail "$corner has no $name"
        }
        lassign [shown $name [dict get $table $corner $name]] number unit
        lappend cells $number
    }
    append text "   * - ``$name``\n     - $unit\n"
    foreach cell $cells {
        append text "     - $cell\n"
    }
}
append text "\nFrom $run.\n\n"

set document [read_file $path]
set begin ".. PARAMETERS: written by tools/parameters.tcl"
set end ".. END OF PARAMETERS"
set first [string first $begin $document]
set last [string first $end $document]
if {$first < 0 || $last < $first} {
    fail "$path has no PARAMETERS markers"
}
set document "[string range $document 0 [expr {$first + [string length $begin] - 1}]]\n$text[string range $document $last end]"
set channel [open $path w]
puts -nonewline $channel $document
close $channel
