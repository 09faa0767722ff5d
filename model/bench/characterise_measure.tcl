source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools measure.tcl]

namespace eval characterise {
    namespace export *

    # The model's parameter file holds these and noise_density_v_rthz, which the
    # noise integration adds.
    variable parameters {
        detector_power_dbm detector_step_v detector_exponent detector_pole_hz
        amplifier_gain amplifier_low_hz amplifier_high_hz amplifier_rest_v
        amplifier_top_v amplifier_bottom_v comparator_rise_v comparator_fall_v
        comparator_rise_delay_s comparator_fall_delay_s
    }

    # Detector steps are read 3 to 5 us after the carrier starts, against the
    # microsecond before it. The burst at the second power lasts 5 us.
    variable late_from 3e-6
    variable late_to 5e-6
    variable idle 1e-6

    variable boltzmann 1.380649e-23
}

# LOGS

# A run is void on any ngspice error, a stalled time step, or the fallback to a
# transient operating point, which can leave rst high and vref low.
proc characterise::check_log {path} {
    if {![file readable $path]} {
        measure::fail "no simulator log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*Transient op started.*$} $text]} {
        measure::fail "$path: Newton found no operating point and ngspice fell back to a transient one"
    }
    if {[regexp -line {^(\s*Error\y|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*no valid operating point).*$} $text line]} {
        measure::fail "$path: [string trim $line]"
    }
}

# User plus system seconds of the shell's children, from the second line that
# bash's times prints, such as "12m3.250s 0m0.480s".
proc characterise::child_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        measure::fail "times printed [llength $lines] lines, not 2"
    }
    set fields [lindex $lines 1]
    if {[llength $fields] != 2} {
        measure::fail "'[lindex $lines 1]' is not a user and a system time"
    }
    set seconds 0.0
    foreach field $fields {
        if {![regexp {^([0-9]+)m([0-9]+)[.,]([0-9]+)s$} $field -> minutes whole fraction]} {
            measure::fail "'$field' is not a time"
        }
        set seconds [expr {$seconds + 60 * $minutes + double("$whole.$fraction")}]
    }
    return $seconds
}

# BAND

# Signed peak gain and the -3 dB edges of a complex response. The sign is that
# of the real part at the peak, which must lie within 45 degrees of the real axis.
proc characterise::signed_band {frequencies real imaginary} {
    set magnitudes [lmap re $real im $imaginary {expr {hypot($re, $im)}}]
    set result [measure::band $frequencies $magnitudes]
    set index 0
    set i 0
    foreach m $magnitudes {
        if {$m > [lindex $magnitudes $index]} {
            set index $i
        }
        incr i
    }
    set phase [expr {atan2([lindex $imaginary $index], [lindex $real $index]) * 180.0 / acos(-1.0)}]
    if {abs($phase) <= 45.0} {
        set sign 1.0
    } elseif {abs($phase) >= 135.0} {
        set sign -1.0
    } else {
        measure::fail [format "the response at its peak, %g Hz, has a phase of %.1f degrees, neither in phase nor inverted" \
            [lindex $frequencies $index] $phase]
    }
    dict set result gain [expr {$sign * pow(10.0, [dict get $result gain_db] / 20.0)}]
    return $result
}

# The first point 3 dB below the level at the sweep's lowest frequency,
# interpolated in log frequency. The detector's divider is flat from DC, and a
# slow detector lets it rise above that level again near its own resonance, so
# the level is taken at the start and not at the peak.
proc characterise::upper_edge {frequencies gains} {
    set i 0
    foreach g $gains {
        if {$g <= 0} {
            measure::fail "gain $g at [lindex $frequencies $i] Hz is not a magnitude"
        }
        incr i
    }
    set edge [expr {[lindex $gains 0] / sqrt(2.0)}]
    for {set i 0} {$i < [llength $gains] - 1} {incr i} {
        set g1 [lindex $gains [expr {$i + 1}]]
        if {$g1 < $edge} {
            return [measure::log_interpolate [lindex $frequencies $i] [lindex $gains $i] \
                [lindex $frequencies [expr {$i + 1}]] $g1 $edge]
        }
    }
    measure::fail "the gain never falls 3 dB below its low-frequency level, up to [lindex $frequencies end] Hz"
}

