package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools noise_table.tcl]
set cases [file join $here cases noise]

proc case {name} {
    file join $::cases $name
}

# RAW CASES
# The .noise inputs are written here at each run, so that no waveform file is
# kept. Each case is the flat one with some of its lines replaced or dropped.
proc raw_lines {} {
    set names {
        frequency inoise_spectrum
        onoise_n.xamplifier.x2.nsg13_lv_pmos onoise_n.xamplifier.x2.nsg13_lv_pmos_idid
        onoise_n.xdetector.x1.nsg13_lv_nmos onoise_n.xdetector.x1.nsg13_lv_nmos_flicker
        onoise_n.xdetector.x1.nsg13_lv_nmos_flicker onoise_n.xdetector.x1.nsg13_lv_nmos_idid
        onoise_n.xdetector.x7.nr1 {onoise_n.xdetector.x7.nr1_body 1/f noise}
        {onoise_n.xdetector.x7.nr1_body thermal noise} onoise_rsource
        onoise_rsource_thermal onoise_spectrum
    }
    set densities {1e-9 84e-8 84e-8 5e-8 0 3e-8 4e-8 12e-8 0 12e-8 0 0 85e-8}
    set frequencies {100 1e3 10e3}

    set lines [list "Title: noise case" "Date: none" "Plotname: Noise Spectral Density Curves" \
        "Flags: real" "No. Variables: [llength $names]" "No. Points: [llength $frequencies]" Variables:]
    set index 0
    foreach name $names {
        set kind [expr {$index == 0 ? "frequency grid=[llength $frequencies]" : "voltage-density"}]
        lappend lines "\t$index\t$name\t$kind"
        incr index
    }
    lappend lines Values:
    set point 0
    foreach frequency $frequencies {
        lappend lines [format " %d\t%.15e" $point $frequency]
        foreach density $densities {
            lappend lines [format "\t%.15e" $density]
        }
        incr point
    }
    return $lines
}

# edits: line numbers from 1, each with its new text, or with {} to drop the line
proc write_raw {path {edits {}}} {
    set lines [raw_lines]
    foreach number [lsort -integer -decreasing [dict keys $edits]] {
        set text [dict get $edits $number]
        if {$text eq ""} {
            set lines [lreplace $lines $number-1 $number-1]
        } else {
            lset lines $number-1 $text
        }
    }
    set channel [open $path w]
    # ngspice ends an ASCII raw file with an empty line
    puts -nonewline $channel "[join $lines \n]\n\n"
    close $channel
}

set raw_folder [makeDirectory noise_raw]

proc raw {name} {
    file join $::raw_folder $name
}

