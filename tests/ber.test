package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model bench ber.tcl]
set cases [file join $here cases ber]

proc case {name} {
    measure::read_file [file join $::cases $name.params]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# The comparator's rising trip for codes 000 to 111 at tt, in mV
set table {8.75 11.25 13.78 16.35 18.96 21.65 24.41 27.26}

# MOVING THE TRIPS

test shift-lowered {both trips move down, every other line stays} -body {
    set text [ber::shift_trips [case typical] -7.5e-3]
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    list [near [dict get $parameters comparator_rise_v] 12.5e-3] \
        [near [dict get $parameters comparator_fall_v] 8.5e-3] \
        [dict get $parameters comparator_rise_delay_s] [dict size $parameters] \
        [expr {[llength [split $text \n]] == [llength [split [case typical] \n]]}]
} -result {1 1 0.5e-6 15 1}

test shift-raised {a positive shift raises both} -body {
    set text [ber::shift_trips [case typical] 2e-3]
    regexp -line {^comparator_rise_v (\S+)$} $text -> rise
    regexp -line {^comparator_fall_v (\S+)$} $text -> fall
    list [near $rise 22e-3] [near $fall 18e-3]
} -result {1 1}

test shift-missing {no falling trip} -body {
    ber::shift_trips [case missing_fall] 1e-3
} -returnCodes error -match glob -result {*give no comparator_fall_v*}

test shift-twice {a trip given twice} -body {
    ber::shift_trips [case twice] 1e-3
} -returnCodes error -match glob -result {*comparator_rise_v is given twice*}

test shift-garbled {a trip with a unit} -body {
    ber::shift_trips [case garbled] 1e-3
} -returnCodes error -match glob -result {*'20mV' is not a finite number*}

test shift-garbled-amount {a shift that is no number} -body {
    ber::shift_trips [case typical] -7.5mV
} -returnCodes error -match glob -result {*shift '-7.5mV'*}

# BEST CODE

test best-low-end {a part 7.47 mV low is trimmed to 111} -body {
    lassign [ber::best_code $table -7.47 4] code residual
    list $code [near $residual 0.83]
} -result {7 1}

test best-high-end {a part 7.17 mV high is trimmed to 001} -body {
    lassign [ber::best_code $table 7.17 4] code residual
    list $code [near $residual -0.54]
} -result {1 1}

# Swapped signs or a doubled error land on other codes
test best-sign {a part 7.47 mV high is trimmed to 001} -body {
    lassign [ber::best_code $table 7.47 4] code residual
    list $code [near $residual -0.24]
} -result {1 1}

test best-small {a part 3 mV low is trimmed to 101, not 110} -body {
    lassign [ber::best_code $table -3.0 4] code residual
    list $code [near $residual -0.31]
} -result {5 1}

test best-nominal {a part on the nominal keeps 100} -body {
    ber::best_code $table 0.0 4
} -result {4 0.0}

test best-falling-table {a table that falls with the code} -body {
    lassign [ber::best_code [lreverse $table] -7.47 3] code residual
    list $code [near $residual 0.83]
} -result {0 1}

test best-untrimmed-outside {an untrimmed code beyond the table} -body {
    ber::best_code $table 1.0 8
} -returnCodes error -match glob -result {*untrimmed code '8' is not in a table of 8 codes*}

test best-garbled {a trip with a unit} -body {
    ber::best_code {8.75 11.25mV 13.78} 1.0 1
} -returnCodes error -match glob -result {*trim trip '11.25mV'*}

test best-one-code {a table of one code} -body {
    ber::best_code {18.96} 1.0 0
} -returnCodes error -match glob -result {*at least two codes*}

test best-nan {an error of nan} -body {
    ber::best_code $table nan 4
} -returnCodes error -match glob -result {*error 'nan' is not a finite number*}

# CASES

test end-cases {nominal, then each end untrimmed and trimmed} -body {
    lmap case [ber::end_cases {-7.47 7.17} $table] {
        lassign $case name code shift
        list $name [ber::code_name $code] [format %.2f $shift]
    }
} -result {{nominal 100 0.00} {low_untrimmed 100 -7.47} {low_trimmed 111 0.83} {high_untrimmed 100 7.17} {high_trimmed 001 -0.54}}

test end-cases-order {ends given high first} -body {
    ber::end_cases {7.17 -7.47} $table
} -returnCodes error -match glob -result {*one below zero and one above*}

test end-cases-one {a single end} -body {
    ber::end_cases {-7.47} $table
} -returnCodes error -match glob -result {*one below zero and one above*}

test edge-cases {every code on each part, shifted by the part's error and the code's step} -body {
    set runs [ber::edge_cases {-7.47 7.17} $table]
    set picked [lmap index {4 15 16} {
        lassign [lindex $runs $index] part code shift
        list $part [ber::code_name $code] [format %.2f $shift]
    }]
    list [llength $runs] {*}$picked
} -result {24 {nominal 100 0.00} {low 111 0.83} {high 000 -3.04}}

test edge-cases-garbled {a garbled trim table} -body {
    ber::edge_cases {-7.47 7.17} {8.75 x}
} -returnCodes error -match glob -result {*trim trip 'x'*}

# COMMAND LINE
# Inputs are checked before the model is built, so these run no simulator.

set script [file join $here .. model bench ber.tcl]
set scratch [file join $here .. build ber_tests]

test command-garbled-end {a trip end that is no number} -body {
    exec [info nameofexecutable] $script ends [file join $cases typical.params] $scratch 10 \
        [file join $scratch ends.txt] {-7.47 x} $table
} -returnCodes error -match glob -result {*trip end 'x' is not a finite number*}

test command-missing-parameters {no parameter file} -body {
    exec [info nameofexecutable] $script edges [file join $cases absent.params] $scratch 10 \
        [file join $scratch edges.txt] {-7.47 7.17} $table
} -returnCodes error -match glob -result {*no model parameters*absent.params*}

test command-frames {a frame count that is no count} -body {
    exec [info nameofexecutable] $script sweep [file join $cases typical.params] $scratch 2.5k \
        [file join $scratch ber.txt]
} -returnCodes error -match glob -result {*frames '2.5k' is not a positive count*}

test command-usage {ends without the trim table} -body {
    exec [info nameofexecutable] $script ends [file join $cases typical.params] $scratch 10 \
        [file join $scratch ends.txt] {-7.47 7.17}
} -returnCodes error -match glob -result {usage:*}

cleanupTests
