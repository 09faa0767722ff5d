proc fail {message} {
    puts stderr "detector points: $message"
    exit 1
}

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh detector_points.tcl MODEL_RUN_FOLDER TABLE"
    exit 2
}
lassign $argv folder table

# Transistor steps at the two powers that the model bench runs
if {[catch {
    set figures [measure::printed [measure::read_file [file join $folder command.log]]]
    set parameters [measure::read_parameters [file join $folder model.params]]
} message]} {
    fail $message
}
foreach name {detector_step_mv detector_step_low_mv detector_power_low_dbm} {
    if {![dict exists $figures $name]} {
        fail "the model bench printed no $name"
    }
}
foreach name {detector_power_dbm detector_step_v detector_exponent} {
    if {![dict exists $parameters $name]} {
        fail "the model's parameters hold no $name"
    }
}
set measured [dict create \
    [dict get $parameters detector_power_dbm] [expr {abs([dict get $figures detector_step_mv])}] \
    [dict get $figures detector_power_low_dbm] [expr {abs([dict get $figures detector_step_low_mv])}]]

# The model's law over the bit-error sweep and beyond
set channel [open $table w]
puts $channel "# Written by model/bench/detector_points.tcl from $folder"
puts $channel "power_dbm step_mv model_mv"
for {set power -70} {$power <= -40} {incr power} {
    set law [expr {1e3 * abs([dict get $parameters detector_step_v])
        * pow(10.0, ($power - [dict get $parameters detector_power_dbm]) / 10.0 * [dict get $parameters detector_exponent])}]
    set step -
    dict for {at value} $measured {
        if {abs($at - $power) < 1e-9} {
            set step [format %.5g $value]
        }
    }
    puts $channel [format "%d %s %.5g" $power $step $law]
}
close $channel
