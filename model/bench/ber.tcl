source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools measure.tcl]

namespace eval ber {
    # One seed a power, so that a point can be rerun alone
    variable first_power -60
    variable last_power -44
    variable first_seed 101

    # The trip ends reuse the sweep's seeds, so their nominal case repeats
    # those points of the sweep.
    variable end_powers {-50 -52}

    # Far enough below the sensitivity that the detector's step is nothing
    variable quiet_power -200
    variable edge_seed 301

    variable untrimmed_code 4
    variable trip_names {comparator_rise_v comparator_fall_v}
}

proc ber::fail {message} {
    return -code error -errorcode {BER} "ber: $message"
}

proc ber::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "$what '$value' is not a finite number"
        }
    }
    return $values
}

# TRIPS

# A parameter file's text with both comparator trips moved by shift volts, every
# other line as it was
proc ber::shift_trips {text shift} {
    variable trip_names
    numbers shift $shift
    set seen {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value] && $name in $trip_names} {
            if {$name in $seen} {
                fail "$name is given twice"
            }
            numbers $name $value
            lappend seen $name
            set line [format "%s %.9g" $name [expr {$value + $shift}]]
        }
        lappend lines $line
    }
    foreach name $trip_names {
        if {$name ni $seen} {
            fail "the parameters give no $name"
        }
    }
    return [join $lines \n]
}

# The code whose trip, moved by the part's error, lies nearest the untrimmed
# code's, and the error that it leaves. Trips and error share one unit.
proc ber::best_code {trips error untrimmed} {
    if {[llength $trips] < 2} {
        fail "a trim table needs at least two codes, not [llength $trips]"
    }
    numbers "trim trip" $trips
    numbers error $error
    if {![string is integer -strict $untrimmed] || $untrimmed < 0 || $untrimmed >= [llength $trips]} {
        fail "untrimmed code '$untrimmed' is not in a table of [llength $trips] codes"
    }
    set nominal [lindex $trips $untrimmed]
    set code [measure::nearest [lmap trip $trips {expr {$trip + $error}}] $nominal]
    return [list $code [expr {[lindex $trips $code] + $error - $nominal}]]
}

proc ber::code_name {code} {
    format %03b $code
}

proc ber::check_ends {ends} {
    numbers "trip end" $ends
    if {[llength $ends] != 2 || !([lindex $ends 0] < 0 && [lindex $ends 1] > 0)} {
        fail "the trip ends must be two errors, one below zero and one above, not '$ends'"
    }
}

# Name, code and trip shift of each trip-end case
proc ber::end_cases {ends trips} {
    variable untrimmed_code
    check_ends $ends
    set cases [list [list nominal $untrimmed_code 0.0]]
    foreach end $ends side {low high} {
        lappend cases [list ${side}_untrimmed $untrimmed_code $end]
        lappend cases [list ${side}_trimmed {*}[best_code $trips $end $untrimmed_code]]
    }
    return $cases
}

# Part, code and trip shift of each quiet run: every code, on a nominal part
# and on one at each end
proc ber::edge_cases {ends trips} {
    variable untrimmed_code
    check_ends $ends

    # table check
    best_code $trips 0.0 $untrimmed_code
    set nominal [lindex $trips $untrimmed_code]
    set cases {}
    foreach part {nominal low high} error [list 0.0 {*}$ends] {
        for {set code 0} {$code < [llength $trips]} {incr code} {
            lappend cases [list $part $code [expr {$error + [lindex $trips $code] - $nominal}]]
        }
    }
    return $cases
}

# RUNS

# Writes the parameters with the trips moved by shift millivolts as name.params
# in folder, and runs the model on them.
proc ber::run_shifted {command text folder name shift options} {
    set path [file join $folder $name.params]
    set channel [open $path w]
    puts -nonewline $channel [shift_trips $text [expr {1e-3 * $shift}]]
    close $channel
    set result [model::run $command $path $options]
    return [list $path $result]
}

proc ber::trips_mv {path} {
    set parameters [measure::read_parameters $path]
    lmap name {comparator_rise_v comparator_fall_v} {
        expr {1e3 * [dict get $parameters $name]}
    }
}

proc ber::write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

proc ber::sweep_seed {power} {
    variable first_power
    variable first_seed
    expr {$first_seed + $power - $first_power}
}

