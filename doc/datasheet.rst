Denvo datasheet
===============

Design
------

Denvo is a 2.45 GHz on-off-keyed wake-up receiver, built as a hard macro on IHP SG13G2 for the always-on radio of a wearable patch. It decodes 125 kb/s OOK at -50 dBm of available power and draws under 4 uW from a 1.2 V supply.

The matched RF input drives a diode-connected NMOS envelope detector through a coupling MIM. A PMOS source biases the diode at 300 nA in weak inversion, and its drain falls by a fraction of a millivolt while the carrier is on. A replica detector with no RF input sits beside it. The two outputs drive the two inputs of a capacitively coupled amplifier through matched 2.4 pF capacitors, so that supply and bias drift of the detectors is common mode. The amplifier's feedback capacitors and PMOS pseudo-resistors around a symmetric OTA give about 34 dB of gain between roughly 100 Hz and 200 kHz. A hysteretic comparator with three static trim pins slices the amplifier output against the OTA's reference into the CMOS bit ``data``, and after a strong 1 it lifts its falling trip for a few microseconds so that data falls early on out's return. A beta-multiplier reference biases the chain and holds it in reset after a power-up from a discharged supply until its timer has charged. The timer charges during the supply ramp, so on a 1 ms ramp at fast_hot the release comes less than 1 ms after the bias is good. A supply that drops to 0 V for 20 us and returns does not reset the macro at slow_cold, and data then goes high with no carrier. Both cases come from runs of the extracted core outside the project's benches, and no bench covers them (doc/design_review.rst, I1).

::

            board                          denvo_rx
   50 ohm -- series L, Q = 15 --+-- rf --> detector_pair -- det --> amplifier -- out --+--> comparator --> data
             pad and ESD 100 fF -+          signal, replica -- rep --> OTA, C1, C2,  <-- fb +      ^    ^
                                                  ^                   pseudo-R        ^ vref, rst  trim0..2
                                                  +-------------- bias ---------------+------+
                                          beta multiplier, start-up, rst timer, vref, three current outputs

The detector pair, the amplifier and the comparator are drawn in Magic from the kit's device generators and simulated from their extracted netlists. The bias block and the wiring between the blocks stay schematic, with estimated wire loads and the pseudo-resistors' n-well junctions carried by hand.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
     - legal levels
   * - rf
     - input
     - RF after the board's series inductor, DC blocked inside
     - 2.45 GHz carrier, keyed on and off; decoded from the sensitivity below up to the largest input in the table under Results; the short frame at -10 dBm runs through at tt, but data stays high after it (doc/crossings.rst)
   * - data
     - output
     - CMOS bit, high while the carrier is on, held low while the macro is in reset
     - drives up to 10 fF
   * - trim0, trim1, trim2
     - input
     - static comparator trim code, found for each part at test (see Trim); 100 (trim2 high) is the untrimmed code
     - tied to vdd or vss, never left open or switched in use
   * - vdd
     - supply
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground and substrate
     - 0 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 1.08 to 1.32 V, ramped in 1 us to 1 ms from a discharged supply
   * - temperature
     - 0 to 70 C
   * - data rate
     - 125 kb/s, read from data's first rising edge, each bit sampled 4 us after its start
   * - board
     - 50 ohm source, series inductor of 34.3 nH at a Q of 15, 100 fF of pad and ESD at rf

The corners are tt (1.2 V, 27 C), slow_cold (ss devices, wcs passives, 1.08 V, 0 C) and fast_hot (ff devices, bcs passives, 1.32 V, 70 C).

Trim
----

Every part is trimmed at test, and its code is then tied off on the board. Before trim the decision threshold spreads by about 7.5 mV either way at three sigma (Reported figures). In the model at tt a part at the low end of that spread wakes on noise and misses bits at -50 dBm, and one at the high end loses about 1.5 dB of sensitivity (``make ber``, doc/ber.rst). Raising the code by one raises the rising trip by 2.5 to 2.9 mV (Reported figures), and code 100 leaves the trips where the design puts them.

