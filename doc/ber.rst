Bit-error rate and the model fault
==================================

Bit-error rate
--------------

The bit-error curve is a run of the real-number model at tt with noise. Each frame is one idle bit, the pattern 101100 and one idle bit at 125 kb/s, started from rest as the transistor benches start from their operating point, and read as the receiver benches read it. White Gaussian noise enters at the detector's noise input, sized so that the model's output carries the variance that .noise gives over the measured band. Each power has its own seed, so that one point can be run again alone.

The run below is ``make ber MODEL_RUN=build/model_tt`` (2500 frames, 20,000 bits a power, Verilator). It was first made on the work tree just before commit 1e98e1f, on the parameters of a model bench run there. It was made again, with the same errors at every power, on the work tree just before the commit that moved the model's scripts to model/bench/, on the parameters of ``signoff sim signoff/denvo.toml model --corner tt --samples 0 --out build/model_tt`` run there. That run's parameters equal those of the CI run of e68cc1a at tt to the digits that the datasheet prints. The transistor runs have the drawn blocks extracted and the bias block schematic. The table is copied from build/ber/ber.txt, which model/bench/ber.tcl writes. The model bench run gave a noise density of 175.3 nV/rtHz at the detector's input, 3.66 mV rms at out over the band, and an estimated sensitivity of -54.90 dBm.

.. list-table::
   :header-rows: 1

   * - power (dBm)
     - seed
     - errors in 20,000 bits
     - bit-error rate
   * - -60
     - 101
     - 14886
     - 0.744
   * - -59
     - 102
     - 14830
     - 0.742
   * - -58
     - 103
     - 14568
     - 0.728
   * - -57
     - 104
     - 13987
     - 0.699
   * - -56
     - 105
     - 12510
     - 0.626
   * - -55
     - 106
     - 9793
     - 0.490
   * - -54
     - 107
     - 6011
     - 0.301
   * - -53
     - 108
     - 1841
     - 9.2e-2
   * - -52
     - 109
     - 118
     - 5.9e-3
   * - -51
     - 110
     - 2
     - 1.0e-4
   * - -50
     - 111
     - 0
     - below 5e-5
   * - -49
     - 112
     - 1
     - 5e-5
   * - -48
     - 113
     - 0
     - below 5e-5
   * - -47
     - 114
     - 1
     - 5e-5
   * - -46
     - 115
     - 1
     - 5e-5
   * - -45
     - 116
     - 3
     - 1.5e-4
   * - -44
     - 117
     - 1
     - 5e-5

The rate falls below 1e-3 between -52 and -51 dBm, about 3 dB above the 10 dB SNR estimate. That estimate counts the noise only within the band's -3 dB edges, while the comparator also sees the skirts, and a false rising edge anywhere in a frame's idle bits costs a bit or the whole frame.

Above -51 dBm a floor of one to three errors in 20,000 bits remains, the same at every power. A scratch copy of the testbench that prints each failing frame shows them at -51, -49, -47, -46 and -45 dBm with the same seeds: each is a 0 bit or an idle bit read as 1 after the output noise alone crossed the rising trip, 19.0 mV above vref and about five times the band's rms noise. The floor sets the rate of false wake-ups with no carrier, which a correlating wake-up code would remove.

The curve is doc/ber.png.

The trips at the threshold's ends
---------------------------------

A part's threshold error is an input offset of the OTA and the comparator, so it moves the rising and the falling trip alike. ``make ber`` runs the model again at -50 and -52 dBm with both trips moved, for five cases:

* nominal, the model bench's trips of 19.05 and 11.86 mV,
* each end untrimmed, moved by the error at the mean less and plus three standard deviations of ``make mismatch``, -7.47 and 7.17 mV (200 samples, doc/mismatch.rst),
* each end trimmed, moved by the residual that the best code leaves.