# Magnitudes of a first-order band-pass behind a first-order low-pass, the
# model's amplifier behind its detector pole.
proc characterise::first_order_cascade {gain low high pole frequencies} {
    lmap f $frequencies {
        set x [expr {$f / $low}]
        expr {abs($gain) * $x / sqrt((1.0 + $x * $x) * (1.0 + ($f / $high) ** 2) * (1.0 + ($f / $pole) ** 2))}
    }
}

# NOISE

# The output density times the input density of a lone resistor driven by a
# current, over 4kT. Both densities carry R, to the power +1/2 and -1/2, so a
# resistor with its thermal noise gives 1 and a silent one 0.
proc characterise::thermal_ratio {output input celsius} {
    variable boltzmann
    if {$output < 0 || $input < 0} {
        measure::fail "a noise density is negative, $output and $input"
    }
    return [expr {$output * $input / (4.0 * $boltzmann * ($celsius + 273.15))}]
}

# The value farthest from target; the first of equals wins.
proc characterise::farthest {values target} {
    if {![llength $values]} {
        measure::fail "no values to choose from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($worst - $target)} {
            set worst $value
        }
    }
    return $worst
}

# DETECTOR

# Mean of a waveform from start + from to start + to, less its mean over the idle
# time before start.
proc characterise::late_step {times values start idle from to} {
    if {$from < 0 || $to <= $from || $idle <= 0} {
        measure::fail "no late window from $from to $to s after the start, with $idle s of idle"
    }
    set late [measure::mean_between $times $values [expr {$start + $from}] [expr {$start + $to}]]
    set rest [measure::mean_between $times $values [expr {$start - $idle}] $start]
    return [expr {$late - $rest}]
}

# b in step = step_ref * (P / P_ref)^b, from two steps at two available powers in dBm.
proc characterise::exponent {step power other_step other_power} {
    if {$power == $other_power} {
        measure::fail "both steps were taken at $power dBm"
    }
    if {$step * $other_step <= 0} {
        measure::fail "the steps $step and $other_step V are zero or of opposite sign"
    }
    return [expr {log($step / $other_step) / (($power - $other_power) / 10.0 * log(10.0))}]
}

# COMPARATOR

# (in - ref) where data first rises after from, and where it next falls, both before to.
proc characterise::trips {times difference data threshold from to} {
    set rises [lmap edge [measure::crossings $times $data $threshold rise] {
        if {$edge <= $from || $edge >= $to} continue
        set edge
    }]
    if {![llength $rises]} {
        measure::fail "data never rises between $from and $to s"
    }
    set rise_time [lindex $rises 0]
    set falls [lmap edge [measure::crossings $times $data $threshold fall] {
        if {$edge <= $rise_time || $edge >= $to} continue
        set edge
    }]
    if {![llength $falls]} {
        measure::fail "data never falls after its rise at $rise_time s and before $to s"
    }
    set rise [measure::value_at $times $difference $rise_time]
    set fall [measure::value_at $times $difference [lindex $falls 0]]
    if {$fall >= $rise} {
        measure::fail "the falling trip $fall V is not below the rising trip $rise V"
    }
    return [dict create rise $rise fall $fall]
}

# From (in - ref) crossing the rising trip upwards to data's rise, and from its
# crossing the falling trip downwards to data's fall, on the first pulse after from.
proc characterise::delays {times difference data threshold rise_trip fall_trip from to} {
    set result [dict create]
    set after $from
    foreach direction {rise fall} trip [list $rise_trip $fall_trip] {
        set inputs [lmap edge [measure::crossings $times $difference $trip $direction] {
            if {$edge <= $after || $edge >= $to} continue
            set edge
        }]
        set outputs [lmap edge [measure::crossings $times $data $threshold $direction] {
            if {$edge <= $after || $edge >= $to} continue
            set edge
        }]
        if {![llength $inputs]} {
            measure::fail "in never crosses the ${direction}ing trip $trip V between $after and $to s"
        }
        if {![llength $outputs]} {
            measure::fail "data never crosses its threshold on the ${direction}ing edge between $after and $to s"
        }
        set delay [expr {[lindex $outputs 0] - [lindex $inputs 0]}]
        if {$delay <= 0} {
            measure::fail "data's ${direction}ing edge at [lindex $outputs 0] s comes before in crosses the trip at [lindex $inputs 0] s"
        }
        dict set result $direction $delay
        set after [lindex $outputs 0]
    }
    return $result
}

