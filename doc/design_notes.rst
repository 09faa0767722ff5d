Design notes
============

Each note is a design failure that we met while building the first cut, with its cause and the fix. All figures are from the schematic. Where a note names a bench, the figure is from that bench at the corner given; where it says scratch, it is from a throwaway variant of a bench or block run while designing, which is not kept.

Detector pair
-------------

Gear integration damps the carrier
   With ``method=gear`` and 20 ps steps the carrier at rf came out 8 % low and the detector step 14 % low (0.69 mV instead of about 0.80 mV at -50 dBm, scratch version of ``detector`` at tt with an ideal bias sink). Gear picks its own steps near 15 ps, so a 50 ps limit gives the same error. Every bench that carries RF switches to ``method=trap`` for its transient, which stays within 0.4 % of a gear run at 2.5 ps.

Loose tolerances lose the rectified step
   In scratch variants of ``detector`` at tt with trap and ``reltol=1e-3``, the step at -50 dBm read 0.20 mV, and 0.47 to 0.71 mV with forced steps of 40 ps down to ``reltol=3e-4``, against 0.78 mV at ``reltol=1e-4``. The rectified level is a second-order effect of the carrier, so small integration errors in the coupling charge move it. RF benches keep ``reltol=1e-4`` and let the truncation error set the step, which lands near 15 ps while the carrier is on.

The output filter loaded the RF node
   The filter resistor runs from the sense node to det, which C1 holds at RF ground, so at 2.45 GHz it is a shunt. At a few kilohms it cut the amplitude at the diode by 15 % (scratch, tt). The resistor was raised to 23.5 kohm, the diode widened and the coupling MIM enlarged, which took the step from 0.58 to 0.79 mV.

The coupling MIM adds to the detector pole
   At baseband rf is at ground, so the diode's resistance also charges the coupling MIM. At 296 fF that added about 0.03 us (scratch, tt). The coupling MIM was cut to 218 fF (still fifteen times the sense node) and the filter MIM from 97 to 55 fF, which brought the step's time constant from 0.357 to 0.332 us (scratch, tt, with an ideal virtual ground behind C1).

The diodes' flicker noise doubles the detector noise
   ``detector`` at tt gives 152 nV/rtHz at 10 kHz on det minus rep, against about 74 nV/rtHz planned. The white floor is 49 nV/rtHz a side, as planned, but each diode's flicker noise is 96 nV/rtHz at 10 kHz with its corner near 40 kHz. Integrated from 10 Hz to 200 kHz that is 71 uV rms before the OTA, which would take the SNR at -50 dBm from about 24 dB to about 20 dB. Larger diodes gained at most 1.3 dB in scratch runs and cost step or input capacitance. This is open until the model's sensitivity estimate exists.

Amplifier
---------

A back-to-back pseudo-resistor blocks the gate current
   Two PMOS devices facing each other leave no forward path for the few pA that the input pair's gates tunnel into inn and inp, so those nodes rose by about a volt at tt (scratch). Both devices of each pseudo-resistor now take gate and well from the fb or vref end, so the gate current flows forward through them.

The pseudo-resistor is set by the gate current, not by its length
   At the operating point the input pair's gate current (1.1 pA at tt, 3.6 pA at fast_hot with 5 um^2 a side, scratch .op runs) holds each pseudo-resistor near n U_T / I, about 2.3e10 ohm at tt against 4.8e11 ohm at zero current (scratch). The lower band edge follows the leakage, so the input pair was cut from the planned 40 um^2 to 5 um^2 a side, which keeps f_low below 1 kHz at fast_hot (859 Hz, ``band``) and costs offset (2.1 mV sigma at out, from a 50-sample scratch run of the amplifier at tt that is not kept as a bench).

The default abstol passed wrong operating points
   With abstol at 1 pA ngspice accepted operating points that broke KCL at inn and inp by several pA, as large as the gate current itself. All benches run with abstol=1e-14 and rshunt=1e15.

A long single NMOS cost a dB of gain
   A single long lv NMOS shows an Early voltage near 10 V at 0.4 uA, which took the closed-loop gain down to 33.2 dB (scratch, tt). Each mirror device is now a 0.5u/16u device under a 4u/4u device on the same gate, which reaches about 45 V.

The comparator's input set the upper band edge
   The first comparator's input pair (68 and 42 um^2) loaded out with about 125 fF and held f_high near 125 kHz at every corner (``band`` with that comparator). The pair was cut to 17 and 10.5 um^2 in 1u/0.5u fingers, which brought f_high to 197 kHz at tt and 246 kHz at fast_hot. The comparator's own offset roughly doubles, which the threshold budget still holds (``threshold``, 30 samples).

