package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]
set cases [file join $here cases]

proc figures {bench folder} {
    return [measure::bench $bench [file join $::cases $folder]]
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

# BIT READING

test rx-clean {the pattern read as sent, 40 mV of swing} -body {
    figures rx rx_clean
} -match near -result {bit_errors 0 0 swing_mv 40.0 0.01 power_uw 3.0 0.0001 power_sampled_uw 2.9528 0.001
    fall_margin_us 4.0 0.0001 rest_shift_mv 0 0.0001}

test rx-clean-bits {the bits as read} -body {
    dict get [figures rx rx_clean] bits_read
} -result 101100

test rx-flipped {a 0 bit read as 1 is one error} -body {
    set result [figures rx rx_flipped]
    list [dict get $result bit_errors] [dict get $result bits_read]
} -result {1 101110}

test rx-glitch {a glitch in the first idle bit is a false start} -body {
    dict get [figures rx rx_glitch] bit_errors
} -result 5

test rx-silent {no rising edge loses all six bits} -body {
    set result [figures rx rx_silent]
    list [dict get $result bit_errors] [dict exists $result bits_read]
} -result {6 0}

test rx-slow-bits {bits twice as long as the reader expects} -body {
    dict get [figures rx rx_slow_bits] bit_errors
} -result 6

test rx-stuck-end {data high in the closing idle bit, falling before the record ends} -body {
    figures rx rx_stuck_end
} -match near -result {bit_errors 1 0 fall_margin_us 4.0 0.0001}

test rx-garbled {a field that is no number} -body {
    figures rx rx_garbled
} -returnCodes error -match glob -result {*'0.4S' is not a number*}

test rx-short {a record that stops before the closing idle bit} -body {
    figures rx rx_short
} -returnCodes error -match glob -result {*before the frame's last idle bit*}

test rx-missing {no data file} -body {
    figures rx rx_missing
} -returnCodes error -match glob -result {*no data file*}

test rx-no-pattern {a deck without the pattern} -body {
    figures rx rx_no_pattern
} -returnCodes error -match glob -result {*no pattern*}

test rx-rest-levels {out's rest level before and after the frame} -body {
    figures rx rx_walk
} -match near -result {rest_before_mv 2.0 0.001 rest_after_mv 7.0 0.001 bit_errors 0 0}

test rx-fallback {a run whose operating point came from the transient fallback} -body {
    figures rx rx_fallback
} -returnCodes error -match glob -result {*fell back to a transient one*}

test rx-no-log {a run folder without the simulator's log} -body {
    figures rx rx_no_log
} -returnCodes error -match glob -result {*no simulator log*}

# FALL MARGIN

test fall-margin-worse-first {the first fall is the late one: 2.5 us, not the second's 4 us} -body {
    figures rx rx_fall_first
} -match near -result {fall_margin_us 2.5 0.0001 bit_errors 0 0}

test fall-margin-worse-last {the last fall meets the closing idle bit's sample: 4.5 us, not 5 us} -body {
    figures rx rx_fall_last
} -match near -result {fall_margin_us 4.5 0.0001 bit_errors 0 0}

test fall-margin-on-sample {a fall exactly at a sample waits for the next one} -body {
    measure::fall_margin {0 0.5 1.5 4.5 5.5 20} {0 0 1 1 0 0} 0.5 0 8
} -result 8.0

test fall-margin-stuck {data that never falls again after the first 1 fails the fall margin alone} -body {
    set result [figures rx rx_stuck_high]
    list [dict get $result bit_errors] [dict get $result fall_margin_us]
} -match glob -result {4 {failed {*rose at 9.510 us and never fell again*}}}

test fall-margin-silent {data that never rises fails the fall margin} -body {
    dict get [figures rx rx_silent] fall_margin_us
} -match glob -result {failed {*never rose*}}

test fall-margin-printed-failed {a failed fall margin prints as signoff reads a failed measure} -body {
    exec [info nameofexecutable] [file join $here .. tools measure.tcl] rx [file join $cases rx_stuck_high]
} -match regexp -result {measure: data rose at 9.510 us and never fell again[^\n]*\nfall_margin_us = failed\n}

# REST SHIFT

test rest-shift-up {out rests 5 mV higher after the frame} -body {
    figures rx rx_walk
} -match near -result {rest_shift_mv 5.0 0.0001}

test rest-shift-down {out rests 5 mV lower after the frame} -body {
    figures rx rx_sag
} -match near -result {rest_before_mv 7.0 0.001 rest_after_mv 2.0 0.001 rest_shift_mv -5.0 0.0001}

test rest-shift-no-out {a record without out} -body {
    figures rx rx_no_out
} -returnCodes error -match glob -result {*no vector out*}

# SUPPLY POWER

test supply-power {2.5 uA drawn at 1.2 V} -body {
    figures rx rx_clean
} -match near -result {power_uw 3.0 0.0001}

test supply-power-missing {no supply current from the deck} -body {
    figures rx rx_no_supply
} -returnCodes error -match glob -result {*no file*supply_current.txt*}

test supply-power-garbled {a supply current that is no number} -body {
    figures rx rx_supply_garbled
} -returnCodes error -match glob -result {*'-2.5X-06', not a current*}

test supply-power-failed {the deck's 0, left where its meas failed} -body {
    figures rx rx_supply_failed
} -returnCodes error -match glob -result {*measure of it failed*}

test operating-point-clean {a clean log passes and gives no figures} -body {
    figures operating_point rx_clean
} -result {}

test operating-point-fallback {the fallback fails the operating-point check too} -body {
    figures operating_point rx_fallback
} -returnCodes error -match glob -result {*transient one*}

# BAND EDGES

# Exact -3 dB points of a first-order high-pass times a first-order low-pass,
# found by bisection on the analytic magnitude.
proc bandpass {gain low high f} {
    set x [expr {$f / $low}]
    set y [expr {$f / $high}]
    expr {$gain * $x / sqrt((1 + $x * $x) * (1 + $y * $y))}
}

proc bisect {function target from to} {
    set a [expr {log($from)}]
    set b [expr {log($to)}]
    set fa [expr {[{*}$function [expr {exp($a)}]] - $target}]
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [expr {[{*}$function [expr {exp($m)}]] - $target}]
        if {($fm < 0) == ($fa < 0)} {
            set a $m
            set fa $fm
        } else {
            set b $m
        }
    }
    expr {exp(0.5 * ($a + $b))}
}

proc sweep {function from decades points} {
    set frequencies {}
    set values {}
    for {set i 0} {$i <= $decades * $points} {incr i} {
        set f [expr {$from * pow(10.0, double($i) / $points)}]
        lappend frequencies $f
        lappend values [{*}$function $f]
    }
    list $frequencies $values
}

test band-edges {edges of a known band-pass within 0.5 %} -body {
    set function {bandpass 50.0 300.0 180e3}
    lassign [sweep $function 0.01 9 40] frequencies gains
    set result [measure::band $frequencies $gains]
    set peak [expr {sqrt(300.0 * 180e3)}]
    set top [{*}$function $peak]
    set low [bisect $function [expr {$top / sqrt(2)}] 1.0 $peak]
    set high [bisect [list apply {{function f} {expr {-[{*}$function $f]}}} $function] \
        [expr {-$top / sqrt(2)}] $peak 1e8]
    list [near [dict get $result f_low] $low [expr {0.005 * $low}]] \
        [near [dict get $result f_high] $high [expr {0.005 * $high}]] \
        [near [dict get $result gain_db] [expr {20 * log10($top)}] 0.05]
} -result {1 1 1}

test band-order {the low edge is below the high edge, at the right places} -body {
    lassign [sweep {bandpass 10.0 2.0 400e3} 0.01 10 40] frequencies gains
    set result [measure::band $frequencies $gains]
    list [near [dict get $result f_low] 2.0 0.02] [near [dict get $result f_high] 400e3 4e3]
} -result {1 1}

test band-open-low {a sweep that never leaves the band at its low end} -body {
    lassign [sweep {bandpass 10.0 2.0 400e3} 100.0 5 20] frequencies gains
    measure::band $frequencies $gains
} -returnCodes error -match glob -result {*low end*}

test band-negative {a gain that is no magnitude} -body {
    measure::band {1 10 100} {1.0 -2.0 1.0}
} -returnCodes error -match glob -result {*not a magnitude*}

# LOOP GAIN

# T = t0 (j f / zero) / (1 + j f / zero) / product (1 + j f / pole)
proc loop_gain {t0 zero poles f} {
    set re $t0
    set im 0.0
    set factors {}
    if {$zero ne ""} {
        set x [expr {$f / $zero}]
        lassign [measure::complex_div [list 0.0 $x] [list 1.0 $x]] zr zi
        lassign [measure::complex_mul [list $re $im] [list $zr $zi]] re im
    }
    foreach pole $poles {
        lassign [measure::complex_div [list $re $im] [list 1.0 [expr {$f / $pole}]]] re im
    }
    list $re $im
}

proc loop_sweep {t0 zero poles} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {0.1 * pow(10.0, $i / 40.0)}]
        lassign [loop_gain $t0 $zero $poles $f] re im
        lappend frequencies $f
        lappend real $re
        lappend imaginary $im
    }
    list $frequencies $real $imaginary
}