# Lowest and highest value over [from, to].
proc characterise::extremes {times values from to} {
    set top [measure::max_between $times $values $from $to]
    set negated [lmap v $values {expr {-$v}}]
    set bottom [expr {-[measure::max_between $times $negated $from $to]}]
    return [dict create bottom $bottom top $top]
}

# RUNS

# Figures of the leaves run in folder, in SI units. celsius is the corner's temperature.
proc characterise::leaves {folder celsius} {
    check_log [file join $folder model_leaves.log]
    set params [measure::read_params [file join $folder model_leaves.sp]]
    foreach name {ramp_start step_start rail_start} {
        set $name [measure::param $params $name]
    }
    set vdd [measure::param $params vdd]

    # Sweep
    set ac [measure::read_table [file join $folder leaves_ac.dat]]
    set frequencies [measure::column $ac frequency]
    set amplifier [signed_band $frequencies [measure::column $ac amplifier.re] [measure::column $ac amplifier.im]]
    set divider [lmap re [measure::column $ac divider.re] im [measure::column $ac divider.im] {expr {hypot($re, $im)}}]
    set pole [upper_edge $frequencies $divider]
    set whole [lmap re [measure::column $ac band.re] im [measure::column $ac band.im] {expr {hypot($re, $im)}}]
    set band [measure::band $frequencies $whole]
    set cascade [measure::band $frequencies [first_order_cascade [dict get $amplifier gain] \
        [dict get $amplifier f_low] [dict get $amplifier f_high] $pole $frequencies]]

    # Noise
    set lone [measure::read_table [file join $folder lone_noise.dat]]
    set ratios [lmap output [measure::column $lone output] input [measure::column $lone input] {
        thermal_ratio $output $input $celsius
    }]
    set ratio [farthest $ratios 1.0]
    set noise [measure::read_table [file join $folder noise.dat]]
    if {[dict keys $noise] ne {frequency output_density}} {
        measure::fail "noise.dat holds [dict keys $noise], not frequency and output_density"
    }

    # Transient
    set tran [measure::read_table [file join $folder leaves_tran.dat]]
    set times [measure::column $tran time]
    set data [measure::column $tran data]
    set difference [lmap o [measure::column $tran out] r [measure::column $tran vref] {expr {$o - $r}}]
    set half [expr {$vdd / 2.0}]
    set rest [measure::mean_between $times $difference [lindex $times 0] $ramp_start]
    set trips [trips $times $difference $data $half $ramp_start $step_start]
    # Each delay starts where out crosses the trip on the amplifier's own edge, not
    # at the probe's step, because the model's amplifier already shapes that edge.
    set delays [delays $times $difference $data $half [dict get $trips rise] [dict get $trips fall] \
        $step_start $rail_start]
    set limits [extremes $times $difference $rail_start [lindex $times end]]

    return [dict create \
        amplifier_gain [dict get $amplifier gain] \
        amplifier_gain_db [dict get $amplifier gain_db] \
        amplifier_low_hz [dict get $amplifier f_low] \
        amplifier_high_hz [dict get $amplifier f_high] \
        detector_pole_hz $pole \
        band_gain_db [dict get $band gain_db] \
        band_low_hz [dict get $band f_low] \
        band_high_hz [dict get $band f_high] \
        cascade_low_hz [dict get $cascade f_low] \
        cascade_high_hz [dict get $cascade f_high] \
        rppd_noise_ratio $ratio \
        amplifier_rest_v $rest \
        amplifier_top_v [dict get $limits top] \
        amplifier_bottom_v [dict get $limits bottom] \
        comparator_rise_v [dict get $trips rise] \
        comparator_fall_v [dict get $trips fall] \
        comparator_rise_delay_s [dict get $delays rise] \
        comparator_fall_delay_s [dict get $delays fall]]
}

