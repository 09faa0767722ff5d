Crossing runs
=============

The sign-off corners pair slow devices with cold and a low supply, and fast devices with heat and a high supply. The ranges allow other pairings, so ``make crossings`` runs each block's shortest bench once at the corners below, outside CI. The corners are defined in ``extra/denvo_extra.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - passives
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

slow_cold is the sign-off corner and is listed for comparison. All figures below are from ``make crossings`` on the commit that added this file, with the detector pair, the amplifier and the comparator simulated from their extracted netlists (C only, fingers joined by ``layout/fingers.py``) and the bias block from its schematic. The comparator rows at slow_cold_bcs and fast_hot_low are from a second run of the ``comparator`` bench alone after the fix below.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold
     - slow_cold_bcs
     - fast_hot_low
     - fast_hot_wcs
   * - upper -3 dB edge (band)
     - at least 150 kHz
     - 161.95 kHz
     - 211.92 kHz
     - 250.44 kHz
     - 201.1 kHz
   * - lower -3 dB edge (band)
     - at most 1 kHz
     - 31.7 Hz
     - 41.4 Hz
     - 554.2 Hz
     - 476.1 Hz
   * - mid-band gain (band)
     - reported
     - 34.18 dB
     - 34.03 dB
     - 33.67 dB
     - 33.93 dB
   * - phase margin (loop)
     - at least 60 deg
     - 109.9 deg
     - 103.6 deg
     - 103.9 deg
     - 108.5 deg
   * - bias start-up, worse ramp (startup)
     - at most 100 us
     - 33.7 us
     - 24.2 us
     - 45.8 us
     - 66.3 us
   * - comparator falling delay after a strong 1 (comparator)
     - at most 1 us
     - 0.584 us
     - 0.591 us
     - 0.568 us
     - 0.613 us
   * - comparator rising trip and hysteresis (comparator)
     - reported
     - 17.37 and 5.03 mV
     - 17.28 and 4.83 mV
     - 19.09 and 5.02 mV
     - 18.39 and 4.97 mV
   * - comparator supply (comparator)
     - reported
     - 0.148 uA
     - 0.180 uA
     - 0.273 uA
     - 0.255 uA
   * - release of rst after the 1 us ramp (comparator)
     - reported
     - 1842 us
     - 1212 us
     - 986 us
     - 1761 us
   * - detector step at -50 dBm (detector)
     - reported
     - 0.768 mV
     - 0.753 mV
     - 0.566 mV
     - 0.605 mV
   * - detector output noise (detector)
     - reported
     - 144.3 nV/rtHz
     - 140.7 nV/rtHz
     - 164.9 nV/rtHz
     - 166.8 nV/rtHz
   * - amplifier tail headroom (operating_point)
     - reported
     - 107 mV
     - 73 mV
     - 338 mV
     - 611 mV

Every row holds at every crossing. The narrowest margin is the amplifier's tail at slow_cold_bcs, where 73 mV remain across the tail source against 107 mV at slow_cold; the band is 212 kHz there.

The start-up figure is the worse of the two ramps, and on the 1 ms ramp the bias is within 10 % of its final value when the ramp ends at every crossing. At fast_hot_low rst is released 986 us after the 1 us ramp, the shortest hold of all corners. ``powerup`` was not run at the crossings.

Failures met
------------

- The comparator bench stopped on a time step too small in the bias block's ``bias_n`` as data rose during the trim-code sweep, at fast_hot_low in a first run and at slow_cold_bcs in the second. That sweep ran with a 0.2 us step. With 0.1 us both corners run through, and the sweep's trip at the default code equals the 50 ns run's to 0.01 mV at both.
- The same bench read data as held at 1.08 V during reset at fast_hot_low. Its window ran to 1 ms, but rst is released at 986 us there, and the bench's input sits above ref at that time by design. The window now ends at the release of rst, and data stays at 9.1 mV until then.

Strong inputs
-------------

