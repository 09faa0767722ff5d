source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools measure.tcl]

namespace eval sensitivity {
    namespace export *
}

# CHECKS

proc sensitivity::fail {message} {
    return -code error -errorcode {SENSITIVITY} "sensitivity: $message"
}

# Tcl reads nan and inf as doubles, so each input is held to a finite value here.
proc sensitivity::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        fail "$what '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

proc sensitivity::check_spectrum {frequencies densities} {
    if {[llength $frequencies] != [llength $densities]} {
        fail "[llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {[llength $frequencies] < 2} {
        fail "a spectrum needs at least two points"
    }
    set previous 0.0
    foreach f $frequencies d $densities {
        set f [number $f frequency]
        set d [number $d density]
        if {$f <= 0} {
            fail "frequency $f Hz is not positive"
        }
        if {$f <= $previous} {
            fail "frequency $f Hz does not rise above $previous Hz"
        }
        if {$d < 0} {
            fail "negative density $d V/rtHz at $f Hz"
        }
        set previous $f
    }
}

# NOISE SPECTRUM

proc sensitivity::read_noise {path} {
    set table [measure::read_table $path]
    set names [dict keys $table]
    if {[llength $names] != 2 || [lindex $names 0] ne "frequency"} {
        fail "$path holds [join $names {, }], not frequency and one density"
    }
    set frequencies [dict get $table frequency]
    set densities [dict get $table [lindex $names 1]]
    check_spectrum $frequencies $densities
    return [list $frequencies $densities]
}

# Density at f between two grid points, on a straight line in log-log. A zero
# density has no logarithm, so such a segment is interpolated linearly.
proc sensitivity::density_at {frequencies densities f} {
    set index [expr {[llength $frequencies] - 2}]
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        if {[lindex $frequencies [expr {$i + 1}]] >= $f} {
            set index $i
            break
        }
    }
    lassign [lrange $frequencies $index [expr {$index + 1}]] f0 f1
    lassign [lrange $densities $index [expr {$index + 1}]] d0 d1
    if {$f == $f0} {
        return $d0
    }
    if {$f == $f1} {
        return $d1
    }
    if {$d0 == 0 || $d1 == 0} {
        return [expr {$d0 + ($f - $f0) * ($d1 - $d0) / ($f1 - $f0)}]
    }
    set share [expr {log($f / $f0) / log($f1 / $f0)}]
    return [expr {exp(log($d0) + $share * log($d1 / $d0))}]
}

