.subckt detector_pair rf ibias_det det rep vdd vss
X1 vss sense_signal sense_signal vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X7 sense_signal det vss rppd l=45u w=0.5u
Cw0 det vss 4.7e-15
.ends detector_pair
.subckt amplifier det rep out fb vref rst ibias vdd vss
X2 drain_minus inn tail tail sg13_lv_pmos w=2.5u l=1u
+ ad=0.85p as=0.85p pd=5.68u ps=5.68u m=2 pre_layout=0
.ends amplifier
