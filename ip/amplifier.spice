.subckt amplifier det rep out fb vref rst ibias vdd vss

* BIAS MIRROR

* 50 nA from ibias to a 0.8 uA tail through 16 fingers of the diode's size
xdiode ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtail tail ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u

* INPUT PAIR

* Only 5 um^2 a side, because the gate tunnelling into inn and inp must stay
* below 4 pA at fast_hot. That area leaves 1.4 mV sigma. The wells sit on the
* tail, which lowers |Vgs| and the leakage with it.
xpair_minus_a drain_minus inn tail tail sg13_lv_pmos w=2.5u l=1u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xpair_plus_a drain_plus inp tail tail sg13_lv_pmos w=2.5u l=1u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xpair_plus_b drain_plus inp tail tail sg13_lv_pmos w=2.5u l=1u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xpair_minus_b drain_minus inn tail tail sg13_lv_pmos w=2.5u l=1u ad=0.85p as=0.85p pd=5.68u ps=5.68u

* NMOS MIRRORS

* Each NMOS is a long lower device under a wide upper one on the same gate.
* A single long lv NMOS shows an Early voltage near 10 V at 0.4 uA, which cost
* a dB of closed-loop gain. The split device reaches about 45 V.
* lower 0.5u/16u for strong inversion and 0.5 mV sigma at the input
xload_minus_lower split_minus drain_minus vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* upper 4u/4u stays saturated with the lower device near 0.2 V
xload_minus_upper drain_minus drain_minus split_minus vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcopy_minus_lower split_mirror drain_minus vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcopy_minus_upper mirror drain_minus split_mirror vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xload_plus_lower split_plus drain_plus vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_plus_upper drain_plus drain_plus split_plus vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcopy_plus_lower split_out drain_plus vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcopy_plus_upper out drain_plus split_out vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS MIRROR

* 1u/5u for strong inversion, an Early voltage near 60 V and a pole above 5 MHz
xsource_diode mirror mirror vdd vdd sg13_lv_pmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsource_out out mirror vdd vdd sg13_lv_pmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CAPACITORS

* C1 2.4 pF and C2 40 fF for C1/C2 = 60. There is no load MIM: the
* comparator's 125 fF input already gives over 110 degrees of phase margin.
xc1_minus det inn cap_cmim w=40u l=40u
xc1_plus rep inp cap_cmim w=40u l=40u
xc2_minus inn fb cap_cmim w=5.12u l=5.12u
xc2_plus inp vref cap_cmim w=5.12u l=5.12u

* PSEUDO-RESISTORS

* Both devices take their gate and well from the fb or vref end, so the gate
* current of the pair flows forward through one long diode. A back-to-back
* pair would block it and lift inn and inp by a volt at tt. 1u/34u each keeps
* the lower edge below 700 Hz at fast_hot, and slow_cold then drops 135 mV.
xpseudo_minus_a middle_minus fb inn fb sg13_lv_pmos w=1u l=34u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_minus_b fb fb middle_minus fb sg13_lv_pmos w=1u l=34u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_plus_a middle_plus vref inp vref sg13_lv_pmos w=1u l=34u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_plus_b vref vref middle_plus vref sg13_lv_pmos w=1u l=34u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RESET SWITCHES

* minimum size, since gate overlap and junction leakage land on inn and inp
xswitch_minus inn switch_gate fb vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xswitch_plus inp switch_gate vref vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum inverter for a static gate level
xinverter_p switch_gate rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinverter_n switch_gate rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* estimated wire loads
cw_inn inn vss 4f
cw_inp inp vss 4f
cw_tail tail vss 3f
cw_drain_minus drain_minus vss 2f
cw_drain_plus drain_plus vss 2f
cw_mirror mirror vss 2f
cw_split_minus split_minus vss 1f
cw_split_plus split_plus vss 1f
cw_split_mirror split_mirror vss 1f
cw_split_out split_out vss 1f
cw_middle_minus middle_minus vss 2f
cw_middle_plus middle_plus vss 2f
cw_switch_gate switch_gate vss 2f

.ends amplifier