The tester finds the code from the false wake-ups that output noise causes with no carrier. Their count falls by about a factor of ten for each code near the right one, so it marks the trip without an analog pin:

1. Mount the part on its board at 1.2 V and 27 C, with rf terminated and no carrier.
2. Drive code 000 on the trim pins, power the part up and wait 4 s, the span that ``powerup`` follows while the amplifier's inputs settle.
3. Count the rising edges of data over 1 s, and note whether data is low at the end of the count.
4. Drive the next code up, wait 10 ms and count again, up to code 111.
5. The part's code is the lowest code with at most 120 edges and data low at the end of its count. A part with no such code is rejected.

The procedure takes about 12 s a part. The check that data is low rejects a code whose falling trip lies so far below out's noise that data stays high. The limit of 120 edges lies near the geometric mean of the counts that the model at tt gives for a part without mismatch at codes 011 and 100, about half a step below the nominal trip. On the model's parts at both ends of the spread the procedure picks the code whose trip lies nearest the nominal (doc/ber.rst). The count holds a part's rate of false wake-ups rather than its trip in millivolts, so a part with more noise at out than the model is trimmed a little higher.

Results
-------

The table holds every row of the specification and of the project, one line for each view in which it was run. The views are:

* extracted core: the detector pair, the amplifier and the comparator from their extracted netlists (C only, fingers joined), the bias block from its schematic,
* extracted: a drawn block alone in its own configuration, from its extracted netlist,
* model: the real-number model, with its parameters from extracted-core runs at the same corner.

Sensitivity is an estimate, because ngspice devices are silent in transient. The model bench integrates the .noise output density over the measured band and finds the input power at which the model's noise-free swing reaches 10 dB of SNR. The schematic view, from a run outside CI on the sources of f58f200, is not repeated here, since the comparator has changed since.

.. RESULTS: written by tools/results.tcl

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - view
     - tt
     - slow_cold
     - fast_hot
   * - power
     - at most 4.0
     - uW
     - extracted core
     - 3.632
     -
     -
   * - decode_typ
     - at most 0
     - bits
     - extracted core
     - 0
     -
     -
   * - decode_corners
     - at most 0
     - bits
     - extracted core
     - 0
     - 0
     - 0
   * - band_low
     - at most 1000
     - Hz
     - extracted core
     - 104.9
     - 31.56
     - 600.8
   * - band_high
     - at least 150
     - kHz
     - extracted core
     - 200.4
     - 159.2
     - 260.8
   * - phase_margin
     - at least 60
     - deg
     - extracted core
     - 106.3
     - 109
     - 102
   * - startup
     - at most 100
     - us
     - extracted core
     - 26.66
     - 33.69
     - 46.03
   * - threshold_error
     - at least -10, at most 10
     - mV
     - extracted core
     - -6.818 to 6.22
     -
     -
   * - threshold_trimmed
     - at least -5, at most 5 (stretch)
     - mV
     - extracted core
     - -2.132 to 2.48
     -
     -
   * - sensitivity
     - at most -50
     - dBm
     - model
     - -54.92
     -
     -
   * - sensitivity_stretch
     - at most -55 (stretch)
     - dBm
     - model
     - -54.92
     -
     -
   * - model_agreement
     - at least -1.5, at most 1.5
     - dB
     - model
     - 0.04317
     - -0.01457
     - 0.0493
   * - powerup_quiet
     - at most 0
     - edges
     - none
     - no value
     -
     -
   * - comparator_fall
     - at most 1.0
     - us
     - extracted core
     - 0.416
     - 0.49
     - 0.387
   * - comparator_lift
     - at most 3.5
     - us
     - extracted core
     - 2.544
     - 2.807
     - 2.365
   * - powerup_settled
     - at most 5
     - mV
     - none
     - no value
     -
     -
   * - decode_strong
     - at most 0
     - bits
     - extracted core
     - 0
     - 1
     - 0
   * - fall_margin_corners
     - at least 2.0
     - us
     - extracted core
     - 2.907
     - 2.341
     - 3.277
   * - fall_margin_strong
     - at least 2.0
     - us
     - extracted core
     - 0.5204
     - 7.698
     - 2.199
   * - strong_rest
     - at least -3, at most 3
     - mV
     - extracted core
     - 13.98
     - 11.33
     - -72.31
   * - power_budget
     - at most 3.78
     - uW
     - extracted core
     - 3.632
     -
     -
   * - sensitivity_margin
     - at most -54.7
     - dBm
     - model
     - -54.92
     -
     -
   * - det_resistance
     - at least 100, at most 150
     - kohm
     - extracted
     - 129.4
     - 129.2
     - 126.3
   * - closed_loop_gain
     - at least 33, at most 36
     - dB
     - extracted
     - 33.98
     - 34.12
     - 33.56
   * - rising_trip
     - at least 14, at most 23
     - mV
     - extracted
     - 18.98
     - 17.29
     - 18.48

