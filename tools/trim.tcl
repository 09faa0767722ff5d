# Trim search for one mismatch sample: the threshold bench is run once with each
# of the eight codes, and the code whose trip lies nearest the nominal is kept.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# DECK
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [measure::environment SIGNOFF_DIR]
lassign [measure::split_deck [file join $root bench threshold.sp]] netlist control
if {![regexp {wrdata threshold\.dat} $control]} {
    measure::fail "the control block of bench/threshold.sp writes no threshold.dat"
}

set deck "* trim search\n"
append deck ".include [measure::environment SIGNOFF_HEADER]\n"
append deck ".include [measure::environment SIGNOFF_NETLIST]\n"
append deck $netlist\n
append deck ".param vdd=[measure::environment SIGNOFF_VDD]\n"
append deck ".control\n"
for {set code 0} {$code < 8} {incr code} {
    foreach bit {0 1 2} {
        append deck "alterparam trim_bit$bit = [expr {($code >> $bit) & 1}]\n"
    }
    append deck "reset\n"
    append deck [string map [list threshold.dat threshold_code$code.dat] $control]\n
    append deck "destroy all\n"
}
append deck ".endc\n.end\n"

set path [file join $folder trim.sp]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# RUN
set log [file join $folder trim.log]
cd $folder
if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
    measure::fail "ngspice failed on the trim deck: $message; see $log"
}
set text [measure::read_file $log]
if {[regexp -line {^(Error|.*[Tt]imestep too small|.*Transient op started).*$} $text line]} {
    measure::fail "ngspice: $line; see $log"
}

# MEASURE
set params [measure::read_params $path]
set vdd [measure::param $params vdd]
set nominal [measure::param $params nominal_trip]
set rest_end [measure::param $params ramp_start]
set trips {}
for {set code 0} {$code < 8} {incr code} {
    set table [measure::read_table [file join $folder threshold_code$code.dat]]
    set times [measure::column $table time]
    set difference [lmap o [measure::column $table out] r [measure::column $table vref] {expr {$o - $r}}]
    set trip [measure::trip_level $times $difference [measure::column $table data] [expr {$vdd / 2.0}] $rest_end]
    lappend trips $trip
    puts [format "trip_code%d_mv = %.6g" $code [expr {1e3 * $trip}]]
}
set best [measure::nearest $trips $nominal]
puts [format "best_code = %d" $best]
puts [format "error_mv = %.6g" [expr {1e3 * ([lindex $trips $best] - $nominal)}]]
