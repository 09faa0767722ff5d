source [file join [file dirname [file normalize [info script]]] model.tcl]

proc fail {message} {
    puts stderr "ber: $message"
    exit 1
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh ber.tcl MODEL_PARAMETERS FOLDER FRAMES TABLE"
    exit 2
}
lassign $argv parameters folder frames table
if {![string is integer -strict $frames] || $frames < 1} {
    fail "frames '$frames' is not a positive count"
}

# One seed a power, so that a point can be rerun alone
set first_power -60
set last_power -44
set first_seed 101

if {[catch {model::build verilator [file join $folder verilator]} command]} {
    fail $command
}

set rows {}
for {set power $first_power} {$power <= $last_power} {incr power} {
    set seed [expr {$first_seed + $power - $first_power}]
    if {[catch {model::run $command $parameters [list power_dbm $power frames $frames seed $seed noise 1]} result]} {
        fail $result
    }
    set bits [dict get $result bits]
    set errors [dict get $result bit_errors]
    lappend rows [list $power $seed $bits $errors [expr {double($errors) / $bits}]]
    puts [format "%4d dBm  seed %3d  %6d bits  %5d errors  %.3e" $power $seed $bits $errors [expr {double($errors) / $bits}]]
}

set channel [open $table w]
puts $channel "# Written by tools/ber.tcl from $parameters, $frames frames a power, noise on"
puts $channel "power_dbm seed bits errors ber"
foreach row $rows {
    puts $channel [format "%d %d %d %d %.6e" {*}$row]
}
close $channel
