package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model bench sensitivity.tcl]
set cases [file join $here cases sensitivity]

proc case {name} {
    file join $::cases $name
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# READING THE SPECTRUM

test read-noise {a wrdata table of frequency and density} -body {
    lassign [sensitivity::read_noise [case flat.dat]] frequencies densities
    list [llength $frequencies] [lindex $frequencies 2] [lsort -unique $densities]
} -result {6 1.00000000e+03 1.00000000e-07}

test read-noise-missing {no file} -body {
    sensitivity::read_noise [case absent.dat]
} -returnCodes error -match glob -result {*no data file*}

test read-noise-garbled {a field that is no number} -body {
    sensitivity::read_noise [case garbled.dat]
} -returnCodes error -match glob -result {*'1.0000000x-07' is not a number*}

test read-noise-nan {a density of nan} -body {
    sensitivity::read_noise [case nan.dat]
} -returnCodes error -match glob -result {*'nan' is not a finite number*}

test read-noise-negative {a negative density} -body {
    sensitivity::read_noise [case negative.dat]
} -returnCodes error -match glob -result {*negative density*}

test read-noise-repeated {a frequency given twice} -body {
    sensitivity::read_noise [case repeated.dat]
} -returnCodes error -match glob -result {*does not rise*}

test read-noise-no-header {no line of vector names} -body {
    sensitivity::read_noise [case no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test read-noise-two-densities {two densities, so neither is known to be the one} -body {
    sensitivity::read_noise [case two_densities.dat]
} -returnCodes error -match glob -result {*not frequency and one density*}

# BAND VARIANCE

# 100 nV/rtHz over 300 Hz to 200 kHz, edges between grid points
test variance-flat {a flat density over a band} -body {
    lassign [sensitivity::read_noise [case flat.dat]] frequencies densities
    set variance [sensitivity::band_variance $frequencies $densities 300 200e3]
    relative $variance [expr {1e-14 * (200e3 - 300)}] 1e-9
} -result 1

test variance-whole-grid {a band on the first and last grid points} -body {
    lassign [sensitivity::read_noise [case flat.dat]] frequencies densities
    set variance [sensitivity::band_variance $frequencies $densities 10 1e6]
    relative $variance [expr {1e-14 * (1e6 - 10)}] 1e-9
} -result 1

# density^2 = K / f integrates to K ln(f_high / f_low)
test variance-flicker {a 1/f density against its closed form} -body {
    set k 1e-12
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 700} {incr i} {
        set f [expr {pow(10.0, $i / 100.0)}]
        lappend frequencies $f
        lappend densities [expr {sqrt($k / $f)}]
    }
    set variance [sensitivity::band_variance $frequencies $densities 37.0 123e3]
    relative $variance [expr {$k * log(123e3 / 37.0)}] 1e-3
} -result 1

# One decade-wide segment falling as 1/f: the edges read 100 and 50 nV/rtHz
# in log-log, where a straight line would give about 910 and 820.
test variance-edges {edge densities interpolated in log-log} -body {
    lassign [sensitivity::read_noise [case falling.dat]] frequencies densities
    set variance [sensitivity::band_variance $frequencies $densities 1000 2000]
    relative $variance [expr {0.5 * (1e-14 + 2.5e-15) * 1000}] 1e-9
} -result 1

test variance-swapped {a low edge above the high edge} -body {
    sensitivity::band_variance {10 100 1000} {1e-7 1e-7 1e-7} 500 50
} -returnCodes error -match glob -result {*not below the high edge*}

test variance-empty {equal edges} -body {
    sensitivity::band_variance {10 100 1000} {1e-7 1e-7 1e-7} 50 50
} -returnCodes error -match glob -result {*not below the high edge*}

test variance-below {a band that starts below the spectrum} -body {
    sensitivity::band_variance {10 100 1000} {1e-7 1e-7 1e-7} 5 500
} -returnCodes error -match glob -result {*outside the spectrum*}

test variance-above {a band that ends above the spectrum} -body {
    sensitivity::band_variance {10 100 1000} {1e-7 1e-7 1e-7} 50 5000
} -returnCodes error -match glob -result {*outside the spectrum*}

test variance-negative {a negative density} -body {
    sensitivity::band_variance {10 100 1000} {1e-7 -1e-7 1e-7} 50 500
} -returnCodes error -match glob -result {*negative density*}

test variance-lengths {more frequencies than densities} -body {
    sensitivity::band_variance {10 100 1000} {1e-7 1e-7} 50 500
} -returnCodes error -match glob -result {*3 frequencies against 2 densities*}

# MODEL NOISE DENSITY

# The integral of a product of first-order terms 1 / (1 + f^2 / p^2) over
# [a, b], by partial fractions in f^2.
proc lowpass_integral {poles a b} {
    set sum 0.0
    foreach p $poles {
        set c 1.0
        foreach q $poles {
            if {$q != $p} {
                set c [expr {$c / (1.0 - ($p / $q) ** 2)}]
            }
        }
        set sum [expr {$sum + $c * $p * (atan($b / $p) - atan($a / $p))}]
    }
    return $sum
}

# The high-pass term is 1 less a low-pass term at the same corner.
proc closed_form_density {variance gain detector low high a b} {
    set integral [expr {$gain * $gain * ([lowpass_integral [list $detector $high] $a $b]
        - [lowpass_integral [list $detector $high $low] $a $b])}]
    expr {sqrt($variance / $integral)}
}

test model-density {the density that gives a variance, against the closed form} -body {
    set density [sensitivity::model_noise_density 1e-6 -50.0 300e3 105.0 204e3 50.0 400e3]
    relative $density [closed_form_density 1e-6 50.0 300e3 105.0 204e3 50.0 400e3] 1e-4
} -result 1

test model-density-narrow {a band inside the amplifier's, with distinct corners} -body {
    set density [sensitivity::model_noise_density 4e-8 20.0 40e3 600.0 260e3 1e3 150e3]
    relative $density [closed_form_density 4e-8 20.0 40e3 600.0 260e3 1e3 150e3] 1e-4
} -result 1

test model-density-corners-swapped {the amplifier's corners given the other way round} -body {
    set right [sensitivity::model_noise_density 1e-6 50.0 300e3 105.0 204e3 50.0 400e3]
    set swapped [sensitivity::model_noise_density 1e-6 50.0 300e3 204e3 105.0 50.0 400e3]
    expr {$swapped > 3.0 * $right}
} -result 1

test model-density-flat {far corners leave a white density over the band} -body {
    set density [sensitivity::model_noise_density 1e-6 10.0 1e12 1e-6 1e12 1e3 101e3]
    relative $density [expr {sqrt(1e-6 / (100.0 * 100e3))}] 1e-6
} -result 1

test model-density-band {an empty band} -body {
    sensitivity::model_noise_density 1e-6 50.0 300e3 105.0 204e3 400e3 50.0
} -returnCodes error -match glob -result {*not below the high edge*}

test model-density-pole {a pole at zero} -body {
    sensitivity::model_noise_density 1e-6 50.0 0 105.0 204e3 50.0 400e3
} -returnCodes error -match glob -result {*detector pole 0.0 Hz is not positive*}

test model-density-gain {no gain} -body {
    sensitivity::model_noise_density 1e-6 0 300e3 105.0 204e3 50.0 400e3
} -returnCodes error -match glob -result {*no gain*}

test model-density-garbled {a variance that is no number} -body {
    sensitivity::model_noise_density 1uV 50.0 300e3 105.0 204e3 50.0 400e3
} -returnCodes error -match glob -result {*'1uV' is not a finite number*}

# SNR

test snr {amplitude squared over variance} -body {
    list [near [sensitivity::snr_db 1e-3 1e-8] 20.0 1e-9] \
        [near [sensitivity::snr_db 2e-3 1e-8] 26.0206 1e-4] \
        [near [sensitivity::snr_db -1e-3 2e-8] 16.9897 1e-4]
} -result {1 1 1}

test snr-variance {a variance of zero} -body {
    sensitivity::snr_db 1e-3 0
} -returnCodes error -match glob -result {*not positive*}

test snr-amplitude {no amplitude} -body {
    sensitivity::snr_db 0 1e-8
} -returnCodes error -match glob -result {*zero amplitude*}

# SOLVE

# A square-law detector: amplitude proportional to power in mW. With 1e-10 V^2
# of noise the 10 dB point is 31.62 uV, placed at -52.37 dBm.
set square_variance 1e-10
set square_powers {}
set square_amplitudes {}
foreach power {-60 -58 -56 -54 -52 -50 -48 -46 -44 -42 -40} {
    set slope [expr {sqrt(1e-9) / pow(10.0, -5.237)}]
    lappend square_powers $power
    lappend square_amplitudes [expr {$slope * pow(10.0, $power / 10.0)}]
}

proc reorder {powers amplitudes order} {
    list [lmap i $order {lindex $powers $i}] [lmap i $order {lindex $amplitudes $i}]
}

test solve-square-law {the 10 dB point of a square-law detector} -body {
    set power [sensitivity::solve $square_powers $square_amplitudes $square_variance 10]
    near $power -52.37 0.01
} -result 1

test solve-falling-order {the same points from the highest power down} -body {
    set power [sensitivity::solve [lreverse $square_powers] [lreverse $square_amplitudes] \
        $square_variance 10]
    near $power -52.37 0.01
} -result 1

test solve-shuffled {the same points in no order} -body {
    lassign [reorder $square_powers $square_amplitudes {7 2 10 0 5 9 3 8 4 6 1}] powers amplitudes
    set power [sensitivity::solve $powers $amplitudes $square_variance 10]
    near $power -52.37 0.01
} -result 1

test solve-other-target {a 16 dB target lies 3 dB higher on a square law} -body {
    set power [sensitivity::solve $square_powers $square_amplitudes $square_variance 16]
    near $power -49.37 0.01
} -result 1

proc snr_amplitudes {variance snrs} {
    lmap snr $snrs {expr {sqrt($variance * pow(10.0, $snr / 10.0))}}
}

# SNR meets 10 dB from -56 dBm, falls to 6 dB at -50 dBm and comes back at -48.
test solve-dip {a dip in the sweep gives the higher crossing} -body {
    set amplitudes [snr_amplitudes 1e-10 {4 8 11 12 9 6 14 18}]
    set powers {-60 -58 -56 -54 -52 -50 -48 -46}
    list [near [sensitivity::solve $powers $amplitudes 1e-10 10] -49.0 1e-9] \
        [near [sensitivity::solve [lreverse $powers] [lreverse $amplitudes] 1e-10 10] -49.0 1e-9]
} -result {1 1}

test solve-never {no point reaches the target} -body {
    sensitivity::solve {-60 -55 -50} [snr_amplitudes 1e-10 {2 5 9}] 1e-10 10
} -returnCodes error -match glob -result {*no point reaches 10 dB*}

test solve-no-edge {the lowest power already meets the target} -body {
    sensitivity::solve {-60 -55 -50} [snr_amplitudes 1e-10 {11 15 19}] 1e-10 10
} -returnCodes error -match glob -result {*does not reach the 10 dB point*}

test solve-falls-back {the highest power misses the target again} -body {
    sensitivity::solve {-60 -55 -50} [snr_amplitudes 1e-10 {5 12 8}] 1e-10 10
} -returnCodes error -match glob -result {*highest power*}

test solve-lengths {fewer amplitudes than powers} -body {
    sensitivity::solve {-60 -55 -50} {1e-5 1e-4} 1e-10 10
} -returnCodes error -match glob -result {*3 powers against 2 amplitudes*}

test solve-zero-amplitude {an amplitude of zero} -body {
    sensitivity::solve {-60 -55 -50} {0 1e-4 1e-3} 1e-10 10
} -returnCodes error -match glob -result {*not positive*}

test solve-negative-amplitude {a negative amplitude} -body {
    sensitivity::solve {-60 -55 -50} {1e-5 -1e-4 1e-3} 1e-10 10
} -returnCodes error -match glob -result {*not positive*}

test solve-zero-variance {a variance of zero} -body {
    sensitivity::solve {-60 -55 -50} {1e-5 1e-4 1e-3} 0 10
} -returnCodes error -match glob -result {*not positive*}

test solve-garbled {a power that is no number} -body {
    sensitivity::solve {-60 -55dBm -50} {1e-5 1e-4 1e-3} 1e-10 10
} -returnCodes error -match glob -result {*'-55dBm' is not a finite number*}

test solve-repeated {one power given twice} -body {
    sensitivity::solve {-60 -55 -55 -50} {1e-6 1e-5 2e-5 1e-3} 1e-10 10
} -returnCodes error -match glob -result {*listed twice*}

cleanupTests
