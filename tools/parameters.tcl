proc fail {message} {
    puts stderr "parameters: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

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
    if {[catch {measure::read_parameters [file join $spec $corner model.params]} values]} {
        fail "$corner: $values"
    }
    foreach name [dict keys $values] {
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

if {[catch {measure::write_between $path ".. PARAMETERS: written by tools/parameters.tcl" \
        ".. END OF PARAMETERS" $text} message]} {
    fail $message
}