These runs are of the short frame (one idle bit, 1, 1, 0, one idle bit), read as the receiver benches read bits, on the extracted core with the detector pair of commit 28f2bdb, which is the pair as built. ``rx_strong`` and ``make overload`` are the decks of commit f980b70. The -30 and -40 dBm runs are scratch copies of ``rx_strong``'s deck with only the input power changed. The crossing corners are ``make crossings-strong``. The -20 dBm rows at slow_cold and fast_hot are ``rx_strong`` in the CI run of f58f200, and its tt run there gave the figures of the tt row below.

.. list-table::
   :header-rows: 1

   * - available power
     - corner
     - bits read for 110
     - bit errors
     - swing at out
     - supply power
     - out against vref after the frame
   * - -40 dBm
     - tt
     - 110
     - 0
     - 339.9 mV
     - 3.77 uW
     - 2.5 mV
   * - -40 dBm
     - slow_cold
     - 111
     - 1
     - 377.2 mV
     - 2.51 uW
     - 1.6 mV
   * - -30 dBm
     - tt
     - 111
     - 1
     - 677.6 mV
     - 1.92 uW
     - 2.9 mV
   * - -30 dBm
     - slow_cold
     - 111
     - 1
     - 577.5 mV
     - 1.27 uW
     - 2.2 mV
   * - -20 dBm
     - tt
     - 111
     - 2
     - 726.7 mV
     - 4.69 uW
     - 15.0 mV
   * - -20 dBm
     - slow_cold
     - 111
     - 2
     - 606.0 mV
     - 3.54 uW
     - 11.4 mV
   * - -20 dBm
     - fast_hot
     - 110
     - 0
     - 826.5 mV
     - 6.58 uW
     - -70.8 mV
   * - -20 dBm
     - fast_hot_low
     - 110
     - 0
     - 605.5 mV
     - 4.99 uW
     - -67.5 mV
   * - -20 dBm
     - slow_cold_bcs
     - 111
     - 2
     - 578.7 mV
     - 3.79 uW
     - 17.7 mV
   * - -20 dBm
     - fast_hot_wcs
     - 110
     - 0
     - 864.2 mV
     - 5.91 uW
     - -67.9 mV
   * - -10 dBm
     - tt
     - 111
     - 2
     - 726.7 mV
     - 2.92 uW
     - 26.9 mV

The frame's two 1 bits keep the carrier on for 16 us, and the 0 after them reads high from -30 dBm at tt and from -40 dBm at slow_cold (doc/design_notes.rst, "What holds data high after a strong 1"). The six-bit pattern, whose 1 bits also include a pair, decoded at -40 dBm at tt and at -44 dBm at slow_cold (``rx_corners``). At the fast corners the frame decodes at -20 dBm, but out ends the frame 68 to 71 mV below vref, where it holds the next weak 1 bit down until the pseudo-resistors bring it back. The supply power on the frame at -20 dBm, 4.69 uW at tt and 6.58 uW at fast_hot, lies above the power row's 4 uW, which the specification bounds on the -50 dBm pattern at tt. The schematic's run of the same frame gives 1.42, 0.20 and 3.36 uW at tt, slow_cold and fast_hot (the schematic run that the datasheet names under Results). We have not split the figure by block or found what makes the two views differ so much. At -10 dBm the macro keeps running and data follows the carrier, but out stands 27 mV above vref, above the rising trip, at the end of the run, so data stays high. We did not follow that run further.

The pattern at tt
-----------------

Before the short frame, ``make strong`` ran the six-bit pattern at tt. The -30 dBm run is ``make strong`` as it first stood, and the -36 and -40 dBm runs are copies of its deck with only the input power changed.

.. list-table::
   :header-rows: 1

   * - available power
     - bits read for 101100
     - bit errors
     - swing at out
     - supply power
   * - -30 dBm
     - 111110
     - 2
     - 677.6 mV
     - 2.03 uW
   * - -36 dBm
     - 111110
     - 2
     - 582.8 mV
     - 3.82 uW
   * - -40 dBm
     - 101100
     - 0
     - 339.9 mV
     - 3.77 uW

