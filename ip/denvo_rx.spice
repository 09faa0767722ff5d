.subckt denvo_rx rf data trim0 trim1 trim2 vdd vss

* SIGNAL CHAIN
xdetector rf ibias_det det rep vdd vss detector_pair
* out and fb are joined here, so that the loop bench can open the joint
xamplifier det rep out out vref rst ibias_amp vdd vss amplifier
xcomparator out vref rst trim0 trim1 trim2 ibias_cmp data vdd vss comparator

* BIAS
xbias vdd vss vref rst ibias_det ibias_amp ibias_cmp bias

xwiring det rep out vref rst ibias_det ibias_amp ibias_cmp data vss denvo_wiring
.ends denvo_rx

* ESTIMATED WIRE LOADS
* About 0.08 fF/um of Metal2 over field, for the routes of the planned floorplan.
* The n-wells of the amplifier's pseudo-resistors sit on fb, which is out, and on
* vref. Neither the MOS model nor the extraction carries their junction to the
* substrate, so it is carried here as drawn: four 1u/17u strips folded into one
* well of 6.93 by 18.3 um a side, 31.5 fF at 0.45 V and 29.0 fF at 0.75 V by the
* kit's ddnwpsub diode. A fixed 31 fF stands in for the diode, whose DC model
* stopped the threshold and powerup runs on a time step too small.
.subckt denvo_wiring det rep out vref rst ibias_det ibias_amp ibias_cmp data vss
cw_det det vss 4f
cw_rep rep vss 4f
cw_out out vss 6f
cwell_fb out vss 31f
cw_vref vref vss 12f
cwell_vref vref vss 31f
cw_rst rst vss 12f
cw_ibias_det ibias_det vss 8f
cw_ibias_amp ibias_amp vss 6f
cw_ibias_cmp ibias_cmp vss 8f
cw_data data vss 3f
.ends denvo_wiring
