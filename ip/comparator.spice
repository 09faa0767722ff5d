.subckt comparator in ref rst trim0 trim1 trim2 ibias data vdd vss

* LOCAL MIRROR
* strong inversion keeps the pin 0.4 to 0.6 V below vdd at every corner
xm_diode ibias ibias vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* tail of three unit copies
xm_tail_a tail ibias vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_tail_b tail ibias vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_tail_c tail ibias vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT PAIR
* 17.25 and 9.5 um^2 at code 100 for about 0.9 mV sigma. The area is held down because the
* gates load the amplifier's output, and the fingers stay narrow because wide ones lose
* current density in this kit. The 29 and 16 fingers with the hysteresis slice put the
* rising trip near 19 mV.
* own well at the tail, which saves the body effect on headroom at 1.08 V
xm_in drain_in in tail tail sg13_lv_pmos w=29u l=0.5u ng=29 ad=5.66p as=5.66p pd=41.32u ps=41.32u
xm_ref drain_ref ref tail tail sg13_lv_pmos w=16u l=0.5u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u

* TRIM SLICES
* Each slice moves its width from the ref side to the in side when its pin is high.
* The NMOS drain switches are small because they carry a few nA and sit at the loads' low level.
xm_slice0_in slice0_in in tail tail sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_slice0_ref slice0_ref ref tail tail sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_switch0_in drain_in trim0 slice0_in vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_switch0_ref drain_ref trim0_inverted slice0_ref vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xm_slice1_in slice1_in in tail tail sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xm_slice1_ref slice1_ref ref tail tail sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xm_switch1_in drain_in trim1 slice1_in vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_switch1_ref drain_ref trim1_inverted slice1_ref vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xm_slice2_in slice2_in in tail tail sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xm_slice2_ref slice2_ref ref tail tail sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xm_switch2_in drain_in trim2 slice2_in vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_switch2_ref drain_ref trim2_inverted slice2_ref vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* trim pin inverters, small since the pins are static
xm_invert0_p trim0_inverted trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invert0_n trim0_inverted trim0 vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invert1_p trim1_inverted trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invert1_n trim1_inverted trim1 vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invert2_p trim2_inverted trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invert2_n trim2_inverted trim2 vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* HYSTERESIS SLICE
* Like a trim slice, but switched by the output: its width sits on the in side while data
* is low and on the ref side while data is high. One 1u finger would give about 2.5 mV of
* hysteresis and two about 5.5 mV, so it is 1.5u in two fingers for about 4.5 mV.
* The in-side switch takes second rather than data, so the feedback starts before the
* output gate moves.
xm_hysteresis_in hysteresis_in in tail tail sg13_lv_pmos w=1.5u l=0.5u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u
xm_hysteresis_ref hysteresis_ref ref tail tail sg13_lv_pmos w=1.5u l=0.5u ng=2 ad=0.285p as=0.51p pd=2.26u ps=4.36u
xm_hysteresis_switch_in drain_in second hysteresis_in vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_hysteresis_switch_ref drain_ref data hysteresis_ref vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* MIRROR LOAD
* 10 um^2 in strong inversion, about 0.5 mV each referred to the input
* The diode sits on the in side, so drain_ref, the node with the large swing, carries no
* load gate. After a long strong 1 the diode only recharges by its own small decay.
xm_load_in drain_in drain_in vss vss sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_load_ref drain_ref drain_in vss vss sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SECOND STAGE
* The switching level must stay above the mirror's triode region, where drain_ref rests
* and the first stage has little gain. A shorter device switched there at fast_hot, and
* second then crossed the output gate's threshold over several us on a slow ramp.
xm_second_n second drain_ref vss vss sg13_lv_nmos w=0.5u l=3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_second_p second ibias vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT AND RESET HOLD
* A NOR of second and rst at minimum drive, since data loads only a few fF
xm_hold_p hold rst vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_out_p data second hold vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_out_n data second vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_hold_n data rst vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STRONG-INPUT DETECTOR
* A small pair whose in side is eight times its ref side, with its diode mirrored three times
* onto strong, so that strong rises only once in is about 100 mV above ref. That is well above
* the lifted trips, so a bit that sets the lift keeps data high to its end.
* four 0.3u/20u copies in series for about 4 nA, 5 nW at rest
xm_strong_tail_a strong_tail_a ibias vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_strong_tail_b strong_tail_b ibias strong_tail_a vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_strong_tail_c strong_tail_c ibias strong_tail_b vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_strong_tail_d strong_tail ibias strong_tail_c vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 1u fingers as in the main pair, in their own well on strong_tail
xm_strong_in strong_diode in strong_tail strong_tail sg13_lv_pmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xm_strong_ref strong ref strong_tail strong_tail sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 4u long, so that the mirror's leakage at 70 C stays under the ref side's current
xm_strong_diode strong_diode strong_diode vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_strong_mirror strong strong_diode vss vss sg13_lv_nmos w=1.5u l=4u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* CATCH AND RELEASE
* strong pulls held to vss at once. Two 0.3u/20u copies in series, about 9 nA, bring it back
* over about 4 us after strong falls, so the lift outlasts the return of in past the rising trip.
xm_catch held strong vss vss sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_release_a release_a ibias vdd vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_release_b held ibias release_a vdd sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* About 60 fF of gate to vdd, which has no field across it at rest. A gate to vss would tunnel
* at 1.2 V.
xm_held_capacitor vdd held vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LIFT
* While held is low, two unit copies feed the in-side diode, two thirds of the tail. The falling
* trip rises to about 60 mV and the diode does not starve under a large input. At rest the
* switch is off and the copies carry nothing.
xm_inject_switch inject_source held vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_inject_a drain_in ibias inject_source vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_inject_b drain_in ibias inject_source vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comparator