proc ber::sweep {command parameters frames table} {
    variable first_power
    variable last_power
    set rows {}
    for {set power $first_power} {$power <= $last_power} {incr power} {
        set seed [sweep_seed $power]
        set result [model::run $command $parameters [list power_dbm $power frames $frames seed $seed noise 1]]
        set bits [dict get $result bits]
        set errors [dict get $result bit_errors]
        set rate [expr {double($errors) / $bits}]
        lappend rows [format "%d %d %d %d %.6e" $power $seed $bits $errors $rate]
        puts [format "%4d dBm  seed %3d  %6d bits  %5d errors  %.3e" $power $seed $bits $errors $rate]
    }
    write_table $table "# Written by model/bench/ber.tcl from $parameters, $frames frames a power, noise on\npower_dbm seed bits errors ber" $rows
}

proc ber::ends {command parameters folder frames table ends trips} {
    variable end_powers
    set text [measure::read_file $parameters]
    set rows {}
    foreach power $end_powers {
        set seed [sweep_seed $power]
        foreach case [end_cases $ends $trips] {
            lassign $case name code shift
            lassign [run_shifted $command $text $folder $name $shift \
                [list power_dbm $power frames $frames seed $seed noise 1]] path result
            lassign [trips_mv $path] rise fall
            set bits [dict get $result bits]
            set errors [dict get $result bit_errors]
            lappend rows [format "%d %s %s %.4f %.4f %.4f %d %d %d %d" $power \
                $name [code_name $code] $shift $rise $fall $seed $bits $errors [dict get $result rising_edges]]
            puts [format "%4d dBm  %-16s code %s  shift %+7.3f mV  trips %6.3f %6.3f mV  seed %3d  %6d bits  %5d errors" \
                $power $name [code_name $code] $shift $rise $fall $seed $bits $errors]
        }
    }
    write_table $table "# Written by model/bench/ber.tcl from $parameters, $frames frames a case, noise on\npower_dbm case code shift_mv rise_mv fall_mv seed bits errors rising_edges" $rows
}

proc ber::edges {command parameters folder frames table ends trips} {
    variable quiet_power
    variable edge_seed
    set text [measure::read_file $parameters]
    set rows {}
    foreach case [edge_cases $ends $trips] {
        lassign $case part code shift
        lassign [run_shifted $command $text $folder quiet_${part}_[code_name $code] $shift \
            [list power_dbm $quiet_power frames $frames seed $edge_seed noise 1]] path result
        lassign [trips_mv $path] rise fall
        set edges [dict get $result rising_edges]
        set listen [dict get $result listen_s]
        lappend rows [format "%s %s %.4f %.4f %.4f %d %.6g %d" \
            $part [code_name $code] $shift $rise $fall $edge_seed $listen $edges]
        puts [format "%-8s code %s  shift %+7.3f mV  trips %6.3f %6.3f mV  %5d edges in %.4g s" \
            $part [code_name $code] $shift $rise $fall $edges $listen]
    }
    write_table $table "# Written by model/bench/ber.tcl from $parameters, no carrier ($quiet_power dBm), $frames frames a run, noise on\npart code shift_mv rise_mv fall_mv seed listen_s rising_edges" $rows
}

# COMMAND LINE

proc ber::main {arguments} {
    set usage "usage: tclsh ber.tcl sweep MODEL_PARAMETERS FOLDER FRAMES TABLE
       tclsh ber.tcl ends|edges MODEL_PARAMETERS FOLDER FRAMES TABLE TRIP_ENDS_MV TRIM_TRIPS_MV"
    lassign $arguments action parameters folder frames table ends trips
    if {!(($action eq "sweep" && [llength $arguments] == 5)
            || ($action in {ends edges} && [llength $arguments] == 7))} {
        puts stderr $usage
        exit 2
    }
    if {![string is integer -strict $frames] || $frames < 1} {
        fail "frames '$frames' is not a positive count"
    }
    if {![file readable $parameters]} {
        fail "no model parameters $parameters"
    }
    switch -- $action {
        ends {end_cases $ends $trips}
        edges {edge_cases $ends $trips}
    }
    file mkdir $folder [file dirname $table]
    set command [model::build verilator [file join $folder verilator]]
    switch -- $action {
        sweep {sweep $command $parameters $frames $table}
        ends {ends $command $parameters $folder $frames $table $ends $trips}
        edges {edges $command $parameters $folder $frames $table $ends $trips}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ber::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
