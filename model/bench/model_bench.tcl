set here [file dirname [file normalize [info script]]]
source [file join $here sensitivity.tcl]
source [file join $here model.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# A missing or unreadable input ends the bench
proc read_file {path} {
    if {[catch {measure::read_file $path} text]} {
        fail $text
    }
    return $text
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the characterisation printed no $name"
    }
    return [dict get $figures $name]
}

if {[catch {measure::environment SIGNOFF_DIR} folder]} {
    fail $folder
}

# CHARACTERISATION
# The transistor runs write params.txt and noise.dat here and print their figures.
if {[catch {exec [info nameofexecutable] [file join $here characterise.tcl] 2>@ stderr} output]} {
    fail "the characterisation failed: $output"
}
puts $output
set characterised [measure::printed $output]
set band_low [figure $characterised band_low_hz]
set band_high [expr {1e3 * [figure $characterised band_high_khz]}]
set transistor_swing [expr {1e-3 * [figure $characterised transistor_swing_mv]}]

if {[catch {measure::read_parameters [file join $folder params.txt]} parameters]} {
    fail $parameters
}

# NOISE
# Output noise of the .noise run integrated over the measured band, and the white
# density at the model's detector noise input that gives the same variance there
if {[catch {
    lassign [sensitivity::read_noise [file join $folder noise.dat]] frequencies densities
    set variance [sensitivity::band_variance $frequencies $densities $band_low $band_high]
    set density [sensitivity::model_noise_density $variance \
        [dict get $parameters amplifier_gain] [dict get $parameters detector_pole_hz] \
        [dict get $parameters amplifier_low_hz] [dict get $parameters amplifier_high_hz] \
        $band_low $band_high]
} message]} {
    fail $message
}
set model_parameters [file join $folder model.params]
set channel [open $model_parameters w]
puts -nonewline $channel [read_file [file join $folder params.txt]]
puts $channel [format "noise_density_v_rthz %.6e" $density]
close $channel

# MODEL
if {[catch {
    set verilator [model::build verilator [file join $folder verilator]]
    set icarus [model::build icarus [file join $folder icarus]]
    set typical [model::run $verilator $model_parameters {power_dbm -50 noise 0}]
    set check [model::run $icarus $model_parameters {power_dbm -50 noise 0}]
} message]} {
    fail $message
}
set swing [dict get $typical amplitude_v]
if {abs([dict get $check amplitude_v] - $swing) > 1e-9 * abs($swing)
        || [dict get $check bit_errors] != [dict get $typical bit_errors]} {
    fail "Verilator and Icarus disagree at -50 dBm: $typical against $check"
}
if {$swing <= 0 || $transistor_swing <= 0} {
    fail "a swing is not positive: model $swing V, transistors $transistor_swing V"
}

# SENSITIVITY
# An estimate, since ngspice devices are silent in transient: noise-free model
# amplitudes over the sweep against the band's noise variance from .noise.
set powers {}
set amplitudes {}
for {set power -70} {$power <= -40} {incr power} {
    if {[catch {model::run $verilator $model_parameters [list power_dbm $power noise 0]} result]} {
        fail $result
    }
    lappend powers $power
    lappend amplitudes [dict get $result amplitude_v]
}
if {[catch {sensitivity::solve $powers $amplitudes $variance 10.0} sensitivity]} {
    fail $sensitivity
}

puts [format "noise_rms_uv = %.6g" [expr {1e6 * sqrt($variance)}]]
puts [format "noise_density_nv_rthz = %.6g" [expr {1e9 * $density}]]
puts [format "model_swing_mv = %.6g" [expr {1e3 * $swing}]]
puts [format "model_bit_errors = %d" [dict get $typical bit_errors]]
puts [format "snr_db = %.6g" [sensitivity::snr_db $swing $variance]]
puts [format "swing_error_db = %.6g" [expr {20.0 * log10($swing / $transistor_swing)}]]
puts [format "sensitivity_dbm = %.6g" $sensitivity]