From `.ci/run` on a clean clone of commit b00c99b (README.md), which exited 1: powerup stopped at fast_hot.

.. END OF RESULTS

Reported figures
----------------

These figures are reported and bound by no row. Each names its run. The chain runs have the drawn blocks extracted and the bias block schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - S11 at 2.45 GHz, tt
     - -31.6 dB
     - rx_typ in the CI run named under Results
   * - area of the drawn detector pair, amplifier and comparator
     - 9438.5, 9576 and 2474.3 um^2
     - the block configurations in the same CI run
   * - swing at out, -50 dBm at tt and -44 dBm at tt, slow_cold and fast_hot
     - 35.5, then 137.8, 158.9 and 114.1 mV
     - rx_typ and rx_corners in the same CI run
   * - out's rest level against vref before and after the -44 dBm frame
     - 0.47 and 2.62 mV at tt, 0.18 and 2.05 mV at slow_cold, 0.82 and 1.31 mV at fast_hot
     - rx_corners in the same CI run
   * - estimated sensitivity at slow_cold and fast_hot
     - -55.56 and -54.00 dBm
     - the model bench in the same CI run
   * - comparator's fall after a 300 mV and a 40 mV bit, tt, slow_cold and fast_hot
     - 2.54 and 2.67 us, 2.81 and 3.12 us, 2.37 and 2.37 us
     - comparator in the same CI run
   * - comparator rising trip for trim codes 000 to 111, tt
     - 8.77, 11.26, 13.79, 16.37, 18.98, 21.67, 24.43 and 27.28 mV above ref
     - comparator in the same CI run, the comparator alone on the bias block
   * - threshold error, 3 sigma of 200 samples on another seed set
     - -7.19 to 6.80 mV
     - ``make mismatch``, doc/mismatch.rst
   * - band, loop, startup and comparator rows at the four crossing corners
     - met
     - ``make crossings``, doc/crossings.rst
   * - largest input decoded, short frame of two 1 bits and a 0
     - -20 dBm at tt and fast_hot; at slow_cold the -20 dBm frame reads one bit wrong; the six-bit pattern decodes at -44 dBm at every corner
     - ``rx_strong`` and ``rx_corners`` in the CI run named under Results; the crossings and the copies at -30 and -40 dBm in doc/crossings.rst predate the comparator's lift
   * - the short frame at -10 dBm, tt
     - runs through, 2 bit errors, out 27 mV above vref at the end, 2.92 uW
     - ``make overload``, doc/crossings.rst
   * - supply power on the short frame at -20 dBm
     - 3.69 uW at tt, 2.43 uW at slow_cold and 5.69 uW at fast_hot, averaged over the simulator's own points. The figures given here before came from samples 100 ns apart, which alias the carrier, and ran 1.1 uW high at tt (doc/design_notes.rst, "The sampled supply power aliased the carrier"). The crossings' and the schematic's figures were sampled the same way and are withdrawn until those runs are repeated.
     - ``rx_strong`` in the CI run named under Results
   * - bit-error rate of the model at tt
     - below 1e-3 from -51 dBm
     - ``make ber``, doc/ber.rst

The real-number model
---------------------