The code steps are the comparator bench's rising trips for codes 000 to 111 at tt, less that of the untrimmed code 100 (the trim row of the datasheet's reported figures, CI run of e68cc1a). They are -10.21, -7.71, -5.18, -2.61, 0, 2.69, 5.45 and 8.30 mV. As in the trim search (tools/trim.tcl), the best code for a part is the one that brings its trip nearest the nominal. A part at the low end moved by 8.30 mV at code 111 lands 0.83 mV high, and one at the high end moved by -7.71 mV at code 001 lands 0.54 mV low. The comparator bench measures each code's rising trip only, and the runs move the falling trip by the same step, as an offset of the pair would move it. These residuals also take the steps of a part without mismatch as exact for a part at an end. The trim bench's 30 samples in the same CI run left -2.46 to 1.91 mV at three sigma (threshold_trimmed), so a trimmed part may sit further from the nominal than these two.

Each case runs 2500 frames (20,000 bits) on the sweep's seed for its power, so the nominal case repeats the sweep's point. The runs are the same ``make ber`` as above, and the table is copied from build/ber/ends.txt.

.. list-table::
   :header-rows: 1

   * - case
     - code
     - rising and falling trip (mV)
     - power (dBm)
     - seed
     - bits
     - errors
   * - nominal
     - 100
     - 19.05, 11.86
     - -50
     - 111
     - 20,000
     - 0
   * - low end, untrimmed
     - 100
     - 11.58, 4.39
     - -50
     - 111
     - 20,000
     - 1320
   * - low end, trimmed
     - 111
     - 19.88, 12.69
     - -50
     - 111
     - 20,000
     - 0
   * - high end, untrimmed
     - 100
     - 26.22, 19.03
     - -50
     - 111
     - 20,000
     - 0
   * - high end, trimmed
     - 001
     - 18.51, 11.32
     - -50
     - 111
     - 20,000
     - 0
   * - nominal
     - 100
     - 19.05, 11.86
     - -52
     - 109
     - 20,000
     - 118
   * - low end, untrimmed
     - 100
     - 11.58, 4.39
     - -52
     - 109
     - 20,000
     - 1497
   * - low end, trimmed
     - 111
     - 19.88, 12.69
     - -52
     - 109
     - 20,000
     - 194
   * - high end, untrimmed
     - 100
     - 26.22, 19.03
     - -52
     - 109
     - 20,000
     - 4516
   * - high end, trimmed
     - 001
     - 18.51, 11.32
     - -52
     - 109
     - 20,000
     - 93

The untrimmed low end fails at -50 dBm on noise. Its rising trip sits 3.2 times the band's rms noise above vref, and the run counted 751 rising edges of data beyond the carrier's 5000. With the noise off the same trips read every bit right, and losing a 1 bit would take a dip of more than 8 sigma below the swing, so every error follows an edge of noise. The untrimmed high end still reads every bit at -50 dBm but misses 4516 bits at -52 dBm, about as many as a nominal part misses between -53 and -54 dBm on the sweep, so it gives up about 1.5 dB of sensitivity. Trimmed, both ends read every bit at -50 dBm, and at -52 dBm they miss 194 and 93 bits against the nominal 118, in the order of their residuals.

Noise edges and the trim code
-----------------------------

The datasheet's trim procedure counts the rising edges of data over 1 s with no carrier at each code and keeps the lowest code with at most 120. ``make ber`` counts the same edges in the model at tt for three parts, each at all eight codes: one without mismatch and one at each end of the spread above. Each run is 15152 frames with the carrier at -200 dBm, which listen for 1.00 s in all, on seed 301. The model listens in 66 us frames from the release of rst, which leave out most of the noise below about 15 kHz. By the model's transfer function that is about 6 % of the variance at out, which at the nominal trip could cut the count by about a factor of two against a tester's continuous count. The table is copied from build/ber/edges.txt.

