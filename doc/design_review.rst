Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases through the budgets at the worst corner. Nine faults came from that first review (R1 to R9) and one more from a second reading of the plan (P1). Each row gives the failing case, its severity, the fix that the plan or the circuit now carries, and the test or run that covers it. A row whose covering test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Upper band edge. The detector pole (238 kohm on 2.4 pF) in cascade with the OTA pole put the edge near 134 to 170 kHz at tt and 110 to 140 kHz at slow_cold, under 150 kHz.
     - high
     - Detector bias raised to 300 nA (119 kohm). The detector, filter and closed-loop OTA time constants are held to 0.80 us at tt and 0.96 us at slow_cold.
     - ``band`` at every corner. The crossing runs come later.
   * - R2
     - Lower band edge at fast_hot. A pseudo-resistor of 1e11 ohm at tt falling two decades gives about 4 kHz with C2 = 40 fF.
     - high
     - Two series pseudo-resistor devices on each input, at least 8e11 ohm at tt, fast_hot value taken from .op, sweep from 10 mHz, gmin set below the pseudo-resistor's conductance.
     - ``band`` at fast_hot. The crossing run at fast and hot with 1.08 V comes later.
   * - R3
     - CI time. At about 1 ms of CPU a time point, an 80 us pattern with 25 ps steps costs about 54 minutes a run.
     - high
     - Pattern of one idle bit, 101100 and one idle bit. RF steps only while the carrier is on, no global maximum step. Sensitivity from block benches and .noise. Faults aimed at rows with no RF transient.
     - CPU time of each bench and of the CI run, recorded in the README.
   * - R4
     - RF amplitude overstated. With the detector node nearly open the diode sees 12.6 mV at -50 dBm, so the step is about 0.8 mV and the swing about 40 mV.
     - medium
     - Level table corrected. Rising trip at 18 mV, half the -50 dBm swing. Coupling MIM at least ten times the node capacitance.
     - ``rx_typ`` prints swing_mv and ``detector`` prints step_mv. The model's detector conversion comes later.
   * - R5
     - Threshold mismatch counted only the input pairs. In weak inversion each mirror pair refers one to one, giving about 9.5 mV at 3 sigma against the 10 mV row.
     - medium
     - Every pair budgeted. Mirrors and loads in strong inversion on long channels or at least 40 um^2. Nominal is the rising trip at tt without mismatch. Trim step 2.5 mV.
     - ``threshold`` and ``trim`` with 30 samples. A longer mismatch run as a make target comes later.
   * - R6
     - The band and threshold benches cannot reach det through the top cell, since .ac has no rectification and an AC source at the generator sees a high-pass.
     - medium
     - Those benches instantiate the leaves with a zero-DC probe source in series between the detector pair's det and the amplifier's det.
     - ``band``, ``threshold`` and the band-edge tests in tests/measure.test.
   * - R7
     - Model agreement would compare a noisy model with silent transistors, moving the amplitude by 1.5 to 2.4 dB.
     - medium
     - Model noise off for the agreement case. One amplitude measurement (mean over the middle half of the 1 bit minus the idle mean) on both sides.
     - The swing measurement's tests. The model bench comes later.
   * - R8
     - Power-up. The amplifier's inputs start uncharged, out rails and data stays high for about 40 ms at tt and 1 s at slow_cold, and data floats before ibias_cmp is up.
     - medium
     - rst from the bias block closes PMOS switches across the pseudo-resistors and holds data low until the bias has been good for a while.
     - ``powerup`` at every corner (project rows powerup_quiet and powerup_settled).
   * - R9
     - Start-up figure. On a 1 ms ramp the beta multiplier cannot conduct until vdd is near 0.5 V, so a time counted from the ramp's start fails by definition.
     - medium
     - Start-up runs from vdd at 95 % of final to the last block current and vref within 10 % of settled. On the slow ramp the bias must already be within 10 % at the ramp's end.
     - ``startup`` with both ramps. The slow ramp at fast and hot with 1.08 V comes with the crossing runs.
   * - P1
     - Slow supply ramp with no carrier. The bias is good halfway up a 1 ms ramp, so a 50 us delay releases rst near 0.76 V while the OTA is still starved. The rest of the ramp lifts out by about 40 mV against an 18 mV trip, and data sticks high until the pseudo-resistors recover.
     - high
     - A reset timer holds rst after the bias is good (I1). ``powerup`` runs both ramps and judges out from 300 us after the release of rst.
     - ``powerup`` at every corner, both ramps.

Review of the first cut
-----------------------

