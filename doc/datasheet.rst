Denvo datasheet
===============

Design
------

Denvo is a 2.45 GHz on-off-keyed wake-up receiver, built as a hard macro on IHP SG13G2 for the always-on radio of a wearable patch. It decodes 125 kb/s OOK at -50 dBm of available power and draws under 4 uW from a 1.2 V supply.

The matched RF input drives a diode-connected NMOS envelope detector through a coupling MIM. A PMOS source biases the diode at 300 nA in weak inversion, and its drain falls by a fraction of a millivolt while the carrier is on. A replica detector with no RF input sits beside it. The two outputs drive the two inputs of a capacitively coupled amplifier through matched 2.4 pF capacitors, so that supply and bias drift of the detectors is common mode. The amplifier's feedback capacitors and PMOS pseudo-resistors around a symmetric OTA give about 34 dB of gain between roughly 100 Hz and 200 kHz. A hysteretic comparator with three static trim pins slices the amplifier output against the OTA's reference into the CMOS bit ``data``. A beta-multiplier reference biases the chain and holds it in reset for at least 1 ms after the bias is good.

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
     - 2.45 GHz carrier, keyed on and off; decoded from the sensitivity below up to -40 dBm of available power; by our estimate the sense node reaches 1.2 V peak near -10 dBm, the most it is meant to survive
   * - data
     - output
     - CMOS bit, high while the carrier is on, held low while the macro is in reset
     - drives up to 10 fF
   * - trim0, trim1, trim2
     - input
     - static comparator trim code, 100 (trim2 high) untrimmed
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
     - 1.08 to 1.32 V, ramped in 1 us to 1 ms
   * - temperature
     - 0 to 70 C
   * - data rate
     - 125 kb/s, read from data's first rising edge, each bit sampled 4 us after its start
   * - board
     - 50 ohm source, series inductor of 34.3 nH at a Q of 15, 100 fF of pad and ESD at rf

The corners are tt (1.2 V, 27 C), slow_cold (ss devices, wcs passives, 1.08 V, 0 C) and fast_hot (ff devices, bcs passives, 1.32 V, 70 C).

Results
-------

.. RESULTS: written by tools/results.tcl

.. END OF RESULTS

The real-number model
---------------------

The model in model/ is one SystemVerilog module a block, wired by a top denvo_rx with real-valued nets and stepped every 10 ns. The detector turns the available RF power into a step on det by a power law with one output pole and adds its noise input before that pole. The amplifier is a first-order high-pass and a first-order low-pass at its measured edges, with its gain and its output held within its measured limits, and its reset closes the pseudo-resistor switches. The comparator rises and falls at its measured trips after its measured delays, and holds data low in reset. Its trip is that of the untrimmed code 100.

The model bench (``model`` in signoff/denvo.toml, tools/model_bench.tcl) characterises the blocks at each corner and writes the parameters that the model reads:

* the detector pair's step at -50 and -56 dBm, loaded by the amplifier, from two short runs of the receiver, and the power law's exponent from the two,
* the detector's output pole, the amplifier's gain and edges and the whole band from an .ac of the leaves through the series probe,
* the output noise from a .noise over the same span, with a lone rppd resistor checked against 4kTR,
* out's rest level, its limits, the comparator's trips on a slow ramp and its delays on a step, from a transient of the leaves.

.. PARAMETERS: written by tools/parameters.tcl

.. END OF PARAMETERS

The same bench runs the model in Verilator and in Icarus, checks that both give the same amplitude and bits, and prints two figures:

* ``swing_error_db``, the model's output amplitude for the -50 dBm pattern against the transistors', with the model's noise off. Both sides take the mean of out over the middle half of the first 1 bit less its mean over the idle bit. The transistor side is the receiver with extracted core blocks, sent one idle bit, one 1 bit and one idle bit, about 10 minutes of CPU at tt.
* ``sensitivity_dbm``, an estimate, since ngspice devices are silent in transient. The output noise of the .noise run is integrated over the measured -3 dB band. The SNR at each input power is the model's noise-free amplitude squared over that variance, and the sensitivity is the power at which the SNR reaches 10 dB.

For bit-error runs the testbench adds white Gaussian noise at the detector's noise input, sized so that the model's output carries the same variance over the measured band. The noise comes from the testbench's own seeded generator, so that both simulators draw the same samples.

Curves
------

Each curve is drawn from simulation by the command given under it.

.. figure:: band.png

   Gain from the detector pair's output to out, through the series probe, at the three corners (``make plots``, extracted core, bias schematic).

.. figure:: detector.png

   Detector step against available power at tt: the transistor runs of the model bench and the model's law through them (``make plots``).

.. figure:: ber.png

   Bit-error rate of the model against available power at tt, 20,000 bits a point (``make ber``, doc/ber.rst).

.. figure:: startup.png

   Supply, vref and the three bias currents on the 1 us and 1 ms supply ramps at tt (``make plots``, schematic bias with the drawn blocks extracted).

.. figure:: layout_detector_pair.png

   The detector pair, 9438.5 um^2 (``make pictures``).

.. figure:: layout_amplifier.png

   The amplifier with its common-centroid input quad, 9576 um^2 (``make pictures``).

.. figure:: layout_comparator.png

   The comparator, 1194 um^2 (``make pictures``).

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
   The original had no comparator on chip. Denvo's comparator slices the amplifier output against vref with a built-in imbalance for the trip and cross-coupled loads for hysteresis. Three binary-weighted slices on static pins trim its threshold, whose error before trim is dominated by the OTA's and the comparator's own mismatch.

In-band detection and the data rate
   The original's band of about 2 kHz suited a slow data rate, and its estimated sensitivity was -64.7 dBm with a 1.8 uW amplifier (section 4.3, "Noise figure and sensitivity"). At 125 kb/s the band is about a hundred times wider, and the noise it lets in costs the difference in sensitivity.