.. list-table::
   :header-rows: 1

   * - code
     - step from 100 (mV)
     - edges, part without mismatch
     - edges, low end (-7.47 mV)
     - edges, high end (7.17 mV)
   * - 000
     - -10.21
     - 43358
     - 74254
     - 617
   * - 001
     - -7.71
     - 14575
     - 98478
     - 58
   * - 010
     - -5.18
     - 3154
     - 82102
     - 3
   * - 011
     - -2.61
     - 424
     - 41407
     - 0
   * - 100
     - 0
     - 36
     - 12870
     - 0
   * - 101
     - 2.69
     - 1
     - 2329
     - 0
   * - 110
     - 5.45
     - 0
     - 256
     - 0
   * - 111
     - 8.30
     - 0
     - 18
     - 0

At the low end's three lowest codes the falling trip lies below vref, so data stays high for longer, and the count at 000 falls below that at 001. Every such count lies far above the limit.

The nominal part's count falls from 424 at code 011 to 36 at code 100. The limit of 120 lies near their geometric mean, which puts the boundary about half a step below the nominal trip, where the nearest-code rule changes its choice too. The procedure therefore picks 100 for the nominal part, 111 for the low end (256 edges at 110, 18 at 111) and 001 for the high end (617 at 000, 58 at 001), the codes that the trim search's rule picks above, and the trimmed runs above read every bit at -50 dBm on those codes.

Near the nominal trip the count falls about twelvefold over a step of 2.6 mV, so a factor of two in the count moves the boundary by about 0.7 mV of trip. With every count doubled the three choices stay the same, although the high end's 58 at code 001 would then come within 4 of the limit. The count holds a part's rate of false wake-ups rather than its trip, so a part with more noise at out than the model is trimmed higher than the nearest code.

The model fault
---------------

The second circuit fault, tests/faults/detector_bias_narrow.patch, draws the bias block's output copy for the detector pair 0.2 um wide instead of 2 um, so both detectors run near a tenth of their current. In signoff/denvo.toml it is aimed at band_high, which it breaks without an RF run (67.7 kHz at tt against at least 150 kHz). We do not aim it at the model's rows, since the model's parameters and the transistor reference both come from the patched netlist and the sensitivity estimate has about 5 dB of margin.

``make fault-model`` runs the model bench at tt on the project and on a patched copy, side by side. The table below is copied from what it printed in its run on the sources of commit 1e98e1f, before that commit was made.

.. list-table::
   :header-rows: 1

   * - figure
     - project
     - with the slip
   * - ``detector_step_mv``
     - -0.7082
     - -0.6
   * - ``detector_exponent``
     - 0.9994
     - 1.02
   * - ``detector_pole_khz``
     - 346.1
     - 64.87
   * - ``band_high_khz``
     - 204.2
     - 67.7
   * - ``cascade_high_khz``
     - 220.8
     - 62.9
   * - ``transistor_swing_mv``
     - 35.53
     - 28.36
   * - ``model_swing_mv``
     - 35.69
     - 22.34
   * - ``noise_rms_uv``
     - 3657
     - 3623
   * - ``noise_density_nv_rthz``
     - 175.3
     - 312.8
   * - ``snr_db``
     - 19.79
     - 15.8
   * - ``swing_error_db``
     - 0.03941
     - -2.072
   * - ``sensitivity_dbm``
     - -54.9
     - -52.84

The slip takes the detector pole from 346 to 65 kHz and the whole band's upper edge from 204 to 68 kHz. The estimated sensitivity moves by only 2 dB and still meets its row, as expected of a figure with 5 dB of margin. The model's amplitude falls 2.1 dB below the transistors' here, outside the 1.5 dB of model_agreement. Over the middle half of the 1 bit the model's single pole at 65 kHz reaches 73 % of gain times step (22.3 against 30.6 mV), while the transistors reach 93 %, so the slowed detector is not one pole either. model_agreement would therefore fail on this slip too, at the cost of the RF runs, and the fault stays aimed at band_high, which a run of a few seconds settles.
