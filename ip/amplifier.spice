.subckt amplifier det rep out fb vref rst ibias vdd vss

* BIAS MIRROR

* 50 nA from ibias to a 0.6 uA tail through 12 fingers of the diode's size
xdiode ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtail tail ibias vdd vdd sg13_lv_pmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u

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
xload_plus_lower split_plus drain_plus vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_plus_upper drain_plus drain_plus split_plus vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* The copies are two fingers of the load, so the output stage carries twice the
* input current. That buys 1.5 times the transconductance at out of a 0.8 uA tail
* with 1:1 mirrors for 0.2 uA more, which the upper band edge needs at slow_cold.
xcopy_minus_lower split_mirror drain_minus vss vss sg13_lv_nmos w=1u l=16u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xcopy_minus_upper mirror drain_minus split_mirror vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcopy_plus_lower split_out drain_plus vss vss sg13_lv_nmos w=1u l=16u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xcopy_plus_upper out drain_plus split_out vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* PMOS MIRROR

* 1.5u/5u for strong inversion at 0.6 uA, an Early voltage near 60 V and a pole above 5 MHz
xsource_diode mirror mirror vdd vdd sg13_lv_pmos w=1.5u l=5u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsource_out out mirror vdd vdd sg13_lv_pmos w=1.5u l=5u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* CAPACITORS

* C1 2.4 pF and C2 40 fF for C1/C2 = 60. There is no load MIM: the
* comparator's 125 fF input already gives over 110 degrees of phase margin.
* Each C1 is four 20 um units, since the kit's MIM generator stops at 30 um.
* Four units give 2.413 pF and C1/C2 = 60.1.
xc1_minus_1 det inn cap_cmim w=20u l=20u
xc1_minus_2 det inn cap_cmim w=20u l=20u
xc1_minus_3 det inn cap_cmim w=20u l=20u
xc1_minus_4 det inn cap_cmim w=20u l=20u
xc1_plus_1 rep inp cap_cmim w=20u l=20u
xc1_plus_2 rep inp cap_cmim w=20u l=20u
xc1_plus_3 rep inp cap_cmim w=20u l=20u
xc1_plus_4 rep inp cap_cmim w=20u l=20u
xc2_minus inn fb cap_cmim w=5.12u l=5.12u
xc2_plus inp vref cap_cmim w=5.12u l=5.12u

* PSEUDO-RESISTORS

* Every device takes its gate and well from the fb or vref end, so the gate
* current of the pair flows forward through one long diode. A back-to-back pair
* would block it and lift inn and inp by a volt at tt. Four 1u/17u devices in
* series a side keep the lower edge below 1 kHz at fast_hot. They are four so
* that the layout folds them into a compact well: its junction loads out.
xpseudo_minus_1 middle_minus_1 fb inn fb sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_minus_2 middle_minus_2 fb middle_minus_1 fb sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_minus_3 middle_minus_3 fb middle_minus_2 fb sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_minus_4 fb fb middle_minus_3 fb sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_plus_1 middle_plus_1 vref inp vref sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_plus_2 middle_plus_2 vref middle_plus_1 vref sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_plus_3 middle_plus_3 vref middle_plus_2 vref sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpseudo_plus_4 vref vref middle_plus_3 vref sg13_lv_pmos w=1u l=17u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RESET SWITCHES

* minimum size, since gate overlap and junction leakage land on inn and inp
xswitch_minus inn switch_gate fb vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xswitch_plus inp switch_gate vref vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum inverter for a static gate level
xinverter_p switch_gate rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xinverter_n switch_gate rst vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends amplifier
