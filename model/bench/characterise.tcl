source [file join [file dirname [file normalize [info script]]] characterise_measure.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECKS

# A bench deck around the corner's header and cells, in the run folder
proc deck {name} {
    lassign [measure::split_deck [file join $::root bench $name.sp]] netlist control
    set text "* $name\n"
    append text ".include [measure::environment SIGNOFF_HEADER]\n"
    append text ".include [measure::environment SIGNOFF_NETLIST]\n"
    append text $netlist\n
    append text ".param vdd=[measure::environment SIGNOFF_VDD]\n"
    append text ".control\n$control\n.endc\n.end\n"
    write_file [file join $::folder $name.sp] $text
}

# One ngspice run of a deck written by deck. Returns its wall-clock seconds and
# leaves what bash's times printed after it in NAME.times. This ngspice is built
# with OpenMP, so its own rusage gives wall-clock time, and the CPU time comes
# from the shell instead.
proc simulate {name} {
    set log [file join $::folder $name.log]
    set start [clock milliseconds]
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times > "$3"; exit $status}
    if {[catch {exec bash -c $script characterise $name.sp $log $name.times} message]} {
        measure::fail "ngspice failed on $name.sp: $message; see $log"
    }
    characterise::check_log $log
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc show {name value} {
    puts [format "%s = %.6g" $name $value]
}

# RUNS
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set folder [measure::environment SIGNOFF_DIR]
set celsius [measure::environment SIGNOFF_TEMP]
set corner [measure::environment SIGNOFF_CORNER]
cd $folder

if {[catch {
    deck model_leaves
    set leaves_seconds [simulate model_leaves]
    set figures [characterise::leaves $folder $celsius]

    deck model_reference
    set reference_seconds [simulate model_reference]
    set reference [characterise::reference $folder]
    set cpu [characterise::child_seconds [measure::read_file model_reference.times]]

    deck model_conversion
    set conversion_seconds [simulate model_conversion]
    set conversion [characterise::conversion $folder]

    dict set figures detector_power_dbm [dict get $reference power_dbm]
    dict set figures detector_step_v [dict get $reference step_v]
    dict set figures detector_step_low_v [dict get $conversion step_v]
    dict set figures detector_exponent [characterise::exponent \
        [dict get $reference step_v] [dict get $reference power_dbm] \
        [dict get $conversion step_v] [dict get $conversion power_dbm]]
    dict set figures transistor_swing_v [dict get $reference swing_v]
    characterise::check_plausible $figures
    characterise::write_params [file join $folder params.txt] $figures [list \
        "Denvo model parameters at $corner, [measure::environment SIGNOFF_VDD] V and $celsius C, from model/bench/characterise.tcl" \
        "noise_density_v_rthz is added from noise.dat"]
} message]} {
    puts stderr $message
    exit 1
}

# FIGURES
dict with figures {}
show detector_step_mv [expr {1e3 * $detector_step_v}]
show detector_step_low_mv [expr {1e3 * $detector_step_low_v}]
show detector_power_low_dbm [dict get $conversion power_dbm]
show detector_exponent $detector_exponent
show detector_pole_khz [expr {1e-3 * $detector_pole_hz}]
show amplifier_gain $amplifier_gain
show amplifier_gain_db $amplifier_gain_db
show amplifier_low_hz $amplifier_low_hz
show amplifier_high_khz [expr {1e-3 * $amplifier_high_hz}]
show band_gain_db $band_gain_db
show band_low_hz $band_low_hz
show band_high_khz [expr {1e-3 * $band_high_hz}]
show cascade_low_hz $cascade_low_hz
show cascade_high_khz [expr {1e-3 * $cascade_high_hz}]
show rest_mv [expr {1e3 * $amplifier_rest_v}]
show top_mv [expr {1e3 * $amplifier_top_v}]
show bottom_mv [expr {1e3 * $amplifier_bottom_v}]
show rise_trip_mv [expr {1e3 * $comparator_rise_v}]
show fall_trip_mv [expr {1e3 * $comparator_fall_v}]
show rise_delay_us [expr {1e6 * $comparator_rise_delay_s}]
show fall_delay_us [expr {1e6 * $comparator_fall_delay_s}]
show rppd_noise_ratio $rppd_noise_ratio
show transistor_swing_mv [expr {1e3 * $transistor_swing_v}]
show reference_cpu_s $cpu
show leaves_s $leaves_seconds
show reference_s $reference_seconds
show conversion_s $conversion_seconds
