.subckt detector_pair rf ibias_det det rep vdd vss

* BIAS MIRROR
* 20 um^2 a finger on a long channel, so each side of six fingers matches the other to about 0.35 %
xmirror_in ibias_det ibias_det vdd vdd sg13_lv_pmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 1 pF, so RF from one detector does not reach the other through the shared gate
xbypass ibias_det vdd cap_cmim w=26u l=26u

* SIGNAL DETECTOR
* 218 fF is fifteen times the sense node. The bottom plate faces rf, so its parasitic loads the match and not the diode.
xcouple_signal sense_signal rf cap_cmim w=12u l=12u

* weak inversion at 300 nA and a channel short enough to follow the carrier
xdiode_signal sense_signal sense_signal vss vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* six fingers of the input's size for 300 nA
xsource_signal sense_signal ibias_det vdd vdd sg13_lv_pmos w=6u l=20u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u

* output filter
* 23.5 kohm gives 0.06 us on C1. A lower value loads the sense node at 2.45 GHz and costs step.
xfilter_res_signal sense_signal det vss rppd w=0.5u l=45u
* 55 fF keeps the carrier off det without help from C1
xfilter_cap_signal det vss cap_cmim w=6u l=6u

* REPLICA DETECTOR
xcouple_replica sense_replica vss cap_cmim w=12u l=12u
xdiode_replica sense_replica sense_replica vss vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u

xsource_replica sense_replica ibias_det vdd vdd sg13_lv_pmos w=6u l=20u ng=6 ad=1.14p as=1.44p pd=8.28u ps=10.88u

xfilter_res_replica sense_replica rep vss rppd w=0.5u l=45u
xfilter_cap_replica rep vss cap_cmim w=6u l=6u

.ends detector_pair