The model in model/ is one SystemVerilog module a block, wired by a top denvo_rx with real-valued nets and stepped every 10 ns. The detector turns the available RF power into a step on det by a power law with one output pole and adds its noise input before that pole. The amplifier is a first-order high-pass and a first-order low-pass at its measured edges, with its gain and its output held within its measured limits, and its reset closes the pseudo-resistor switches. The comparator rises and falls at its measured trips after its measured delays, and holds data low in reset. Its trip is that of the untrimmed code 100.

The model bench (``model`` in signoff/denvo.toml, model/bench/model_bench.tcl) characterises the blocks at each corner and writes the parameters that the model reads:

* the detector pair's step at -50 and -56 dBm, loaded by the amplifier, from two short runs of the receiver, and the power law's exponent from the two,
* the detector's output pole, the amplifier's gain and edges and the whole band from an .ac of the leaves through the series probe,
* the output noise from a .noise over the same span, with a lone rppd resistor checked against 4kTR,
* out's rest level, its limits, the comparator's trips on a slow ramp and its delays on a step, from a transient of the leaves.

.. PARAMETERS: written by tools/parameters.tcl

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - slow_cold
     - fast_hot
   * - ``detector_power_dbm``
     - dBm
     - -50
     - -50
     - -50
   * - ``detector_step_v``
     - mV
     - -0.7082
     - -0.825
     - -0.5905
   * - ``detector_exponent``
     - 1
     - 0.9994
     - 1.001
     - 0.9987
   * - ``detector_pole_hz``
     - kHz
     - 346.1
     - 267.8
     - 466.4
   * - ``amplifier_gain``
     - V/V
     - -51
     - -51.45
     - -49.59
   * - ``amplifier_low_hz``
     - Hz
     - 106.4
     - 31.81
     - 614.3
   * - ``amplifier_high_hz``
     - kHz
     - 339.9
     - 274.3
     - 432.3
   * - ``amplifier_rest_v``
     - mV
     - 0.5255
     - -0.01721
     - 0.812
   * - ``amplifier_top_v``
     - mV
     - 697.3
     - 586.5
     - 778.4
   * - ``amplifier_bottom_v``
     - mV
     - -325.9
     - -346.2
     - -301.3
   * - ``comparator_rise_v``
     - mV
     - 19.05
     - 18.66
     - 18.74
   * - ``comparator_fall_v``
     - mV
     - 11.86
     - 10.72
     - 11.59
   * - ``comparator_rise_delay_s``
     - us
     - 0.9086
     - 1.045
     - 1.104
   * - ``comparator_fall_delay_s``
     - us
     - 1.322
     - 1.739
     - 0.7678
   * - ``noise_density_v_rthz``
     - nV/rtHz
     - 175.3
     - 193.9
     - 158.2

From the model bench in the CI run named under Results.

.. END OF PARAMETERS

The same bench runs the model in Verilator and in Icarus, checks that both give the same amplitude and bits, and prints two figures:

* ``swing_error_db``, the model's output amplitude for the -50 dBm pattern against the transistors', with the model's noise off. Both sides take the mean of out over the middle half of the first 1 bit less its mean over the idle bit. The transistor side is the receiver with extracted core blocks, sent one idle bit, one 1 bit and one idle bit, 10 to 13 minutes of CPU at tt (README.md gives the runs).
* ``sensitivity_dbm``, an estimate, since ngspice devices are silent in transient. The output noise of the .noise run is integrated over the measured -3 dB band. The SNR at each input power is the model's noise-free amplitude squared over that variance, and the sensitivity is the power at which the SNR reaches 10 dB.

For bit-error runs the testbench adds white Gaussian noise at the detector's noise input, sized so that the model's output carries the same variance over the measured band. The noise comes from the testbench's own seeded generator, so that both simulators draw the same samples. The testbench also counts the rising edges of data, which the trim procedure's runs read with no carrier.

Curves
------

Each curve is drawn from simulation by the command given under it.

.. figure:: band.png

   Gain from the detector pair's output to out, through the series probe, at the three corners (``make plots``, extracted core, bias schematic).

