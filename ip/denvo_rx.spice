.subckt denvo_rx rf data trim0 trim1 trim2 vdd vss

* SIGNAL CHAIN
xdetector rf ibias_det det rep vdd vss detector_pair
* out and fb are joined here, so that the loop bench can open the joint
xamplifier det rep out out vref rst ibias_amp vdd vss amplifier
xcomparator out vref rst trim0 trim1 trim2 ibias_cmp data vdd vss comparator

* BIAS
xbias vdd vss vref rst ibias_det ibias_amp ibias_cmp bias

* ESTIMATED WIRE LOADS
* About 0.08 fF/um of Metal2 over field, for the routes of the planned floorplan.
cw_det det vss 4f
cw_rep rep vss 4f
cw_out out vss 6f
cw_vref vref vss 12f
cw_rst rst vss 12f
cw_ibias_det ibias_det vss 8f
cw_ibias_amp ibias_amp vss 6f
cw_ibias_cmp ibias_cmp vss 8f
cw_data data vss 3f
.ends denvo_rx
