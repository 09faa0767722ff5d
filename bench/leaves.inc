* LEAVES
* Each deck supplies vdd, the trim pins and the board at rf, and joins
* det_detector to det_amplifier and fb to out, directly or through its probe.
* The ammeters carry each bias current from its block to the bias block.
xbias vdd 0 vref rst ibias_det ibias_amp ibias_cmp bias
vmeter_det detector_bias ibias_det 0
vmeter_amp amplifier_bias ibias_amp 0
vmeter_cmp comparator_bias ibias_cmp 0
xdetector rf detector_bias det_detector rep vdd 0 detector_pair
xamplifier det_amplifier rep out fb vref rst amplifier_bias vdd 0 amplifier
xcomparator out vref rst trim0 trim1 trim2 comparator_bias data vdd 0 comparator
cdata data 0 10f
xwiring det_amplifier rep out vref rst ibias_det ibias_amp ibias_cmp data 0 denvo_wiring
.include ../ip/denvo_rx.spice

* Decks that start from an operating point include guesses.inc after this file.
* Newton from a single set of guesses fails at slow_cold and in some mismatch
* samples at tt, and ngspice then falls back to a transient operating point with
* rst high. The startup bench must not include it: under uic ngspice takes the
* guesses as initial conditions, and the bias would start already running.