proc two_pole_margin {t0 p1 p2} {
    set unity [bisect [list apply {{t0 p1 p2 f} {
        expr {-$t0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}
    }} $t0 $p1 $p2] -1.0 $p1 1e9]
    set margin [expr {180.0 - (atan($unity / $p1) + atan($unity / $p2)) * 180.0 / acos(-1)}]
    list $unity $margin
}

test loop-two-pole {unity gain and margin of a two-pole loop} -body {
    lassign [loop_sweep 1000.0 "" {100.0 200e3}] frequencies real imaginary
    set result [measure::phase_margin $frequencies $real $imaginary]
    lassign [two_pole_margin 1000.0 100.0 200e3] unity margin
    list [near [dict get $result unity] $unity [expr {0.005 * $unity}]] \
        [near [dict get $result margin] $margin 0.3]
} -result {1 1}

test loop-ac-coupled {a loop whose gain falls at low frequency too} -body {
    lassign [loop_sweep 5.0 10.0 {60e3 3e6}] frequencies real imaginary
    set result [measure::phase_margin $frequencies $real $imaginary]
    # Far above the zero the loop is two-pole with t0 = 5
    lassign [two_pole_margin 5.0 60e3 3e6] unity margin
    list [near [dict get $result unity] $unity [expr {0.01 * $unity}]] \
        [near [dict get $result margin] $margin 0.5]
} -result {1 1}

