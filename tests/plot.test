package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools plot.tcl]
set cases [file join $here cases plot]
set scratch [makeDirectory plot_scratch]

proc case {name} {
    file join $::cases $name
}

# POINT TABLES

test points-sorted {rows with a value in both columns, in rising power} -body {
    set table [plot::read_points [case detector.txt]]
    plot::pairs $table power_dbm step_mv
} -result {{-60 0.0712} {-55 0.221} {-50 0.69} {-45 2.08} {-40 5.71}}

test points-model {the model's column skips the rows it leaves empty} -body {
    set table [plot::read_points [case detector.txt]]
    llength [plot::pairs $table power_dbm model_mv]
} -result 21

test points-missing {no table} -body {
    plot::detector [case absent.txt] [file join $scratch detector.png]
} -returnCodes error -match glob -result {*no table of points*}

test points-no-column {a table without the model's column} -body {
    plot::detector [case no_model.txt] [file join $scratch detector.png]
} -returnCodes error -match glob -result {*no column model_mv*}

test points-garbled {a field that is no number} -body {
    plot::read_points [case garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.69mV' is not a number*}

test points-no-header {a table that starts with numbers} -body {
    plot::read_points [case no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test ber-not-a-rate {a rate above 1} -body {
    plot::ber [case not_a_rate.txt] [file join $scratch ber.png]
} -returnCodes error -match glob -result {*no rate*}

# RUN FOLDERS

test band-missing {a run folder without band data} -body {
    plot::band [file join $scratch no_run] [file join $scratch band.png]
} -returnCodes error -match glob -result {*no data file*tt*band.dat*}

test startup-missing {a run folder without start-up data} -body {
    plot::startup [file join $scratch no_run] [file join $scratch startup.png]
} -returnCodes error -match glob -result {*no data file*startup_fast.dat*}

test nothing-written {a failed plot leaves no picture} -body {
    catch {plot::band [file join $scratch no_run] [file join $scratch band.png]}
    file exists [file join $scratch band.png]
} -result 0

# LIMITS

test limits {band limits from the locked limits file, in Hz} -body {
    list [plot::limit band_low max] [plot::limit band_high min]
} -result {1000.0 150000.0}

test limit-unknown {a row that the limits file lacks} -body {
    plot::limit band_middle max
} -returnCodes error -match glob -result {*no spec row band_middle*}

test corner-label {a corner's supply and temperature} -body {
    plot::corner_label slow_cold
} -result "slow_cold, 1.08 V, 0 \u00b0C"

cleanupTests