proc sensitivity::band_variance {frequencies densities f_low f_high} {
    check_spectrum $frequencies $densities
    set f_low [number $f_low "low band edge"]
    set f_high [number $f_high "high band edge"]
    if {$f_low >= $f_high} {
        fail "the low band edge $f_low Hz is not below the high edge $f_high Hz"
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$f_low < $first || $f_high > $last} {
        fail "the band $f_low to $f_high Hz reaches outside the spectrum, $first to $last Hz"
    }

    # Grid inside the band, with both edges
    set points [list $f_low [density_at $frequencies $densities $f_low]]
    foreach f $frequencies d $densities {
        if {$f > $f_low && $f < $f_high} {
            lappend points $f $d
        }
    }
    lappend points $f_high [density_at $frequencies $densities $f_high]

    set variance 0.0
    lassign $points f0 d0
    foreach {f1 d1} [lrange $points 2 end] {
        set variance [expr {$variance + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
        set f0 $f1
        set d0 $d1
    }
    return $variance
}

# MODEL NOISE

# |H|^2 from the detector noise input to the amplifier output.
proc sensitivity::power_gain {gain detector_pole amplifier_low amplifier_high f} {
    set x [expr {($f / $amplifier_low) ** 2}]
    return [expr {$gain * $gain * $x / (1.0 + $x)
        / (1.0 + ($f / $detector_pole) ** 2) / (1.0 + ($f / $amplifier_high) ** 2)}]
}

# Simpson's rule in log frequency, 400 intervals a decade.
proc sensitivity::model_noise_density {variance gain detector_pole amplifier_low amplifier_high f_low f_high} {
    set variance [number $variance variance]
    set gain [number $gain gain]
    foreach name {detector_pole amplifier_low amplifier_high f_low f_high} {
        set $name [number [set $name] [string map {_ " "} $name]]
        if {[set $name] <= 0} {
            fail "[string map {_ " "} $name] [set $name] Hz is not positive"
        }
    }
    if {$variance < 0} {
        fail "negative variance $variance V^2"
    }
    if {$gain == 0} {
        fail "the amplifier has no gain"
    }
    if {$f_low >= $f_high} {
        fail "the low band edge $f_low Hz is not below the high edge $f_high Hz"
    }

    set span [expr {log($f_high / $f_low)}]
    set intervals [expr {2 * max(100, int(ceil(200.0 * $span / log(10.0))))}]
    set step [expr {$span / $intervals}]
    set sum 0.0
    for {set i 0} {$i <= $intervals} {incr i} {
        set f [expr {$f_low * exp($i * $step)}]
        set weight [expr {$i == 0 || $i == $intervals ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $f * [power_gain $gain $detector_pole $amplifier_low $amplifier_high $f]}]
    }
    set integral [expr {$sum * $step / 3.0}]
    return [expr {sqrt($variance / $integral)}]
}

# SNR AND SENSITIVITY

proc sensitivity::snr_db {amplitude variance} {
    set amplitude [number $amplitude amplitude]
    set variance [number $variance variance]
    if {$amplitude == 0} {
        fail "zero amplitude has no SNR"
    }
    if {$variance <= 0} {
        fail "variance $variance V^2 is not positive"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / $variance)}]
}

# The answer is the crossing below the lowest power above which every point
# meets the target, so a dip in the middle of the sweep moves it up.
proc sensitivity::solve {powers amplitudes variance target_db} {
    if {[llength $powers] != [llength $amplitudes]} {
        fail "[llength $powers] powers against [llength $amplitudes] amplitudes"
    }
    if {![llength $powers]} {
        fail "no points to solve on"
    }
    set target_db [number $target_db "target SNR"]
    set variance [number $variance variance]
    if {$variance <= 0} {
        fail "variance $variance V^2 is not positive"
    }
    set points {}
    foreach power $powers amplitude $amplitudes {
        set power [number $power power]
        set amplitude [number $amplitude amplitude]
        if {$amplitude <= 0} {
            fail "amplitude $amplitude V at $power dBm is not positive"
        }
        lappend points [list $power [snr_db $amplitude $variance]]
    }
    set points [lsort -real -index 0 $points]

    set short -1
    set best ""
    set i 0
    foreach point $points {
        lassign $point power snr
        if {$i > 0 && $power == [lindex $points [expr {$i - 1}] 0]} {
            fail "power $power dBm is listed twice"
        }
        if {$snr < $target_db} {
            set short $i
        }
        if {$best eq "" || $snr > [lindex $best 1]} {
            set best $point
        }
        incr i
    }

    lassign $best best_power best_snr
    if {$best_snr < $target_db} {
        fail [format "no point reaches %g dB (the best is %.2f dB at %g dBm)" $target_db $best_snr $best_power]
    }
    if {$short < 0} {
        lassign [lindex $points 0] power snr
        fail [format "the lowest power, %g dBm, already gives %.2f dB, so the sweep does not reach the %g dB point" \
            $power $snr $target_db]
    }
    if {$short == [llength $points] - 1} {
        lassign [lindex $points end] power snr
        fail [format "the highest power, %g dBm, falls back to %.2f dB, under %g dB" $power $snr $target_db]
    }
    lassign [lindex $points $short] p0 s0
    lassign [lindex $points [expr {$short + 1}]] p1 s1
    return [expr {$p0 + ($target_db - $s0) * ($p1 - $p0) / ($s1 - $s0)}]
}
