* Written for tests/fingers.test by tclsh tests/cases/fingers/write_cases.tcl,
* in the form of signoff's extracted netlists; no extractor made it.
.subckt pair in tail drain vdd vss
X0 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u m=2
.ends pair
