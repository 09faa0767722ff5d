* Written for tests/fingers.test by tclsh tests/cases/fingers/write_cases.tcl,
* in the form of signoff's extracted netlists; no extractor made it.
.subckt pair in tail drain vdd vss
X0 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X1 tail in drain tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 tail in drain tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 drain in tail tail sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X4 drain drain vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=20u pre_layout=0
X5 drain tail cap_cmim l=6u w=6u
Cw0 drain vss 1.5f
.ends pair