The first cut was read again as a designer reads it: netlists, benches, the operating points behind the figures and the sign-off log. Six faults came from that reading (C1 to C6). The figures in the fix column are from the schematic unless they say otherwise, and each names the bench that gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - CI on a clean clone on a busy 8-core machine ended SIGNOFF FAIL. All four receiver runs (36 to 38 minutes each uncontended) hit their 40-minute time-out, so power, decode_typ and decode_corners gave no value.
     - high
     - Every bench's time-out is at least twice its measured run time. The receiver runs start from the steady state instead of 2.5 ms after a supply ramp. A fixed 20 ps step saved a fifth of the points for a 0.9 % error in the detector step, too close to 1 % to take. The configurations of kind analog are short and run beside denvo.toml. The chain simulates the three drawn blocks from their extracted netlists with each device's fingers joined into one instance, which cut the comparator from 89 devices to 34.
     - The CPU time of each bench and of the CI run, in the README.
   * - C2
     - band and loop at slow_cold were judged on ngspice's transient fallback, with rst high and vref at 0.196 V. out sat at 0.21 V with the output NMOS in triode, so every amplifier figure there described a state that the part never reaches.
     - high
     - Operating-point guesses for every node, a parabola in vdd through the three corners' own operating points, written by ``make guesses``. Every deck that starts from an operating point fails unless rst is low and vref lies between 0.40 and 0.52 V, and its post step fails the run when the log shows a transient operating point.
     - ``operating_point``, ``band``, ``loop``, ``threshold``, ``detector``, ``rx_typ`` and ``rx_corners``; the log check has its own cases in tests/measure.test.
   * - C3
     - The minus-side pseudo-resistors' n-well sits on fb, which is out, and loads it with 45 to 65 fF that neither the MOS model nor the extraction carries. With the first cut's OTA, a 69 fF well on out gave 137 kHz at tt and 111 kHz at slow_cold.
     - high
     - Each pseudo-resistor is four 1u/17u devices in series, folded in the layout into one well of 6.93 by 18.3 um a side, and that well is carried on out and on vref in the top cell as 31 fF, the kit's n-well diode at rest. Moving the well off fb was tried and dropped, because the devices' gate-to-body capacitance then couples fb into the input (below). The OTA's copies are doubled on a 0.6 uA tail, which gives 1.5 times the transconductance at out for 0.2 uA more.
     - ``band`` at every corner, with the wells on the schematic and the drawn amplifier.
   * - C4
     - decode_corners was missed. At -44 dBm the 1 bits are stretched (data falls 4.9 us after the carrier, against a sample 4.95 us after the bit boundary), and in the receiver bench out's rest level walked up with every 1 bit.
     - high
     - The comparator's hysteresis moved from a cross-coupled load to a slice switched by the output, which removes the slow latch recovery. The faster OTA of C3 brings out down sooner. The walk is re-read from the steady state of C5.
     - ``comparator`` prints fall_delay_us at every corner and the project row comparator_fall holds it. ``rx_corners`` prints rest_before_mv and rest_after_mv. The pattern decoded at -40 dBm at tt; stronger inputs are D1 below.
   * - C5
     - The receiver benches started 2.5 ms after a supply ramp, with the pseudo-resistors at zero current and a lower band edge near 8 Hz, a state that the part leaves within a second.
     - medium
     - The receiver benches start from the guarded steady-state operating point with rst low. The supply ramp stays with ``startup`` and ``powerup``.
     - ``rx_typ`` and ``rx_corners``.
   * - C6
     - ``powerup`` stopped watching about 3 ms after rst fell, while the drift of the amplifier's inputs lasts about a second. out moved 3.3 mV during it at slow_cold.
     - medium
     - ``powerup`` follows both ramps for 4 s under trap with steps of up to 20 us. The drift is over by about 2 s at slow_cold.
     - ``powerup`` at every corner, rows powerup_quiet and powerup_settled.

Review of the drawn core
------------------------

