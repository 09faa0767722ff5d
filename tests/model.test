package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model bench model.tcl]
set cases [file join $here cases model]
set builds [file join $here .. build model_tests]
set simulators {verilator icarus}

# BUILDS
# Each simulator builds once for the whole file. A build that fails is kept as
# its message, so that every test that needs it fails with that message.
set commands [dict create]
foreach simulator $simulators {
    if {[catch {model::build $simulator [file join $builds $simulator]} result]} {
        dict set commands $simulator [list failed $result]
    } else {
        dict set commands $simulator [list built $result]
    }
}

proc simulate {simulator case args} {
    lassign [dict get $::commands $simulator] status command
    if {$status ne "built"} {
        error $command
    }
    return [model::run $command [file join $::cases $case.params] $args]
}

proc figure {simulator case name args} {
    return [dict get [simulate $simulator $case {*}$args] $name]
}

proc parameters {case} {
    set channel [open [file join $::cases $case.params] r]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2 && [string index $line 0] ne "#"} {
            dict set values {*}$line
        }
    }
    close $channel
    return $values
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# KNOWN ANSWERS

set pi [expr {acos(-1.0)}]
set bit_time 8e-6

proc step_height {case power_dbm} {
    set p [parameters $case]
    set ratio [expr {pow(10.0, ($power_dbm - [dict get $p detector_power_dbm]) / 10.0)}]
    return [expr {[dict get $p amplifier_gain] * [dict get $p detector_step_v] \
        * pow($ratio, [dict get $p detector_exponent])}]
}

# The swing window's mean of the step response through the detector's pole, the
# high-pass and the low-pass, over the middle half of the first 1 bit. The
# response is the high-pass constant times the impulse response of three lags.
proc expected_amplitude {case power_dbm} {
    set p [parameters $case]
    set constants [lmap name {detector_pole_hz amplifier_low_hz amplifier_high_hz} {
        expr {1.0 / (2.0 * $::pi * [dict get $p $name])}
    }]
    set from [expr {0.25 * $::bit_time}]
    set to [expr {0.75 * $::bit_time}]
    set sum 0.0
    foreach tau $constants {
        set product 1.0
        foreach other $constants {
            if {$other != $tau} {
                set product [expr {$product * ($tau - $other)}]
            }
        }
        set sum [expr {$sum + $tau * $tau * (exp(-$from / $tau) - exp(-$to / $tau)) / $product}]
    }
    return [expr {[step_height $case $power_dbm] * [lindex $constants 1] * $sum / ($to - $from)}]
}

# Standard deviation of the swing of noise alone: the one-sided density through
# the chain's three poles, weighted by the window difference of the swing, and
# integrated in log frequency up to the Nyquist frequency of the 10 ns step.
proc expected_noise_swing {case} {
    set p [parameters $case]
    set density [expr {[dict get $p noise_density_v_rthz] * [dict get $p amplifier_gain]}]
    set pole [dict get $p detector_pole_hz]
    set low [dict get $p amplifier_low_hz]
    set high [dict get $p amplifier_high_hz]
    set points 4000
    set first [expr {log(1.0)}]
    set last [expr {log(50e6)}]
    set sum 0.0
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {exp($first + ($last - $first) * $i / $points)}]
        set w [expr {2.0 * $::pi * $f}]
        set on [expr {sin($w * 0.25 * $::bit_time) / ($w * 0.25 * $::bit_time)}]
        set idle [expr {sin($w * 0.5 * $::bit_time) / ($w * 0.5 * $::bit_time)}]
        set window [expr {$on * $on + $idle * $idle - 2.0 * $on * $idle * cos($w * $::bit_time)}]
        set gain [expr {1.0 / (1.0 + pow($f / $pole, 2)) * pow($f / $low, 2) / (1.0 + pow($f / $low, 2)) \
            / (1.0 + pow($f / $high, 2))}]
        set weight [expr {$i == 0 || $i == $points ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * $density * $density * $gain * $window * $f}]
    }
    return [expr {sqrt($sum * ($last - $first) / $points)}]
}

# EACH SIMULATOR