write_raw [raw flat.raw]
write_raw [raw garbled.raw] {43 "\t1.0x-07"}
write_raw [raw miscounted.raw] {6 "No. Points: 4"}
write_raw [raw other_plot.raw] {3 "Plotname: AC Analysis"}
write_raw [raw short.raw] {64 {}}
write_raw [raw unbalanced.raw] {64 "\t9.350000000000000e-07"}
foreach folder {bench_clean bench_silent} {
    file copy [case $folder] $raw_folder
    foreach name {noise_det.raw noise_out.raw} {
        write_raw [file join [raw $folder] $name]
    }
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The raw cases hold four devices with flat densities: amplifier x2 at 84, the
# detector's x1 at 5 (3 of flicker, 4 white), its x7 at 12 and rsource at 0,
# all in units of 1e-8 V/rtHz, for a total of 85.

# READING

test read-raw {names with spaces, frequency first} -body {
    lassign [noise::read_raw [raw flat.raw]] names columns
    list [llength $names] [lindex $names 0] [lindex $names 10] [lindex $columns 0]
} -result {14 frequency {onoise_n.xdetector.x7.nr1_body thermal noise} {1.000000000000000e+02 1.000000000000000e+03 1.000000000000000e+04}}

test read-raw-missing {no file} -body {
    noise::read_raw [case absent.raw]
} -returnCodes error -match glob -result {*no raw file*}

test read-raw-garbled {a value that is no number} -body {
    noise::read_raw [raw garbled.raw]
} -returnCodes error -match glob -result {*'1.0x-07'*is not a number*}

test read-raw-plot {a plot other than noise densities} -body {
    noise::read_raw [raw other_plot.raw]
} -returnCodes error -match glob -result {*not a plot of noise densities*}

test read-raw-short {a point with a value missing} -body {
    noise::read_raw [raw short.raw]
} -returnCodes error -match glob -result {*holds 44 numbers, not 3 points*}

test read-raw-miscounted {fewer points than the header gives} -body {
    noise::read_raw [raw miscounted.raw]
} -returnCodes error -match glob -result {*not 4 points*}

# INSTANCES

test instance-kit {a kit device inside an instance counts to the instance} -body {
    noise::instance_of n.xdetector.x19.nsg13_lv_nmos
} -result xdetector.x19

test instance-element {an element of a block is its own instance} -body {
    noise::instance_of r.xdetector.rfloat0
} -result xdetector.rfloat0

test instance-top {an element at the top} -body {
    noise::instance_of rsource
} -result rsource

test instance-garbled {a name with an empty level} -body {
    noise::instance_of n..x19
} -returnCodes error -match glob -result {*is not a device name*}

# ngspice names both of PSP's flicker sources alike; the name is kept once here
# and each column under it still counts (by-instance).
test sources-owners {device totals are left out and sources keep their instance} -body {
    lassign [noise::read_raw [raw flat.raw]] names columns
    set sources [noise::sources $names]
    lsort [lmap {name entry} $sources {list [lindex $entry 0] [lindex $entry 1]}]
} -result {{rsource 0} {xamplifier.x2 0} {xdetector.x1 0} {xdetector.x1 1} {xdetector.x7 0} {xdetector.x7 1}}

test by-instance {each instance is the root of its sources' squares} -body {
    lassign [noise::read_raw [raw flat.raw]] names columns
    lassign [noise::by_instance $names $columns] total instances
    lassign [dict get $instances xdetector.x1] all flicker
    list [relative [lindex $all 1] 5e-8 1e-12] [relative [lindex $flicker 1] 3e-8 1e-12] \
        [relative [lindex [dict get $instances xamplifier.x2] 0 2] 84e-8 1e-12]
} -result {1 1 1}

test by-instance-unbalanced {sources that do not add up to the total} -body {
    lassign [noise::read_raw [raw unbalanced.raw]] names columns
    noise::by_instance $names $columns
} -returnCodes error -match glob -result {*add up to 8.5e-07 V/rtHz at 10000 Hz, against a total of 9.35e-07*}

# BREAKDOWN

test breakdown-variance {a flat density over a band} -body {
    set noise::points {100 1000}
    set breakdown [noise::breakdown [raw flat.raw] 200 5200]
    list [relative [dict get $breakdown total variance] [expr {85e-8 ** 2 * 5000}] 1e-9] \
        [relative [dict get $breakdown xdetector.x1 flicker] [expr {9e-16 * 5000}] 1e-9] \
        [relative [lindex [dict get $breakdown xdetector.x7 densities] 1] 12e-8 1e-9]
} -cleanup {
    set noise::points {100 1e3 10e3 100e3 200e3}
} -result {1 1 1}

test shares-instances {shares of the band variance, the largest first} -body {
    set breakdown [noise::breakdown [raw flat.raw] 200 5200]
    set shares [noise::shares $breakdown]
    list [format %.3f [dict get $shares xamplifier.x2]] [format %.3f [dict get $shares xdetector.x7]] \
        [format %.3f [dict get $shares xdetector.x1]] [format %.3f [dict get $shares rsource]]
} -result {97.661 1.993 0.346 0.000}

test shares-blocks {shares gathered by block} -body {
    set breakdown [noise::breakdown [raw flat.raw] 200 5200]
    set shares [noise::shares $breakdown block]
    list [format %.3f [dict get $shares xdetector]] [format %.3f [dict get $shares xamplifier]]
} -result {2.339 97.661}

# NETLIST

test describe {model, size, multiplier and nets, continuations joined} -body {
    set descriptions [noise::describe [file join [case bench_clean] run.sp]]
    list [dict get $descriptions xdetector.x1] [dict get $descriptions xdetector.x7] \
        [dict get $descriptions xamplifier.x2]
} -result {{sg13_lv_nmos 4u/0.3u on vss sense_signal sense_signal vss} {rppd 0.5u/45u on sense_signal det vss} {sg13_lv_pmos 2.5u/1u m=2 on drain_minus inn tail tail}}

test describe-missing {no deck} -body {
    noise::describe [case absent.sp]
} -returnCodes error -match glob -result {*no file*}

# RESISTORS

test thermal-ratio {a resistor with its thermal noise gives 1} -body {
    format %.4f [noise::thermal_ratio [file join [case bench_clean] rppd_noise.dat] 27]
} -result 1.0000

test thermal-ratio-temperature {the same densities read at 327.15 C give half} -body {
    format %.4f [noise::thermal_ratio [file join [case bench_clean] rppd_noise.dat] 327.15]
} -result 0.5000

# TABLE

test figure {three digits, no exponent from 100 up} -body {
    list [noise::figure 1361.24] [noise::figure 65.473] [noise::figure 0.064213] [noise::figure -250.4]
} -result {1361 65.5 0.0642 -250}

# BENCH

test bench-clean {figures and table from a whole run folder} -body {
    lassign [noise::bench [raw bench_clean] 27] figures text
    set low [dict get $figures band_low_hz]
    set high [expr {1e3 * [dict get $figures band_high_khz]}]
    list [relative [dict get $figures out_rms_uv] [expr {0.85 * sqrt($high - $low)}] 1e-6] \
        [format %.3f [dict get $figures out_share_xdetector_pct]] \
        [format %.1f [dict get $figures det_nv_rthz_1khz]] \
        [expr {$low > 100 && $high < 10e3}] \
        [regexp {\| xamplifier.x2 \| sg13_lv_pmos 2.5u/1u m=2 on drain_minus inn tail tail \|[^\n]* 97.7 \|} $text] \
        [regexp {\| 2 others \| \|[^\n]* 0.3 \| \|} $text]
} -result {1 2.339 850.0 1 1 1}

test bench-silent {a silent lone resistor fails the run} -body {
    noise::bench [raw bench_silent] 27
} -returnCodes error -match glob -result {*lone rppd gives 0 of its thermal noise*}

test bench-no-band {no band data} -setup {
    set folder [makeDirectory noband]
    foreach name {run.log noise_det.raw noise_out.raw} {
        file copy [file join [raw bench_clean] $name] $folder
    }
} -body {
    noise::bench $folder 27
} -cleanup {
    removeDirectory noband
} -returnCodes error -match glob -result {*no data file*band.dat*}

removeDirectory noise_raw
cleanupTests