The drawn core was read again against the plan's next step, strong inputs and margins. Six faults came from that reading (D1 to D6). The plan's own review added two that this step builds (F4 and F5). Figures are from the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The range is 10 dB. At -30 dBm out rails about 690 mV above vref and data falls 4.6 us after the carrier, so the 0 bit after a 1 reads high.
     - high
     - The mechanism is in doc/design_notes.rst ("What holds data high after a strong 1"): out's return from the rail at the band's own pole, the comparator's starved first stage, and charge left in the minus pseudo-resistor's middle nodes. Three scratch fixes (a drain_ref clamp, then clamps on out at about 410 and 140 mV) left data high 4.9 to 5.2 us after an 8 us bit at -20 dBm at tt, against about 4.1 us allowed, so none was built. The same stretch leaves decode_corners 0.1 us of margin at -44 dBm at slow_cold, and it turned back a detector pair with a 20 % larger step (doc/design_notes.rst, "The stretch pair stretched the 1 bits at slow_cold").
     - ``rx_strong`` (the short frame at -20 dBm) at every corner, project row decode_strong, listed in signoff/pending as out of reach; the frame at the crossings and at -30 and -40 dBm in doc/crossings.rst.
   * - D2
     - The datasheet's survival level at -10 dBm was an estimate.
     - medium
     - ``make overload`` runs the short frame at -10 dBm at tt. The datasheet gives the largest input decoded at each corner, the -10 dBm run and the supply power with a strong carrier, each with its run.
     - ``make overload`` and ``rx_strong``, doc/crossings.rst.
   * - D3
     - Two time-step stalls were cured by integration settings, not by their cause: the receiver's 2 ns step limit, trap with trtol=1 in threshold and powerup, and the schematic comparator bench, which still stops at fast_hot on a time step too small at the bias block's bias_n during its trim sweep.
     - medium
     - The comparator bench's stall was traced (doc/design_notes.rst, "The schematic comparator bench stalled at fast_hot"). The event is the comparator's own flip as data rises. Newton's iterates run off to NaN in the kit's PSP model, which has no limiting, and bias_n is only the first free node in the matrix. The circuit is not at fault and is unchanged. The bench now sets trtol=1, as threshold and powerup do. The stalls of threshold and powerup were traced the same way and are the same collapse, at the comparator's flip and at rst's release, so their settings stay, each with its reason in the deck. The receiver's stall did not come back in a cut copy and is not traced; its 2 ns limit stays.
     - ``comparator`` at every corner in CI, and on the schematic at fast_hot outside CI.
   * - D4
     - Untrimmed parts at the threshold's 3-sigma ends fail in noise, and the datasheet gave no way to trim.
     - medium
     - ``make ber`` runs the model at -50 and -52 dBm with the trips at both 3-sigma ends, untrimmed and at the nearest code, and counts the noise edges with no carrier code by code. The datasheet gives a trim procedure on the pins, which picks the same codes, and states that parts are trimmed.
     - ``make ber``, doc/ber.rst; tests/ber.test for the trip-end and edge-count modes.
   * - D5
     - The datasheet's note on the comparator described the cross-coupled hysteresis that the redesign removed.
     - low
     - The note describes the switched hysteresis slice and the trim slices as ip/comparator.spice draws them. The datasheet's other prose was read against the netlists once.
     - Reading the datasheet against ip/ at each change of a block.
   * - D6
     - tools/ mixed four concerns in fourteen scripts.
     - low
     - The model bench's scripts live in model/bench/. tools/ holds the bench measurements, the trim search, the guesses and the table writers.
     - ``make test`` and the model bench in CI.
   * - F4
     - A threshold target of 8.5 mV on the sign-off's 30 samples would fail on landing.
     - medium
     - The 8.5 mV margin is held on the 200 samples of ``make mismatch``; the 30-sample row stays at the specification's 10 mV.
     - ``make mismatch`` after each change to the amplifier or comparator, doc/mismatch.rst. Neither block changed in this step.
   * - F5
     - More full-length receiver runs would fill all eight cores for about 50 minutes of CI.
     - medium
     - The strong-input row runs a short frame (idle, 1, 1, 0, idle) of about 20 minutes a run, and -10 dBm is a make target outside CI.
     - The CI run's time and each bench's time in the README.

Review of the strong-input work
-------------------------------