foreach simulator $simulators {

    test model-clean-$simulator "-50 dBm without noise reads clean, swing by hand ($simulator)" -body {
        set result [simulate $simulator typical power_dbm -50 frames 1 noise 0]
        set error [relative [dict get $result amplitude_v] [expected_amplitude typical -50]]
        list [dict get $result bit_errors] [dict get $result result] [expr {$error < 0.01}]
    } -result {0 PASS 1}

    # 3 dB below the power whose swing reaches the rising trip, out never trips.
    test model-below-trip-$simulator "no start edge loses six bits a frame ($simulator)" -body {
        set p [parameters typical]
        set ratio [expr {[dict get $p comparator_rise_v] / [step_height typical [dict get $p detector_power_dbm]]}]
        set power [expr {[dict get $p detector_power_dbm] \
            + 10.0 * log10($ratio) / [dict get $p detector_exponent] - 3.0}]
        set result [simulate $simulator typical power_dbm $power frames 2 noise 0]
        list [dict get $result bit_errors] [dict get $result bits] [dict get $result result]
    } -result {12 16 FAIL}

    # Data falls 6 us after out does, later than the next bit's sample half a
    # bit after the start's lag, so the 0 bits after 1 bits (bits 2 and 5) read 1.
    test model-long-fall-$simulator "a long fall delay stretches 1 bits ($simulator)" -body {
        figure $simulator long_fall bit_errors power_dbm -50 frames 2 noise 0
    } -result 4

    test model-edges-$simulator "two rising edges a frame without noise ($simulator)" -body {
        set result [simulate $simulator typical power_dbm -50 frames 3 noise 0]
        list [dict get $result rising_edges] [expr {abs([dict get $result listen_s] - 3 * 66e-6) < 1e-12}]
    } -result {6 1}

    test model-edges-quiet-$simulator "no carrier and no noise, no edge ($simulator)" -body {
        figure $simulator typical rising_edges power_dbm -120 frames 3 noise 0
    } -result 0

    test model-exponent-$simulator "the square of the power ratio at -44 dBm ($simulator)" -body {
        set linear [figure $simulator square_law amplitude_v power_dbm -44 noise 0]
        set squared [figure $simulator fourth_power amplitude_v power_dbm -44 noise 0]
        set law [expr {pow(10.0, (-44.0 - -50.0) / 10.0)}]
        list [expr {[relative [expr {$squared / $linear}] $law] < 1e-6}] [expr {$linear > 0}]
    } -result {1 1}

    # BAD INPUT

    test model-missing-name-$simulator "a parameter file without a name ($simulator)" -body {
        simulate $simulator missing_name
    } -returnCodes error -match glob -result {*gives no amplifier_low_hz*}

    test model-garbled-$simulator "a value with a scale suffix ($simulator)" -body {
        simulate $simulator garbled
    } -returnCodes error -match glob -result {*'250k' of amplifier_high_hz is not a number*}

    test model-unknown-name-$simulator "a name the model does not know ($simulator)" -body {
        simulate $simulator unknown_name
    } -returnCodes error -match glob -result {*unknown parameter 'amplifier_offset_v'*}

    test model-missing-file-$simulator "no parameter file ($simulator)" -body {
        simulate $simulator absent
    } -returnCodes error -match glob -result {*cannot open the parameter file*}

    test model-garbled-option-$simulator "a power with a unit ($simulator)" -body {
        simulate $simulator typical power_dbm -50dBm
    } -returnCodes error -match glob -result {*+power_dbm='-50dBm' is not a number*}
}

# BOTH SIMULATORS

test model-simulators-agree {one seed with noise gives the same figures in both} -body {
    set runs [lmap simulator $simulators {
        simulate $simulator typical power_dbm -50 frames 20 seed 1 noise 1
    }]
    lassign $runs first second
    list [expr {[dict get $first bit_errors] == [dict get $second bit_errors]}] \
        [expr {[relative [dict get $second amplitude_v] [dict get $first amplitude_v]] <= 1e-9}] \
        [expr {[relative [dict get $second amplitude_mean_v] [dict get $first amplitude_mean_v]] <= 1e-9}] \
        [dict get $first frames] [dict get $first bits]
} -result {1 1 1 20 160}

test model-seed {another seed draws other noise} -body {
    set first [figure verilator typical amplitude_mean_v power_dbm -50 frames 20 seed 1 noise 1]
    set second [figure verilator typical amplitude_mean_v power_dbm -50 frames 20 seed 2 noise 1]
    expr {$first != $second}
} -result 1

# The same noise crosses a trip 15 mV lower more often
test model-edges-trip {noise edges without a carrier grow as the trips fall} -body {
    set nominal [figure verilator typical rising_edges power_dbm -120 frames 50 seed 3 noise 1]
    set lowered [figure verilator low_trip rising_edges power_dbm -120 frames 50 seed 3 noise 1]
    list [expr {$nominal < $lowered}] [expr {$lowered > 50}]
} -result {1 1}

# The swing of noise alone over 200 seeds, 5 % standard error, within 15 % of
# the integral: a density off by the square root of 2 is caught.
test model-noise-level {the spread of the swing without a carrier} -body {
    set sum 0.0
    set seeds 200
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set swing [figure verilator typical amplitude_v power_dbm -120 frames 1 seed $seed noise 1]
        set sum [expr {$sum + $swing * $swing}]
    }
    set spread [expr {sqrt($sum / $seeds)}]
    expr {[relative $spread [expected_noise_swing typical]] < 0.15}
} -result 1

test model-missing-tool {a simulator that is not on PATH} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $builds nothing]
    array unset ::auto_execs
} -body {
    model::build verilator [file join $builds missing]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -match glob -result {*verilator is not installed*}

test model-failed-step {a failing build step names its log} -body {
    set log [file join $builds failed.log]
    set status [catch {model::step $log [list sh -c {echo syntax error; exit 1}]} message]
    set channel [open $log r]
    set text [string trim [read $channel]]
    close $channel
    list $status [string match "*failed, see $log" $message] $text
} -result {1 1 {syntax error}}

test model-unknown-simulator {only Verilator and Icarus build the model} -body {
    model::build ngspice [file join $builds ngspice]
} -returnCodes error -match glob -result {*no simulator named 'ngspice'*}

cleanupTests