The tail leaves saturation at slow_cold
   At slow_cold the pseudo-resistors carry 0.4 pA with almost no channel current of their own, so their forward drop lifts inn and inp about 124 mV above fb and vref (pseudo_drop_mv of ``band`` at slow_cold). With vdd at 1.08 V the tail source then runs out of headroom, the OTA's gain falls, the closed-loop gain drops to 26.7 dB and f_high to 135 kHz (``band`` at slow_cold). By our estimate from the operating-point resistance and C1 plus C2, the drift takes a time constant near 0.15 s after rst falls, so the receiver decodes well before it completes, but the steady state misses band_high. The loop gain in that state stays below one in the band, so ``loop`` at slow_cold finds its only crossing near 50 Hz. This is open: a lower vref, a tail with less drop, or a pseudo-resistor biased from its own gate would each give back headroom.

Comparator
----------

Wide single fingers carry too little current
   In scratch runs a 30 um finger of sg13_lv_pmos carried about 0.7 nA/um in weak inversion against about 6 nA/um for a 4 um finger, so a pair built from one wide device per side tripped on the wrong side. Every pair and trim slice device is now made of narrow fingers, 1 um since the pair was cut for load capacitance.

The comparator falls late after a large swing
   At -44 dBm out rises about 170 mV in a 1 bit and then falls back towards vref. It passes the 14 mV falling trip within 2 us, but data follows only 2 us later at tt and about 4 us later at slow_cold (``rx_corners``), so the 0 bit after the first 1 is sampled high and the pattern reads 111100. The cause is the hysteresis latch near its falling trip: the cross-coupled loads are only 4.4 % stronger than the diodes, so the net regenerative transconductance is a few percent of a load's, against about 150 fF on each drain node from the long loads (our estimate from the gate areas). The overdrive that drives it is small, because out approaches its rest level with a slow tail of about 10 mV. The rising edge is not affected, since out overshoots the rising trip by more than 100 mV. This is open: smaller load gates, more first-stage current, or a falling trip placed further from out's rest level would each shorten it, and each must be held against the threshold budget and the power.

Bias
----

Output sinks ran 30 % high
   The output NMOS sees about 0.7 V of drain against the 0.18 V of the core diode, and drain-induced barrier lowering adds about 30 % even at L = 10 um (scratch, tt). The core current was set so that one unit delivers 50 nA at the pin.

rhigh spread the current too far
   With the core resistor in rhigh the output current ran from 31 to 91 nA over the corners (scratch). rppd spreads about 10 %, so the core uses 1.8 mm of rppd instead.

rst release disturbed the bias
   The first latch pulled the timer MIM to vdd, and the large timer PMOS coupled the edge into bias_p, moving the currents by 12 % (scratch). The latch now acts on the detect node.

The output current spreads over the corners
   The outputs give 37 nA at slow_cold and 69 nA at fast_hot against 50 nA at tt (scratch version of ``startup`` with the bias block alone on diode loads). The PTAT core and rppd account for most of it, and about 5 % comes from vdd through the output drains. This is open; a cascode on the outputs would remove the supply part.

rst latched low during a slow ramp
   On the 1 ms ramp the latch NMOS won against the weak detect pull-up near 0.24 V of supply, so rst fell early. The detect pull-up is now wide and short (2u/0.5u) and the latch weak (0.15u/5u).

Chain benches
-------------

Newton does not find the operating point from zero
   With the pseudo-resistors near 1e10 ohm and the comparator's latch, ngspice's Newton, gmin and source stepping all fail, and the transient fallback lands on states with rst high or vref near 0.2 V. The leaf benches start from ``bench/leaves_nodeset.inc``, the tt operating point written against vdd. At slow_cold Newton still fails and the fallback is used, which signoff reports as a note. The receiver benches (``rx_typ``, ``rx_corners``, ``powerup``) avoid the operating point and start from a 1 us supply ramp, as the part does, with the frame 2.5 ms later.

Mismatch samples lost the operating point
   The first ``threshold`` run at tt had no operating-point guesses, and 21 of its 30 mismatch samples came out of ngspice's fallback with rst high, so data never rose. The bench now includes ``bench/leaves_nodeset.inc``, and all 30 samples start with rst low.

The kit ignores nf
   ``nf=`` on sg13_lv_nmos and sg13_lv_pmos is accepted and silently does nothing, because the kit's finger count is ``ng``. Multi-finger devices use ``ng`` with their junction areas given for the fingers.

The carrier makes the receiver benches long
   The first full receiver run at tt was stopped after 40 min of CPU. With trap and ``reltol=1e-4`` the carrier costs about 1.2 million time points, and every device is evaluated at each of them. The repeated mirror units of the detector pair's sources and the amplifier's tail became single multi-finger devices with the same area, which cut 25 devices. ``rx_typ`` and ``rx_corners`` now take 36 to 38 min a corner.

Block benches stood on ideal bias
   The first ``detector`` and ``comparator`` benches fed ibias from ideal sinks, held ref and the OTA's virtual ground with ideal sources and drove rst from a source. They now take ibias, vref and rst from the bias block, with the comparator's bench ramping the supply so that rst falls as in the part, and the detector pair is loaded by the real amplifier and comparator.
