* noise case
.param vdd=1.2
.include cells.spice
xdetector rf detector_bias det_detector rep vdd 0 detector_pair
xamplifier det_amplifier rep out fb vref rst amplifier_bias vdd 0
+ amplifier
rsource rf_board 0 50
