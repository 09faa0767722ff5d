* Written for tests/fingers.test by tclsh tests/cases/fingers/write_cases.tcl,
* in the form of signoff's extracted netlists; no extractor made it.
.subckt filter a b vss
X0 a b vss rppd l=45u w=0.5u
Cw0 b vss 2f
.ends filter
