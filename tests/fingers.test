package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout fingers.py]
set cases [file join $here cases fingers]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc join_fingers {name} {
    set target [file join [::tcltest::temporaryDirectory] $name.joined]
    file delete $target
    exec $::python $::script [file join $::cases $name.spice] $target
    set channel [open $target r]
    set text [read $channel]
    close $channel
    file delete $target
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# JOINING

test fingers-joined {three fingers of one device, two of them turned round, become one} -body {
    device [join_fingers extracted] X0
} -result {X0 drain in tail tail sg13_lv_pmos w=1u l=0.5u ad=0.19p as=0.29p pd=1.38u ps=2.24667u m=3 pre_layout=0}

test fingers-other-length {a device of another length stays apart} -body {
    device [join_fingers extracted] X3
} -result {X3 drain in tail tail sg13_lv_pmos w=1u l=2u ad=0.19p as=0.19p pd=1.38u ps=1.38u pre_layout=0}

test fingers-count {the two folded fingers leave no line behind} -body {
    set text [join_fingers extracted]
    list [device $text X1] [device $text X2] [device $text X4]
} -result {{} {} {X4 drain drain vss vss sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0}}

test fingers-passives {capacitors and the MIM are copied unchanged} -body {
    set text [join_fingers extracted]
    list [device $text X5] [device $text Cw0]
} -result {{X5 drain tail cap_cmim l=6u w=6u} {Cw0 drain vss 1.5f}}

# CASES

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test fingers-cases-written {the committed cases are their generator's output} -body {
    set folder [makeDirectory written]
    exec [info nameofexecutable] [file join $cases write_cases.tcl] $folder
    set names [lmap path [lsort [glob -directory $cases *.spice]] {file tail $path}]
    set same [lmap name $names {
        expr {[read_text [file join $folder $name]] eq [read_text [file join $cases $name]]}
    }]
    list [lsort [lmap path [glob -directory $folder *.spice] {file tail $path}]] $same
} -result {{extracted.spice garbled.spice multiplied.spice resistor_only.spice} {1 1 1 1}}

# BAD INPUT

test fingers-no-transistor {a netlist with no transistor fails} -body {
    join_fingers resistor_only
} -returnCodes error -match glob -result {*holds no transistor*}

test fingers-garbled {a width that is no number fails} -body {
    join_fingers garbled
} -returnCodes error -match glob -result {*unreadable value 1x*}

test fingers-multiplied {a netlist that already has a multiplier fails} -body {
    join_fingers multiplied
} -returnCodes error -match glob -result {*X0 already has a multiplier*}

test fingers-missing {a missing netlist fails} -body {
    join_fingers absent
} -returnCodes error -match glob -result {*No such file*}

cleanupTests
