Bit-error rate and the model fault
==================================

Bit-error rate
--------------

The bit-error curve is a run of the real-number model at tt with noise. Each frame is one idle bit, the pattern 101100 and one idle bit at 125 kb/s, started from rest as the transistor benches start from their operating point, and read as the receiver benches read it. White Gaussian noise enters at the detector's noise input, sized so that the model's output carries the variance that .noise gives over the measured band. Each power has its own seed, so that one point can be run again alone.

The run below is ``make ber MODEL_RUN=build/model_tt`` (2500 frames, 20,000 bits a power, Verilator), on the parameters of ``signoff sim signoff/denvo.toml model --corner tt --samples 0 --out build/model_tt``. Both were made on the work tree just before commit 1e98e1f, whose model and testbench they match; the model bench's measurement code changed afterwards only in the detector pole's reference level, which leaves this run's pole as it was. Its parameters equal those of the CI run of 1e98e1f at tt, line for line. The transistor runs have the drawn blocks extracted and the bias block schematic. The table is copied from build/ber/ber.txt, which tools/ber.tcl writes. That model bench run gave a noise density of 175.3 nV/rtHz at the detector's input, 3.66 mV rms at out over the band, and an estimated sensitivity of -54.90 dBm.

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