.. figure:: detector.png

   Detector step against available power at tt, loaded by the amplifier: the model bench's two transistor runs and the model's power law, fitted through them, over the bit-error sweep and beyond (``make plots``, extracted core).

.. figure:: ber.png

   Bit-error rate of the model against available power at tt, 20,000 bits a point (``make ber``, doc/ber.rst).

.. figure:: startup.png

   Supply, vref and the three bias currents on the 1 us and 1 ms supply ramps at tt (``make plots``, schematic bias with the drawn blocks extracted).

.. figure:: layout_detector_pair.png

   The detector pair, its two detectors mirrored about the bias mirror (``make pictures``).

.. figure:: layout_amplifier.png

   The amplifier with its common-centroid input quad and matched C1 and C2 arrays (``make pictures``).

.. figure:: layout_comparator.png

   The comparator with its three trim slices (``make pictures``).

Changes from the 130 nm original
--------------------------------

The chain carries the receiver of the master's dissertation "Direct-Conversion Receiver Integrated in CMOS Technology for Ultra-Low-Power Applications" (Universidade Federal Rural do Semi-Árido, 2023), section 3.1, "Proposed system", from SkyWater 130 nm at 1.8 V to SG13G2 at 1.2 V. The changes and their reasons follow.

Headroom at 1.2 V
   The original ran its amplifier from 1.8 V with strong-inversion PMOS devices and a common-mode level of 0.7 V (section 4.2.1, "AC-coupled amplifier results, SkyWater 130 nm"). At 1.08 V and slow_cold there is no room for cascodes or strong inversion in the signal path. The detector diodes, the OTA's input pair and its mirrors run in weak or moderate inversion, vref sits near 0.45 V, and the PMOS pair's tail keeps about 0.2 V at the worst corner.

A single threshold voltage
   SG13G2's low-voltage devices come in one threshold flavour. Long channels, whose threshold is lower in this kit, give the headroom that a low-threshold device would have given, and they also keep the mirrors matched.

Pseudo-resistor spread
   The original's pseudo-resistor was six 0.42/4 um devices near 1e11 ohm, with a band from 0.1 Hz to 2.11 kHz. Here the band must pass 125 kb/s, from 1 kHz to 150 kHz at every corner. In steady state each pseudo-resistor carries the input pair's gate tunnelling current, so its resistance is set by that current and not by its size, and the lower edge follows gate leakage over process and temperature. The input pair was made small to hold that current, both amplifier inputs see matched pseudo-resistors, and every figure of the amplifier is taken in that steady state.

The replica detector
   The original biased the detector's gate from a pin and fed a single-ended amplifier whose reference was also a pin. Denvo's replica detector drives the amplifier's other input through a matched capacitor, so the detectors' drift with supply, bias and temperature is common mode, and the macro needs no analog pin.

The on-chip comparator with trim
   The original had no comparator on chip. Denvo's comparator slices the amplifier output against vref with a PMOS pair whose in side is wider than its ref side, which sets the trip, into a mirror whose diode sits on the in side. Its hysteresis comes from a 1.5 um slice of the pair that sits on the in side while data is low and moves to the ref side while data is high, switched by the second stage and by data. Three binary-weighted slices on static pins move their width from the ref side to the in side to trim the threshold, whose error before trim is dominated by the OTA's and the comparator's own mismatch. A small detector pair beside the main one sees out more than about 100 mV above vref after a strong 1 and, for about 4 us after it, switches two unit copies of the tail into the in-side diode. The falling trip then sits near 60 mV, so data falls early on out's return from a large swing, and at rest the lift carries no current.

The data rate and the band
   The original's band of about 2 kHz suited a slow data rate, and its estimated sensitivity was -64.7 dBm with a 1.8 uW amplifier (section 4.3, "Noise figure and sensitivity"). At 125 kb/s the band is about a hundred times wider. Behind a square-law detector that much more noise power costs about 10 dB of sensitivity, and the model bench estimates -54.9 dBm here.