The strong-input work was read again against the plan's revised section on range and recovery. Six faults came from that reading (G1 to G6), and a reading of that section against the built circuits found five more (H1 to H5). Runs of the extracted core with a supply drop and a slow ramp, outside the benches, found one more, in the documents (I1). Figures are from the extracted core in the CI run named in README.md unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - decode_strong stood in signoff/pending as out of reach, but the three attempts were all clamps on out and on drain_ref, and they left both causes that the record names: a fixed falling trip, and inn's lost virtual ground, which charges the minus pseudo-resistor.
     - high
     - The comparator now lifts its falling trip after a strong 1 (doc/design_notes.rst, "The falling trip lifts after a strong 1"). The amplifier's switched C3 kept the loop closed on the branch ``range`` but, drawn, took band_high under the specification at slow_cold, so it is not merged (doc/design_notes.rst, "A switched C3 kept the loop closed but loaded out when drawn"). decode_strong is a plain pending row with its best figure, not out of reach. In the CI run the frame reads without error at tt and fast_hot and with one error at slow_cold, against two at tt and at slow_cold before the lift.
     - ``rx_strong`` at every corner in CI, project row decode_strong, listed in signoff/pending.
   * - G2
     - decode_corners kept 0.1 us of margin at -44 dBm at slow_cold, and another six-bit pattern read one bit wrong by the same stretch.
     - high
     - The receiver benches print fall_margin_us, the least over the frame of the sample after each falling edge of data less that edge, and project rows hold it to at least 2 us. With the lift the -44 dBm pattern keeps 2.91, 2.34 and 3.28 us at tt, slow_cold and fast_hot, against 0.1 us at slow_cold before. The -20 dBm frame keeps 0.52 us at tt and 2.20 us at fast_hot, and at slow_cold data falls after the 0 bit's sample, so fall_margin_strong is pending.
     - ``rx_corners`` and ``rx_strong`` at every corner in CI, project rows fall_margin_corners and fall_margin_strong, the second listed in signoff/pending.
   * - G3
     - One strong frame left out 15 mV above vref at tt and 68 to 71 mV below it at the fast corners for milliseconds.
     - high
     - The project row strong_rest holds the rest within 3 mV at every corner. The switched C3 on the branch ``range`` brought ``recovery`` within 1.9 mV at the three corners on the schematic once C3's free plate was left to return through its keeper, but it is not merged (G1). In the CI run out rests 13.98 mV above its earlier rest at tt, 11.33 mV at slow_cold and 72.31 mV below it at fast_hot, so strong_rest is pending.
     - ``rx_strong`` at every corner in CI, project row strong_rest, listed in signoff/pending; ``recovery`` on the branch ``range``.
   * - G4
     - The receiver benches averaged the supply over samples 245 carrier periods apart, so the carrier's supply current aliased into the power figures.
     - medium
     - The benches average the supply current over the simulator's own points. The old sampled figure was 32 % high on the -20 dBm frame and 1.6 % high on the -50 dBm pattern at tt (doc/design_notes.rst, "The sampled supply power aliased the carrier"), and the datasheet's strong-frame powers are replaced. ``rx_strong`` now gives 3.69 uW at tt and ``rx_typ`` 3.632 uW.
     - ``rx_typ`` and ``rx_strong`` in CI, the power row.
   * - G5
     - The README's results paragraph was edited by hand after tools/results.tcl wrote it.
     - low
     - The results block holds only the table and the line naming its run, both written by tools/results.tcl. The prose around it sits outside the markers.
     - A rerun of tools/results.tcl on the named run leaves the block unchanged.
   * - G6
     - tests/cases/fingers/extracted.spice said that Magic extracted it, which had not been checked.
     - low
     - The case is now written by a committed generator, named with its command in the case's first line.
     - ``make test``.
   * - H1
     - The measured chain, the range parts and the wake-up mode's share came to 4.08 uW, over the power row.
     - high
     - The range parts are held to 0.1 uW at tt, so that the power row with them stays at 3.78 uW or under and leaves 0.2 uW for the wake-up mode. The comparator's lift adds its detector's 4 nA tail, about 5 nW. ``rx_typ`` gives 3.632 uW at tt in the CI run, and project row power_budget holds the 3.78 uW.
     - ``rx_typ`` at tt in CI, the power row and project row power_budget.
   * - H2
     - No passive limiter keeps the loop closed without loading det at the sensitivity or raising the lower band edge.
     - high
     - The element is switched, as the branch ``range`` builds it: at rest every switch of C3 has its gate at a rail and C3 adds no conductance across C2, and a carrier detector on det against rep closes the link within 0.5 us of a carrier at -20 dBm, so data stays high for the whole carrier. Its keeper came out between 50 Mohm and 2.9 Gohm over the corners instead of 5 Gohm, which is next to fix with its drawing.
     - ``band`` at fast_hot in CI, project row band_low; ``rx_strong``.
   * - H3
     - A fall margin of 1.5 us leaves a 10 % fast bit clock sampling the 0 of 110 before data falls.
     - medium
     - The fall-margin rows hold 2 us.
     - fall_margin_corners and fall_margin_strong.
   * - H4
     - A 200-sample target of 8.5 mV lets a fresh 30-sample draw pass 10 mV about one time in six, and a lift on vref would move out with it.
     - medium
     - The lift acts inside the comparator and carries no current at rest. The 200-sample target is 7.7 mV. 200 samples with the lift give -7.19 to 6.80 mV (doc/mismatch.rst).
     - ``make mismatch`` after each change, doc/mismatch.rst.
   * - H5
     - A sensitivity target of -54.9 dBm was met by 0.00 dB.
     - low
     - The target is -54.7 dBm or better, and the stretch row stays the goal. The model bench gives -54.92 dBm at tt in the CI run, and project row sensitivity_margin holds the -54.7 dBm.
     - The model bench in CI, project row sensitivity_margin.
   * - I1
     - README and datasheet promised reset at every start and a 1 ms hold after the bias, which a 20 us drop to 0 V at slow_cold and a 1 ms ramp break.
     - medium
     - Both now name its conditions.
     - Not built.