# Figures of the reference run in folder: the swing at out, the detector step
# and the power it was taken at.
proc characterise::reference {folder} {
    variable late_from
    variable late_to
    variable idle
    check_log [file join $folder model_reference.log]
    set params [measure::read_params [file join $folder model_reference.sp]]
    set frame_start [measure::param $params frame_start]
    set bit_time [measure::param $params bit_time]
    set bits [measure::pattern $params]
    if {$bits ne {1}} {
        measure::fail "the reference pattern is [join $bits {}], not a single 1 bit"
    }
    set table [measure::read_table [file join $folder reference.dat]]
    set times [measure::column $table time]
    if {[lindex $times end] < ($frame_start + 3 * $bit_time) * (1.0 - 1e-9)} {
        measure::fail "the reference record ends at [lindex $times end] s, before its closing idle bit"
    }
    set out [lmap o [measure::column $table out] r [measure::column $table vref] {expr {$o - $r}}]
    set detector [lmap d [measure::column $table det] r [measure::column $table rep] {expr {$d - $r}}]
    set swing [measure::swing $times $out $frame_start $bit_time $bits]
    set step [late_step $times $detector [expr {$frame_start + $bit_time}] $idle $late_from $late_to]
    return [dict create power_dbm [measure::param $params power_dbm] step_v $step swing_v $swing]
}

# The detector step of the burst run in folder, and the power it was taken at.
proc characterise::conversion {folder} {
    variable late_from
    variable late_to
    variable idle
    check_log [file join $folder model_conversion.log]
    set params [measure::read_params [file join $folder model_conversion.sp]]
    set table [measure::read_table [file join $folder conversion.dat]]
    set times [measure::column $table time]
    set detector [lmap d [measure::column $table det] r [measure::column $table rep] {expr {$d - $r}}]
    set step [late_step $times $detector [measure::param $params burst_start] $idle $late_from $late_to]
    return [dict create power_dbm [measure::param $params power_dbm] step_v $step]
}

# CHECKS

# Values that no working chain gives: each is a failed run.
proc characterise::check_plausible {figures} {
    dict with figures {}
    if {$amplifier_gain >= -1.0} {
        measure::fail "the amplifier gain $amplifier_gain V/V does not invert det with gain"
    }
    if {$amplifier_low_hz >= $amplifier_high_hz} {
        measure::fail "the amplifier's low edge $amplifier_low_hz Hz is not below its high edge $amplifier_high_hz Hz"
    }
    if {!($amplifier_bottom_v < $amplifier_rest_v && $amplifier_rest_v < $amplifier_top_v)} {
        measure::fail "the rest level $amplifier_rest_v V is not between the limits $amplifier_bottom_v and $amplifier_top_v V"
    }
    if {$comparator_fall_v >= $comparator_rise_v} {
        measure::fail "the falling trip $comparator_fall_v V is not below the rising trip $comparator_rise_v V"
    }
    if {$comparator_rise_delay_s <= 0 || $comparator_fall_delay_s <= 0} {
        measure::fail "a comparator delay is not positive, $comparator_rise_delay_s and $comparator_fall_delay_s s"
    }
    if {$rppd_noise_ratio < 0.8 || $rppd_noise_ratio > 1.25} {
        measure::fail "the lone rppd makes [format %.3g $rppd_noise_ratio] times its thermal noise, not 1"
    }
    if {$detector_step_v >= 0 || $detector_step_low_v >= 0} {
        measure::fail "det does not fall under the carrier, steps $detector_step_v and $detector_step_low_v V"
    }
    if {abs($detector_step_low_v) >= abs($detector_step_v)} {
        measure::fail "the step at the lower power, $detector_step_low_v V, is not smaller than $detector_step_v V"
    }
    if {$detector_exponent < 0.5 || $detector_exponent > 2.0} {
        measure::fail "the detector exponent $detector_exponent lies outside 0.5 to 2"
    }
    if {$transistor_swing_v <= 0} {
        measure::fail "out does not rise in the reference's 1 bit, swing $transistor_swing_v V"
    }
}

# PARAMETER FILE

# Writes every model parameter, one "name value" a line after the comment lines.
proc characterise::write_params {path figures comments} {
    variable parameters
    set text ""
    foreach comment $comments {
        append text "# $comment\n"
    }
    foreach name $parameters {
        if {![dict exists $figures $name]} {
            measure::fail "no value for the model parameter $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            measure::fail "$name '$value' is not a finite number"
        }
        append text [format "%s %.6g\n" $name $value]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
