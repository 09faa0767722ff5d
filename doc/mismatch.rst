Mismatch run
============

The sign-off judges threshold_error on 30 mismatch samples at tt. ``make mismatch`` runs the same ``threshold`` bench on 200 samples from another seed set (``--seed 1000``), outside CI, to see whether the 30 samples tell the truth about the spread.

The run was made with ``make mismatch`` on the sources of commit df9172f, in which the comparator carries its lift, with the detector pair, the amplifier and the comparator simulated from their extracted netlists (C only, fingers joined) and the bias block from its schematic. Each sample's error is its rising trip at out less the nominal of 20.02 mV, the trip of the same deck at tt without mismatch. The earlier run, on commit ab1d044 without the lift, is kept in the last column.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - df9172f
     - ab1d044
   * - samples
     - 200
     - 200
   * - rising trip, lowest and highest sample
     - 13.57 and 26.51 mV
     - 14.08 and 26.30 mV
   * - error, lowest and highest sample
     - -6.45 and 6.49 mV
     - -5.98 and 6.24 mV
   * - mean and standard deviation of the error
     - -0.20 and 2.33 mV
     - -0.15 and 2.44 mV
   * - mean less and plus three standard deviations
     - -7.19 and 6.80 mV
     - -7.47 and 7.17 mV
   * - samples beyond 5 mV either way
     - 8
     - 8
   * - samples beyond the 10 mV limit
     - 0
     - 0

The target after each change is 7.7 mV either way at three standard deviations, which these 200 samples meet by 0.5 mV. The sign-off's own 30 samples gave -6.82 and 6.22 mV on the same sources (``signoff sim signoff/denvo.toml threshold trim --corner tt``, outside CI).

The switched-C3 amplifier of the branch ``range`` (doc/design_notes.rst) drew -7.81 and 7.48 mV on 200 samples at commit c3edfe8 of that branch, with the same seeds. Its added devices change every sample's draw, so the two runs are not the same samples, and that figure misses the 7.7 mV target by 0.11 mV.

The sign-off's 30 samples (seed set 1) in the CI run of commit e034594 spread more evenly, from -5.92 to 5.09 mV, with a standard deviation of 3.25 mV, and their mean less three standard deviations is -9.85 mV, just inside the limit. Thirty samples give the standard deviation to about 13 %, and the same seeds on Magic's per-finger netlists gave 2.12 mV in a design run of the previous commit, so a change to a netlist draws different samples. The sign-off figure may therefore land on either side of the limit after a change that leaves the circuit's spread alone. We take the 200 samples as the better estimate of the spread, and a further cut in the comparator's offset (a larger pair or longer loads) is the fix if the 30-sample figure crosses the limit. Trimming is not part of this run.
