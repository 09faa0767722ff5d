package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model bench characterise_measure.tcl]
set cases [file join $here cases characterise]

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

customMatch near {apply {{expected actual} {
    foreach {key value tolerance} $expected {
        if {![dict exists $actual $key] || abs([dict get $actual $key] - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# LOGS

test log-clean {a clean log passes} -body {
    characterise::check_log [file join [case leaves_clean] model_leaves.log]
} -result {}

test log-fallback {a transient operating point fails the run} -body {
    characterise::leaves [case leaves_fallback] 27
} -returnCodes error -match glob -result {*fell back to a transient one*}

test log-error {an ngspice error fails the run} -setup {
    set path [makeFile "Circuit: case\nError: no such vector output\nNote: Simulation executed from .control section\n" error.log]
} -body {
    characterise::check_log $path
} -cleanup {
    removeFile error.log
} -returnCodes error -match glob -result {*Error: no such vector output*}

test log-stall {a stalled time step fails the run} -setup {
    set path [makeFile "Circuit: case\ndoAnalyses: TRAN:  Timestep too small; time = 1.9e-05\n" stall.log]
} -body {
    characterise::check_log $path
} -cleanup {
    removeFile stall.log
} -returnCodes error -match glob -result {*Timestep too small*}

test log-missing {no log at all} -body {
    characterise::check_log [file join [case leaves_clean] nothing.log]
} -returnCodes error -match glob -result {*no simulator log*}

test cpu-seconds {children's user and system time from bash's times} -body {
    near [characterise::child_seconds "0m0.001s 0m0.000s\n12m3.250s 0m0.480s\n"] 723.73 1e-9
} -result 1

test cpu-garbled {a time that is not one} -body {
    characterise::child_seconds "0m0.001s 0m0.000s\n12m3.25 0m0.480s\n"
} -returnCodes error -match glob -result {*'12m3.25' is not a time*}

test cpu-short {only the shell's own line} -body {
    characterise::child_seconds "0m0.001s 0m0.000s\n"
} -returnCodes error -match glob -result {*not 2*}

# BAND

proc complex_bandpass {gain low high f} {
    # gain (j f / low) / (1 + j f / low) / (1 + j f / high)
    set x [expr {$f / $low}]
    lassign [measure::complex_div [list 0.0 $x] [list 1.0 $x]] re im
    lassign [measure::complex_div [list [expr {$gain * $re}] [expr {$gain * $im}]] \
        [list 1.0 [expr {$f / $high}]]] re im
    list $re $im
}

proc complex_sweep {gain low high} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {0.01 * pow(10.0, $i / 40.0)}]
        lassign [complex_bandpass $gain $low $high $f] re im
        lappend frequencies $f
        lappend real $re
        lappend imaginary $im
    }
    list $frequencies $real $imaginary
}

# The -3 dB points of a band-pass of first order each side, by a quadratic in f^2
proc exact_edges {low high} {
    set s [expr {$low * $low + $high * $high}]
    set root [expr {sqrt($s * $s + 4.0 * $low * $low * $high * $high)}]
    list [expr {sqrt(0.5 * ($root - $s) + 0.0)}] [expr {sqrt(0.5 * ($s + $root))}]
}

test band-inverting {an inverting band-pass gives a negative gain and its edges} -body {
    lassign [complex_sweep -50.0 100.0 300e3] frequencies real imaginary
    set result [characterise::signed_band $frequencies $real $imaginary]
    lassign [exact_edges 100.0 300e3] low high
    list [near [dict get $result gain] -50.0 0.05] \
        [near [dict get $result f_low] $low [expr {0.005 * $low}]] \
        [near [dict get $result f_high] $high [expr {0.005 * $high}]]
} -result {1 1 1}

test band-in-phase {the same band not inverted gives a positive gain} -body {
    lassign [complex_sweep 50.0 100.0 300e3] frequencies real imaginary
    near [dict get [characterise::signed_band $frequencies $real $imaginary] gain] 50.0 0.05
} -result 1

test band-quadrature {a peak at 90 degrees has no sign} -body {
    lassign [complex_sweep 50.0 100.0 300e3] frequencies real imaginary
    characterise::signed_band $frequencies [lmap im $imaginary {expr {-$im}}] $real
} -returnCodes error -match glob -result {*neither in phase nor inverted*}

test edge-single-pole {the edge of a single pole within 0.5 %} -body {
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 360} {incr i} {
        set f [expr {10.0 * pow(10.0, $i / 40.0)}]
        lappend frequencies $f
        lappend gains [expr {1.0 / sqrt(1.0 + ($f / 450e3) ** 2)}]
    }
    near [characterise::upper_edge $frequencies $gains] 450e3 2250
} -result 1

test edge-first-crossing {a response that dips below -3 dB and recovers gives its first crossing} -body {
    near [characterise::upper_edge {1e3 1e4 1e5 1e6 1e7 1e8} {1.0 1.0 1.0 0.25 0.9 0.3}] 177827.9 0.1
} -result 1

test edge-open {a sweep that never leaves the pole's band} -body {
    characterise::upper_edge {1e3 1e4 1e5} {1.0 0.95 0.8}
} -returnCodes error -match glob -result {*never falls 3 dB*}

test edge-from-low-level {a later peak above the low-frequency level does not move the edge} -body {
    near [characterise::upper_edge {1e3 1e4 1e5 1e6 1e7} {1.0 1.0 0.5 0.4 1.5}] 31622.8 0.5
} -result 1

test edge-negative {a gain that is no magnitude} -body {
    characterise::upper_edge {1e3 1e4 1e5} {1.0 -0.5 0.1}
} -returnCodes error -match glob -result {*not a magnitude*}

test cascade-two-poles {two equal poles put the upper edge at 0.644 of the pole} -body {
    set frequencies {}
    for {set i 0} {$i <= 480} {incr i} {
        lappend frequencies [expr {0.1 * pow(10.0, $i / 60.0)}]
    }
    set result [measure::band $frequencies \
        [characterise::first_order_cascade -50.0 10.0 300e3 300e3 $frequencies]]
    list [near [dict get $result f_high] [expr {300e3 * sqrt(sqrt(2.0) - 1.0)}] 600] \
        [near [dict get $result f_low] 10.0 0.05] [near [dict get $result gain_db] 33.98 0.01]
} -result {1 1 1}

# NOISE

test noise-thermal {a resistor with its thermal noise gives 1} -body {
    set r 23.5e3
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    near [characterise::thermal_ratio [expr {sqrt($kt4 * $r)}] [expr {sqrt($kt4 / $r)}] 27] 1.0 1e-9
} -result 1

test noise-temperature {the same densities read at 70 C are too low for that temperature} -body {
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    near [characterise::thermal_ratio [expr {sqrt($kt4 * 1e3)}] [expr {sqrt($kt4 / 1e3)}] 70] \
        [expr {300.15 / 343.15}] 1e-9
} -result 1

test noise-silent {a silent resistor gives 0} -body {
    characterise::thermal_ratio 0.0 0.0 27
} -result 0.0

test farthest-both-orders {the value farthest from 1, whichever comes first} -body {
    list [characterise::farthest {1.0 0.5 1.2} 1.0] [characterise::farthest {1.2 1.0 0.5} 1.0] \
        [characterise::farthest {1.0 1.6 0.5} 1.0] [characterise::farthest {0.5 1.6 1.0} 1.0]
} -result {0.5 0.5 1.6 1.6}

# DETECTOR

test step-late-window {the late mean less the idle mean, with a ripple that averages out} -body {
    set times {0 1e-6 2e-6 3e-6 3.5e-6 4e-6 4.5e-6 5e-6 5.5e-6 6e-6}
    set values {-10e-3 -10e-3 -10.5e-3 -10.5e-3 -10.4e-3 -10.5e-3 -10.6e-3 -10.5e-3 -10.4e-3 -10.5e-3}
    near [characterise::late_step $times $values 1e-6 1e-6 3e-6 5e-6] -0.5e-3 1e-12
} -result 1

test step-outside {a window past the end of the record} -body {
    characterise::late_step {0 1e-6 2e-6} {0 0 -1e-3} 1e-6 1e-6 3e-6 5e-6
} -returnCodes error -match glob -result {*outside the record*}

test step-empty-window {a window that ends before it starts} -body {
    characterise::late_step {0 1e-6 2e-6} {0 0 -1e-3} 1e-6 1e-6 5e-6 3e-6
} -returnCodes error -match glob -result {*no late window*}

test exponent-square-law {four times the step for four times the power} -body {
    set low [expr {-50.0 - 10.0 * log10(4.0)}]
    list [near [characterise::exponent -0.4e-3 -50.0 -0.1e-3 $low] 1.0 1e-9] \
        [near [characterise::exponent -0.1e-3 $low -0.4e-3 -50.0] 1.0 1e-9]
} -result {1 1}

test exponent-linear {twice the step for four times the power} -body {
    near [characterise::exponent -0.2e-3 -50.0 -0.1e-3 [expr {-50.0 - 10.0 * log10(4.0)}]] 0.5 1e-9
} -result 1

test exponent-sign {steps of opposite sign} -body {
    characterise::exponent -0.4e-3 -50.0 0.1e-3 -56.0
} -returnCodes error -match glob -result {*opposite sign*}

test exponent-one-power {two steps at one power} -body {
    characterise::exponent -0.4e-3 -50.0 -0.1e-3 -50.0
} -returnCodes error -match glob -result {*both steps*}

# COMPARATOR

test trips-swapped {data that rises low and falls high has its trips in the wrong order} -body {
    set times {0 1 2 3 4 5 6}
    set difference {0 0.01 0.02 0.03 0.04 0.05 0.06}
    set data {0 1.2 1.2 1.2 1.2 0 0}
    characterise::trips $times $difference $data 0.6 0 6
} -returnCodes error -match glob -result {*not below the rising trip*}

test trips-never {data that never rises in the window} -body {
    characterise::trips {0 1 2 3} {0 0.01 0.02 0.01} {0 0 0 0} 0.6 0 3
} -returnCodes error -match glob -result {*never rises*}

test delays-early {data that rises before in reaches the trip} -body {
    set times {0 1 2 3 4}
    set difference {0 0.01 0.03 0.01 0}
    set data {0 1.2 1.2 0 0}
    characterise::delays $times $difference $data 0.6 0.02 0.015 0 4
} -returnCodes error -match glob -result {*comes before*}

test extremes-both {the lowest and the highest value} -body {
    characterise::extremes {0 1 2 3 4} {0.1 0.7 -0.3 0.2 0.4} 0 4
} -result {bottom -0.3 top 0.7}

# RUNS

test leaves-clean {every leaves figure from hand tables} -body {
    characterise::leaves [case leaves_clean] 27
} -match near -result {
    amplifier_gain -50.0 1e-9
    amplifier_gain_db 33.9794 1e-4
    amplifier_low_hz 316.228 1e-3
    amplifier_high_hz 316227.8 0.1
    detector_pole_hz 177827.9 0.1
    band_low_hz 316.228 1e-3
    band_high_hz 31622.8 0.1
    rppd_noise_ratio 1.0 1e-5
    amplifier_rest_v 1e-3 1e-9
    amplifier_top_v 0.701 1e-9
    amplifier_bottom_v -0.299 1e-9
    comparator_rise_v 21e-3 1e-9
    comparator_fall_v 15e-3 1e-9
    comparator_rise_delay_s 1.166667e-6 1e-12
    comparator_fall_delay_s 1.183333e-6 1e-12
}

test leaves-garbled {a sweep with a field that is no number} -body {
    characterise::leaves [case leaves_garbled] 27
} -returnCodes error -match glob -result {*'1.O' is not a number*}

test leaves-missing {a run with no transient table} -body {
    characterise::leaves [case leaves_missing] 27
} -returnCodes error -match glob -result {*no data file*leaves_tran.dat*}

test reference-clean {swing and detector step of the reference 1 bit} -body {
    characterise::reference [case reference_clean]
} -match near -result {power_dbm -50 0 swing_v 40e-3 1e-9 step_v -0.5e-3 1e-9}

test reference-short {a reference record that stops inside the 1 bit} -body {
    characterise::reference [case reference_short]
} -returnCodes error -match glob -result {*before its closing idle bit*}

test conversion-clean {the step of the burst} -body {
    characterise::conversion [case conversion_clean]
} -match near -result {power_dbm -56 0 step_v -0.125e-3 1e-9}

test conversion-exponent {the exponent of the two cases, four times the step over 6 dB} -body {
    set high [characterise::reference [case reference_clean]]
    set low [characterise::conversion [case conversion_clean]]
    near [characterise::exponent [dict get $high step_v] [dict get $high power_dbm] \
        [dict get $low step_v] [dict get $low power_dbm]] 1.0034 1e-4
} -result 1

# CHECKS

set plausible {
    amplifier_gain -51.0 amplifier_low_hz 106.0 amplifier_high_hz 340e3
    amplifier_rest_v 0.5e-3 amplifier_top_v 0.697 amplifier_bottom_v -0.326
    comparator_rise_v 19e-3 comparator_fall_v 12e-3
    comparator_rise_delay_s 0.9e-6 comparator_fall_delay_s 1.3e-6
    rppd_noise_ratio 1.0 detector_step_v -0.5e-3 detector_step_low_v -0.125e-3
    detector_exponent 1.0 transistor_swing_v 25e-3
}

proc with {changes} {
    characterise::check_plausible [dict merge $::plausible $changes]
}

test plausible-clean {a working chain passes} -body {
    with {}
} -result {}

test plausible-gain-sign {an amplifier that does not invert det} -body {
    with {amplifier_gain 51.0}
} -returnCodes error -match glob -result {*does not invert*}

test plausible-trips {trips in the wrong order} -body {
    with {comparator_rise_v 12e-3 comparator_fall_v 19e-3}
} -returnCodes error -match glob -result {*not below the rising trip*}

test plausible-edges {amplifier edges swapped} -body {
    with {amplifier_low_hz 340e3 amplifier_high_hz 106.0}
} -returnCodes error -match glob -result {*not below its high edge*}

test plausible-silent {a silent rppd} -body {
    with {rppd_noise_ratio 0.0}
} -returnCodes error -match glob -result {*thermal noise*}

test plausible-rising-det {det that rises under the carrier} -body {
    with {detector_step_v 0.5e-3}
} -returnCodes error -match glob -result {*does not fall*}

test plausible-steps-swapped {steps at the two powers swapped} -body {
    with {detector_step_v -0.125e-3 detector_step_low_v -0.5e-3}
} -returnCodes error -match glob -result {*not smaller*}

test plausible-exponent {an exponent of 3} -body {
    with {detector_exponent 3.0}
} -returnCodes error -match glob -result {*outside 0.5 to 2*}

test plausible-limits {a rest level above the top limit} -body {
    with {amplifier_rest_v 0.8}
} -returnCodes error -match glob -result {*not between the limits*}

# PARAMETER FILE

proc parameter_lines {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

test params-written {every parameter once, in order, after the comments} -setup {
    set path [makeFile {} params.txt]
    set figures [dict create]
    set value 1.0
    foreach name $characterise::parameters {
        dict set figures $name $value
        set value [expr {$value * 2}]
    }
    dict set figures transistor_swing_v 0.025
} -body {
    characterise::write_params $path $figures {"tt, 1.2 V and 27 C"}
    set lines [parameter_lines $path]
    list [lindex $lines 0] [llength $lines] [lmap line [lrange $lines 1 end] {lindex $line 0}] \
        [lindex $lines end]
} -cleanup {
    removeFile params.txt
} -result [list "# tt, 1.2 V and 27 C" 15 [lrange $characterise::parameters 0 end] "comparator_fall_delay_s 8192"]

test params-missing {a parameter without a value} -setup {
    set path [makeFile {} params.txt]
} -body {
    characterise::write_params $path {detector_power_dbm -50} {}
} -cleanup {
    removeFile params.txt
} -returnCodes error -match glob -result {*no value for the model parameter detector_step_v*}

test params-not-finite {a value that is no finite number} -setup {
    set path [makeFile {} params.txt]
    set figures [dict create]
    foreach name $characterise::parameters {
        dict set figures $name 1.0
    }
    dict set figures detector_pole_hz NaN
} -body {
    characterise::write_params $path $figures {}
} -cleanup {
    removeFile params.txt
} -returnCodes error -match glob -result {*detector_pole_hz 'NaN' is not a finite number*}

cleanupTests
