set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}

# The lines take the form of the netlists that signoff writes from Magic's
# extraction, with X for every kit device, the terms in its order and Cw for
# wiring. Each case's first lines say how it was made instead of naming Magic.
proc write_case {name lines} {
    set channel [open [file join $::folder $name.spice] w]
    puts $channel "* Written for tests/fingers.test by tclsh tests/cases/fingers/write_cases.tcl,"
    puts $channel "* in the form of signoff's extracted netlists; no extractor made it."
    puts $channel [join $lines \n]
    close $channel
}

# THREE FINGERS, TWO TURNED ROUND, ONE OF ANOTHER LENGTH
write_case extracted {
    ".subckt pair in tail drain vdd vss"
    "X0 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0"
    "X1 tail in drain tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0"
    "X2 tail in drain tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0"
    "X3 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0"
    "X4 drain drain vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=20u pre_layout=0"
    "X5 drain tail cap_cmim l=6u w=6u"
    "Cw0 drain vss 1.5f"
    ".ends pair"
}

# BAD INPUT
write_case garbled {
    ".subckt pair in tail drain vdd vss"
    "X0 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1x l=0.5u"
    ".ends pair"
}

write_case multiplied {
    ".subckt pair in tail drain vdd vss"
    "X0 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u m=2"
    ".ends pair"
}

write_case resistor_only {
    ".subckt filter a b vss"
    "X0 a b vss rppd l=45u w=0.5u"
    "Cw0 b vss 2f"
    ".ends filter"
}