test loop-unstable {three poles past -180 degrees give a negative margin} -body {
    lassign [loop_sweep 1000.0 "" {1e3 1e4 1e4}] frequencies real imaginary
    set result [measure::phase_margin $frequencies $real $imaginary]
    expr {[dict get $result margin] < -30}
} -result 1

test loop-never-unity {a loop gain that stays below one} -body {
    lassign [loop_sweep 0.5 "" {100.0}] frequencies real imaginary
    measure::phase_margin $frequencies $real $imaginary
} -returnCodes error -match glob -result {*never falls through 1*}

# Unilateral loop: a source of -A v(fb) behind Ro drives a load RL, so T = A RL / (Ro + RL).
test return-ratio {Tian's probe on a loop with a known return ratio} -body {
    set a {100.0 -40.0}
    set ro 1e3
    set rl 3e3
    set r [expr {$ro / $rl}]
    set sum [measure::complex_add $a [list $r 0.0]]
    set out_voltage [measure::complex_neg [measure::complex_div $sum [measure::complex_add $sum {1.0 0.0}]]]
    set node [measure::complex_div {1.0 0.0} [measure::complex_add \
        [measure::complex_div [measure::complex_add $a {1.0 0.0}] [list $ro 0.0]] [list [expr {1.0 / $rl}] 0.0]]]
    set probe_current [measure::complex_div $node [list $rl 0.0]]
    lassign [measure::return_ratio {*}$out_voltage {*}$probe_current] re im
    set expected [measure::complex_mul $a [list [expr {$rl / ($ro + $rl)}] 0.0]]
    list [near $re [lindex $expected 0] 1e-9] [near $im [lindex $expected 1] 1e-9]
} -result {1 1}

# START-UP

test startup-fast-worse {the fast ramp is the worse one} -body {
    figures startup startup_fast_worse
} -match near -result {startup_us 13.05 0.01 startup_fast_us 13.05 0.01 startup_slow_us 0 0.001}

test startup-slow-worse {the slow ramp is the worse one} -body {
    figures startup startup_slow_worse
} -match near -result {startup_us 55.0 0.01 startup_fast_us 2.85 0.01 startup_slow_us 55.0 0.01}

# POWER-UP

test powerup-fast-worse {a false one and an offset on the fast ramp} -body {
    figures powerup powerup_fast_worse
} -match near -result {false_ones 1 0 settle_mv 8.0 0.01 false_ones_slow 0 0 settle_slow_mv 2.0 0.01}

test powerup-slow-worse {a false one and an offset on the slow ramp} -body {
    figures powerup powerup_slow_worse
} -match near -result {false_ones 1 0 settle_mv 11.0 0.01 false_ones_fast 0 0 settle_fast_mv 2.0 0.01}

test powerup-no-release {rst that never falls} -body {
    figures powerup powerup_no_release
} -returnCodes error -match glob -result {*rst never falls*}

# THRESHOLD

test threshold-high {a trip 1 mV above nominal} -body {
    figures threshold threshold_high
} -match near -result {trip_mv 19.3 0.01 error_mv 1.0 0.01}

test threshold-low {a trip 3 mV below nominal reads negative} -body {
    figures threshold threshold_low
} -match near -result {trip_mv 15.3 0.01 error_mv -3.0 0.01}

test threshold-never {data that never rises} -body {
    figures threshold threshold_never
} -returnCodes error -match glob -result {*never rises*}

# TRIM CHOICE

test nearest-both-orders {the trip nearest the nominal, whichever side and order} -body {
    list [measure::nearest {0.021 0.0165 0.0192 0.012} 0.018] \
        [measure::nearest {0.012 0.0192 0.0165 0.021} 0.018] \
        [measure::nearest {0.0175 0.0187} 0.018] \
        [measure::nearest {0.0187 0.0175} 0.018]
} -result {2 1 0 1}

test nearest-empty {no trips at all} -body {
    measure::nearest {} 0.018
} -returnCodes error -match glob -result {*no trips*}

# NUMBERS AND PARAMETERS

test spice-number {suffixes as ngspice reads them} -body {
    lmap {text value} {8u 8e-6 20n 2e-8 2.45G 2.45e9 1meg 1e6 3k 3e3 5 5 1e-3 1e-3 18.3m 0.0183 10us 1e-5} {
        near [measure::spice_number $text] $value [expr {1e-12 * $value}]
    }
} -result {1 1 1 1 1 1 1 1 1}

test spice-number-garbled {a value that is an expression} -body {
    measure::spice_number {{2*bit_time}}
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
