Design notes
============

Each note is a design failure that we met while building Denvo, with its cause and the fix. Notes from the first cut give figures from the schematic. Later notes name their view: the schematic, the chain with the drawn blocks extracted, or the model. Where a note names a bench, the figure is from that bench at the corner given; where it says scratch, it is from a throwaway variant of a bench or block run while designing, which is not kept.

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
   ``detector`` at tt gives 152 nV/rtHz at 10 kHz on det minus rep, against about 74 nV/rtHz planned. The white floor is 49 nV/rtHz a side, as planned, but each diode's flicker noise is 96 nV/rtHz at 10 kHz with its corner near 40 kHz. Integrated from 10 Hz to 200 kHz that is 71 uV rms before the OTA, which would take the SNR at -50 dBm from about 24 dB to about 20 dB. Larger diodes gained at most 1.3 dB in scratch runs and cost step or input capacitance. The model bench later put the sensitivity at -54.90 dBm at tt (CI run of 1e98e1f), and the notes below split the noise by device.

Noise by device
   ``make noise`` runs bench/noise.sp, the receiver at rest with the carrier off, and ``tools/noise_table.tcl`` sums ngspice's noise sources of each device and integrates them over the band that the series probe measures, as the model bench does. The tables below are from ``make noise`` at tt on the sources of 28f2bdb, outside CI, with the detector pair, the amplifier and the comparator extracted and the bias block from its schematic. The band is 105.1 Hz to 204.2 kHz. Devices under 0.5 % at both outputs are left out, and the flicker column is the flicker part of each device's band variance. The integrated noise at out, 3659 uV rms, is the 3.66 mV of the model bench.

   At det minus rep, in nV/rtHz:

   ====================  ======  =====  ======  =======  =======  ==========  =========  ===========
   device                100 Hz  1 kHz  10 kHz  100 kHz  200 kHz  uV in band  share (%)  flicker (%)
   ====================  ======  =====  ======  =======  =======  ==========  =========  ===========
   xdiode_signal         958     304    101     40.8     31.3     29.1        38.2       79
   xdiode_replica        958     304    101     40.9     31.3     29.1        38.2       79
   xsource_signal        94.5    41.7   31.9    28.6     25.1     13.0        7.6        3
   xsource_replica       94.5    41.7   31.9    28.6     25.1     13.0        7.6        3
   xfilter_res_signal    19.5    19.5   19.5    18.1     15.9     8.1         3.0        0
   xfilter_res_replica   19.5    19.5   19.5    18.2     15.9     8.1         3.0        0
   OTA pair, each side   0.19    0.59   2.06    9.6      14.0     4.4         0.9        25
   total                 1361    435    152     76.7     65.5     47.2        100
   ====================  ======  =====  ======  =======  =======  ==========  =========  ===========

   At out, in uV/rtHz:

   ==========================  ======  =====  ======  =======  =======  ==========  =========  ===========
   device                      100 Hz  1 kHz  10 kHz  100 kHz  200 kHz  uV in band  share (%)  flicker (%)
   ==========================  ======  =====  ======  =======  =======  ==========  =========  ===========
   OTA pair, minus side        40.3    16.8   6.08    2.91     2.12     1795        24.1       63
   OTA pair, plus side         40.4    16.8   6.08    2.91     2.12     1795        24.1       63
   xdiode_replica              33.6    14.6   5.06    2.02     1.39     1409        14.8       79
   xdiode_signal               33.5    14.6   5.06    2.02     1.39     1408        14.8       79
   OTA xsource_out             12.7    5.62   2.18    1.23     0.93     684         3.5        48
   OTA xsource_diode           12.7    5.60   2.18    1.22     0.93     681         3.5        48
   xsource_replica             3.31    2.00   1.60    1.41     1.11     635         3.0        3
   xsource_signal              3.31    2.00   1.60    1.41     1.11     635         3.0        3
   OTA xload_plus_lower        5.95    2.77   1.42    1.07     0.84     513         2.0        18
   OTA xload_minus_lower       5.93    2.77   1.42    1.07     0.84     513         2.0        18
   xfilter_res_replica         0.68    0.94   0.98    0.90     0.71     398         1.2        0
   xfilter_res_signal          0.68    0.94   0.98    0.90     0.71     398         1.2        0
   OTA xcopy_minus_lower       4.32    2.01   1.02    0.77     0.60     370         1.0        19
   OTA xcopy_plus_lower        4.28    1.99   1.02    0.77     0.61     369         1.0        18
   107 others                                                           346         0.9
   total                       80.5    33.2   12.2    6.11     4.50     3659        100
   ==========================  ======  =====  ======  =======  =======  ==========  =========  ===========

   The diodes' flicker noise is three quarters of the noise at det, as the note above found, but at out the OTA's input pair, 5 um^2 a side, gives 48 % against the detector pair's 38 %. The whole detector pair silent would cut the variance at out to 0.62 of itself, 2.1 dB of SNR and, with the detector's square law, about 1.0 dB of sensitivity, so -56 dBm cannot come from the detector pair alone at its present current. The bias block gives 0.16 % and the comparator nothing. The filter rppd shows its thermal noise, and a lone rppd and a lone rhigh in the deck give 1.00 of 4kT each. The rppd's flicker noise is zero, since no DC current flows in it.

KLU and .noise
   ngspice refuses .noise under ``option klu`` with "Noise simulation is not (yet) supported" and aborts the analysis, so a deck that selected KLU would lose its noise figures. The runs here use Sparse 1.3 by default, so the ``detector`` bench's noise figure stands, and bench/noise.sp selects ``option sparse`` itself, as model_leaves.sp does.

The filter resistor shunted the sense node
   det is at RF ground through C1, so the 23.5 kohm filter rppd loaded the sense node at the carrier. At 35.7 kohm (l = 70 um, both sides) the ``detector`` step at -50 dBm at tt went from 0.676 to 0.730 mV, and the model bench's step at tt from 0.708 to 0.740 mV. det_resistance is 136.9 to 142.9 kohm over the corners against its 150 kohm limit (``signoff run signoff/detector_pair.toml`` on the stretch pair below), and ``band`` gives 197.3 kHz at tt and 156.6 kHz at slow_cold. The resistor cannot grow further without the row, and the band at slow_cold, giving way.

The sense bus spread the carrier's load over 82 um
   The source's three drain columns sat 40.8 um apart with 20 um fingers, and the metal3 bus that joins them carries about 31 aF/um of fringe to the substrate on each edge, by the kit's extraction rules, so the sense node had 7.9 fF to vss, 1.7 fF to vdd and 1.5 fF to ibias_det of wiring. With 0.5u/10u fingers in the sources and the mirror (the same W/L) the bus is 41.7 um and these are 6.3, 1.1 and 1.1 fF. The ``detector`` step at tt went from 0.730 to 0.812 mV. The sources' flicker noise rises from 3 % to 13 % of their own noise, and their shares at out from 3.0 % to 3.3 % each. Their matching, scaled by area, goes from about 0.35 % to about 0.7 %. The static supply current at the operating point of ``detector`` rose by 4.5 nA, about 5 nW. ``rx_typ`` at tt outside CI decoded the pattern without error at 3.625 uW, a 40.6 mV swing and an S11 of -18.2 dB, but that run had the larger replica diode of the next note and was not repeated on the stretch pair.

Short PMOS fingers broke M2.d
   The metal2 on a 0.5 um source or drain column is 0.2 by 0.44 um, under the 0.144 um^2 minimum area, and DRC failed on all 16 columns. Each column is widened to 0.8 um across its middle, 0.215 um clear of the gate pads above and below.

A larger replica diode broke the pair's symmetry
   The replica diode gets no carrier, so its gate area costs no step. We tried four 4u/1.2u fingers there, sixteen times the signal diode's area at the same W/L. Its share at out fell from 14.8 % to 4.7 %, the noise at out from 3659 to 3457 uV rms (``make noise`` at tt), and the model bench at tt outside CI gave -55.14 dBm, and -55.73 dBm together with the two changes above. The longer channel, however, put rep 75 mV below det at tt (0.145 against 0.220 V, ``detector``). In a scratch run of the receiver at tt with a single 16u/1.2u replica, vdd reached det minus rep with 4.7e-4 V/V at 1 kHz instead of 2.2e-6, about 200 times more. The replica is there so that supply and bias drift reach both inputs alike, so we dropped the change, and the replica diode is again the signal diode's 4u/0.3u, drawn as its mirror image. A stack of four 16u/0.3u devices had kept rep within 23 mV but gained nothing (3470 against 3456 uV rms at out, scratch). The four-finger layout had also failed pSD.j at the bottom ends of its gates, in the generator's own ring, when drawn with ``botc 0``.

The stretch pair
   The pair that we built for the stretch row has on both sides the 4u/0.3u diode, the 70 um filter rppd and the six 0.5u/10u source fingers, and the layout is mirror symmetric again. Both sense nodes extract with 7.53 fF of wiring to vss (on the signal side 1.22 fF of it to rf), 1.10 fF to vdd and 1.06 fF to ibias_det. ``signoff run signoff/detector_pair.toml`` ends SIGNOFF PASS. The figures below are at tt, with the detector pair, the amplifier and the comparator extracted and the bias block from its schematic. The stretch pair was run outside CI, each bench into the folder under build/ that the table names. The first column is the same bench outside CI on the sources of 28f2bdb for the detector and noise rows, and the CI run of e68cc1a, whose circuits 28f2bdb keeps, for the model rows.

   ===================================  ==========  ========  =======  =========================
   figure                               28f2bdb     stretch   unit     bench and run
   ===================================  ==========  ========  =======  =========================
   det and rep at rest                  0.2201      0.2203    V        detector, detector_a4
   step at -50 dBm                      0.673       0.812     mV       detector, detector_a4
   det minus rep at 10 kHz              152         155       nV/rtHz  detector, detector_a4
   det minus rep over the band          47.2        48.0      uV rms   noise, noise_a4
   out over the band                    3659        3664      uV rms   noise, noise_a4
   model step at -50 dBm                0.708       0.814     mV       model, model_attempt4
   model noise at out                   3.66        3.66      mV rms   model, model_attempt4
   model swing against the transistors  0.039       0.060     dB       model, model_attempt4
   sensitivity at 10 dB SNR             -54.90      -55.49    dBm      model, model_attempt4
   ===================================  ==========  ========  =======  =========================

   On the model bench the stretch row's -55 dBm is met by 0.49 dB. The gain is all in the step, since the noise at out is where it was. det and rep rest within 0.3 mV of 28f2bdb, so bench/guesses.inc and bench/receiver_guesses.inc stand. ``band`` at the three corners gives band_high 156.6 kHz at slow_cold and band_low 598.9 Hz at fast_hot (band_a4).

The stretch pair stretched the 1 bits at slow_cold
   The CI run of 5ab0e93, the first on the stretch pair, failed two rows that had held on the pair of 28f2bdb. ``rx_corners`` at slow_cold read 101110 for 101100 at -44 dBm, with a swing of 183.6 mV. Data rose 0.8 us after the carrier started and fell 4.8 us after it ended, at both 1 bits, so each 1 was stretched by half a bit. After the fourth bit data fell at the very point where the bit reader samples the fifth, and that 0 read high. At tt and fast_hot the same falls came 3.6 and 2.7 us after the carrier. This is the stretch of "Strong inputs stretch the 1 bits" at the weakest input where it reaches the sample. The step is about 20 % larger, so the swing at the same input is larger and out takes longer to come down to the falling trip. In the same run ``powerup`` at fast_hot stopped on a time step too small at rf, 1.51 ms into its run, the stall of "The release of rst stopped the power-up run" in a new place.

   We put the pair of 28f2bdb back, netlist and layout. On it, outside CI, ``rx_corners`` at slow_cold reads 101100 with a swing of 161.3 mV, and data falls 4.7 us after the carrier of the fourth bit, 0.1 us before the sample (build/revert/rx_corners_slow_cold), and ``powerup`` at fast_hot runs through and settles within 1.11 mV (build/revert/powerup_fast_hot). The stretch row stays in signoff/pending at that pair's -54.90 dBm. That margin is thin, and a larger step can come in only with a faster return after a 1 bit, which is D1 in doc/design_review.rst.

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

The slow_cold figures came from a false operating point
   The first cut's ``band`` at slow_cold gave 26.7 dB, 135 kHz, and a 134 degree margin at a 51 Hz crossing in ``loop``. Newton, gmin and source stepping had all failed there, and ngspice's transient fallback had landed with rst at 1.08 V, vref at 0.196 V and out at 0.21 V, where the output NMOS is in triode. The note in the first cut blamed the OTA's tail, which in fact had 363 mV across it in that state. From a true operating point the same circuit gives 34.6 dB, 156 kHz and 131 mV of pseudo-resistor drop (``band`` at slow_cold, with the guesses below). The guess that misled Newton was the tail's, written at tt as 0.31 V below vdd, where slow_cold has it 0.09 V below.

The pseudo-resistors' well loads out
   Both minus-side pseudo-resistor devices have their well on fb, which is out. Two 1u/34u devices in one long well make about 113 um^2 with 144 um of edge, 69 fF to the substrate at 0.45 V by the kit's n-well diode, which neither the MOS model nor the extraction carries. With that diode on out, ``band`` gave 137 kHz at tt and 111 kHz at slow_cold (scratch variant of ``band``, first cut's OTA). Each pseudo-resistor is now four 1u/17u devices in series, which the layout folds into one well of 6.93 by 18.3 um a side, and the top cell carries that well on out and on vref as 31 fF, the value of the kit's diode at 0.45 V. The OTA's copies were doubled on a 0.6 uA tail to win back the rest (below).

Moving the pseudo-resistor well off fb couples fb into the input
   With the well on each pseudo-resistor's middle node, f_low at fast_hot rose from 849 Hz to 1761 Hz; with it on inn and inp, the closed-loop gain at fast_hot fell to 21 dB (scratch variants of ``band``). In weak inversion most of a 1u/34u device's gate capacitance, about 270 fF, goes to its body. With the body on fb that capacitance is shorted, and anywhere else it couples fb into the input beside C2's 40 fF. The wells stay on fb and vref.

Shorter pseudo-resistors raise the lower edge at fast_hot
   Shortening the devices to shrink the well gave f_low of 1408 Hz with 1u/10u and 2113 Hz with 1u/5u at fast_hot (scratch variants of ``band``). At 70 C the gate current no longer sets the resistance alone, and the channel's own conduction scales with W/L. The length stayed at 34 um a side, split into four devices for the layout.

More output current for the upper edge
   With the folded well on out, the first cut's OTA (0.8 uA tail, 1:1 mirrors) would have left slow_cold near 135 kHz by our estimate. The tail is now 0.6 uA and the NMOS copies have two fingers of the load, so out sees 1.5 times the transconductance for 0.2 uA more in all. ``band`` on the schematic gives 171.5 kHz at slow_cold, 214.7 kHz at tt and 272.7 kHz at fast_hot, and ``loop`` at least 107 degrees.

A switched C3 kept the loop closed but loaded out when drawn
   We built the plan's second change on the branch ``range``: C3, three 20 um MIM units a side, which a link switch puts in parallel with C2 while a carrier detector sees det more than about 30 mV below rep. The gain then falls to C1 / (C2 + C3) = 1.3, out stands about 320 mV above vref through a -20 dBm carrier instead of railing, and inn keeps its virtual ground. The plus side carries the same capacitor, switched to vref. At rest every switch has its gate at a rail and C3's free plate, x, rests at vref through a keeper. Five things came up, and the last two stop it from being merged.

   * A keeper at zero gate drive (a 2u/2u PMOS with gate and well on x) left x undefined at slow_cold, and ``operating_point`` failed there in Newton, gmin and source stepping and the transient fallback, even with a guess for every node. Scratch copies with resistors in its place found the point with 10 Gohm and failed with 100 Gohm. The keeper became an NMOS whose gate is set from a copy of the bias through a diode on vref, and the operating point converged at the three corners.
   * Moving the minus pseudo-resistor's gates and well from fb to vref while C3 was in pumped charge into inn. ``recovery`` (two 250 mV steps at det through the series probe, schematic, on the branch) left out 3.6 mV above its rest at tt and 7.7 mV at fast_hot. With only the chain's far end switched it gave -0.95 and -3.32 mV, and with no end switch -0.85 and -3.99 mV.
   * Returning x to vref right after the carrier kicked out by C3/C2 = 45 times the loop's offset while C3 was in. ``rx_strong`` on the schematic left out 31.7 mV above its rest at tt and 15.2 mV at fast_hot, and at tt data rose again in the closing idle bit. A one-bit scratch run showed det back on rep within 6 us but vref 12 mV low at the carrier's start and 5 mV low at the release. With x left at its level, to return through the keeper, ``recovery`` gave +1.90, +0.45 and +0.37 mV at tt, fast_hot and slow_cold.
   * Drawn, the switch strip adds 22 fF of wiring to fb, which is out, mostly where fb's tracks run beside vref's (9.3 fF) and end_minus's (3.8 fF) across the strip. ``band`` with the drawn amplifier (a scratch ``signoff run signoff/denvo.toml`` of the branch at b34fda9, stopped after its short benches) gave 146.2 kHz at slow_cold against the specification's 150 kHz, 184.0 kHz at tt and 238.9 kHz at fast_hot, against 162.0, 204.2 and 267.5 kHz without C3 in the CI run of f58f200.
   * The keeper came out far stronger than its intended 5 Gohm: a scratch DC sweep of the keeper and its bias alone, from an ideal 50 nA PTAT source and an ideal vref, gave 0.6 Gohm at tt, 2.9 Gohm at slow_cold and 50 Mohm at fast_hot. Its 0.15 um width does not follow the 4 um diode it copies. At tt the two keepers gave 19 % of the noise variance at out in ``noise`` on the drawn branch, and out's noise rose from 3.66 to 3.97 mV rms.

   The fix for both is in the drawing and the keeper's sizes: fb's link and end switches placed where fb enters the strip, and a keeper drawn as a unit of its own diode. Until then main keeps the amplifier without C3.

Comparator
----------

Wide single fingers carry too little current
   In scratch runs a 30 um finger of sg13_lv_pmos carried about 0.7 nA/um in weak inversion against about 6 nA/um for a 4 um finger, so a pair built from one wide device per side tripped on the wrong side. Every pair and trim slice device is now made of narrow fingers, 1 um since the pair was cut for load capacitance.

The comparator falls late after a large swing
   At -44 dBm out rises about 170 mV in a 1 bit and then falls back towards vref. It passes the 14 mV falling trip within 2 us, but data follows only 2 us later at tt and about 4 us later at slow_cold (``rx_corners``), so the 0 bit after the first 1 is sampled high and the pattern reads 111100. The cause is the hysteresis latch near its falling trip: the cross-coupled loads are only 4.4 % stronger than the diodes, so the net regenerative transconductance is a few percent of a load's, against about 150 fF on each drain node from the long loads (our estimate from the gate areas). The overdrive that drives it is small, because out approaches its rest level with a slow tail of about 10 mV. The rising edge is not affected, since out overshoots the rising trip by more than 100 mV. The latch is gone (next note).

The hysteresis moved from a latch to a switched slice
   The first stage now has a diode load on the in side mirrored onto drain_ref, so the node with the large swing carries no load gate, and the hysteresis comes from a 1.5u slice of the pair that sits on the in side while data is low and on the ref side while it is high. The in-side switch takes second, so the feedback starts before the output gate moves. ``comparator`` gives a falling delay of 0.28 to 0.31 us after 16 us at 300 mV, a rising delay of 0.55 to 0.97 us and 4.4 to 4.7 mV of hysteresis over the three corners, at 0.20 uA at tt against 0.25 uA before.

The second stage switched inside the mirror's triode region
   drain_ref rests in the mirror's triode region, where the first stage has little gain. With a 1u/0.5u second-stage NMOS the rising trip at fast_hot fell to 9.6 mV with 1.4 mV of hysteresis, and with 0.5u/2u second took 3.8 us to cross the output gate's threshold on a slow ramp (scratch runs of ``comparator``). The device is 0.5u/3u.

A keeper on second widened the hysteresis
   A pull-up on second switched by data cleaned the output edges, but the first stage's gain of a few tens turned it into 6.5 to 7.5 mV of hysteresis at fast_hot and slowed the rising edge (scratch). It was dropped.

Untrimmed parts at the threshold's ends
   The model at tt with both trips 7.47 mV low, the low end of the 200-sample spread, read 1320 of 20,000 bits wrong at -50 dBm, every one after an edge of noise, and with both trips 7.17 mV high it missed 4516 bits at -52 dBm against 118 at the nominal trip (``make ber``, doc/ber.rst). The datasheet gave no way to find a part's code. It now gives a trim procedure on the macro's pins, which counts data's rising edges with no carrier at each code and keeps the lowest code with at most 120 in 1 s. In the model's runs it picks the code nearest the nominal for a part at each end, and those parts then read every bit at -50 dBm.

The falling trip lifts after a strong 1
   After a long strong 1 out returns toward vref as one pole, and with a fixed falling trip of about 14 mV data fell only after tau ln(swing / trip) plus the starved first stage's own delay. The comparator now carries a small detector pair, its in side eight times its ref side, which raises strong once in stands about 100 mV above ref. strong discharges held at once, and held switches two unit copies of the tail into the in-side diode for about 4 us after strong falls. The falling trip then sits near 60 mV, and the diode never starves under a large input. At rest the switch is off and the copies carry nothing. The detector's 4 nA tail is all that the lift adds, and the rising trip at rest stays at 18.98 mV against 18.96 mV before (``comparator`` on the drawn block at tt). ``comparator`` on the drawn block at tt gives data's fall 2.54 us after a 300 mV bit that returns as a 1 us pole, at 23.7 mV of overdrive, against 4.67 us with the lift's switch tied off (the planted fault), and 2.67 us after a 40 mV bit, which does not set the lift.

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
   With the pseudo-resistors near 1e10 ohm and the comparator's latch, ngspice's Newton, gmin and source stepping all fail from zero, and the transient fallback lands on states with rst high or vref near 0.2 V. The first cut's leaf benches started from a hand-written set of guesses and its receiver benches from a supply ramp. Every deck that starts from an operating point now includes the generated guesses below (``bench/guesses.inc``, or ``bench/receiver_guesses.inc`` for the hierarchy of denvo_rx).

Mismatch samples lost the operating point
   The first ``threshold`` run at tt had no operating-point guesses, and 21 of its 30 mismatch samples came out of ngspice's fallback with rst high, so data never rose. With guesses all 30 samples start with rst low.

The kit ignores nf
   ``nf=`` on sg13_lv_nmos and sg13_lv_pmos is accepted and silently does nothing, because the kit's finger count is ``ng``. Multi-finger devices use ``ng`` with their junction areas given for the fingers.

The carrier makes the receiver benches long
   The first full receiver run at tt was stopped after 40 min of CPU. With trap and ``reltol=1e-4`` the carrier costs about 1.2 million time points, and every device is evaluated at each of them. The repeated mirror units of the detector pair's sources and the amplifier's tail became single multi-finger devices with the same area, which cut 25 devices. ``rx_typ`` and ``rx_corners`` now take 36 to 38 min a corner.

Block benches stood on ideal bias
   The first ``detector`` and ``comparator`` benches fed ibias from ideal sinks, held ref and the OTA's virtual ground with ideal sources and drove rst from a source. They now take ibias, vref and rst from the bias block, with the comparator's bench ramping the supply so that rst falls as in the part, and the detector pair is loaded by the real amplifier and comparator.

The transient fallback passed unnoticed
   The first cut's leaf benches checked only that inn and inp sat above out and vref, which the fallback state at slow_cold also met. Every deck that starts from an operating point now fails unless rst is low and vref lies between 0.40 and 0.52 V, and tools/measure.tcl fails any run whose log shows "Transient op started".

A single set of guesses fails at some corners and samples
   A hand-written set of guesses on the bias block, the comparator and the amplifier's tail and inputs held at the three corners, but two of 30 mismatch samples of ``threshold`` at tt still fell back with rst high, and the new comparator's two extra nodes broke it at tt. ``make guesses`` now runs ``operating_point`` at the three corners and writes a guess for every node as a parabola in vdd through its three values; with it all 30 samples start from a true operating point.

Device internals in the guesses
   The first generated guesses took every vector of ``print all``, including the kit devices' own inner nodes (such as a MIM's terminal 1) and the deck's own vectors, and ngspice refused the .nodeset line. The generator now keeps node names with at most one level of hierarchy and leaves out nets that the extraction named by position.

Guesses started the bias under uic
   The generated guesses sat in ``bench/leaves.inc``, which ``startup`` also includes, and under ``uic`` ngspice takes nodesets as initial conditions. The bias then started from its running state, and the CI run after the guesses came in let the planted open start-up injector pass. Only the decks that start from an operating point include ``bench/guesses.inc`` now. ``signoff sim startup`` at slow_cold, with the detector pair and the amplifier extracted and the other blocks schematic, gives 33.7 us, and 161.6 us with the fault patched into a copy, against a limit of 100 us.

Guesses held the trim pins' nodes
   The same CI run's trim search failed in all 30 samples: at code 000 the operating point fell back with rst high. The guesses held the nodes that follow a trim bit (the inverted trim lines and the slice sources) at their code 100 values, and Newton did not leave them. ``tools/guesses.tcl`` now leaves those nodes out, and a scratch copy of the trim deck at code 000 finds the operating point with rst low, with ``alter`` or ``alterparam`` alike.

A 100 ns step over four seconds
   ``powerup`` with ``tran 100n 4`` ran for over 16 minutes at slow_cold before it was stopped, since ngspice limits the step to the print step. With a 1 ms limit the fast_hot run stopped on a time step too small in the pseudo-resistors' well diode. A 100 us limit runs both ramps at every corner in about 4 minutes.

The receiver run stopped after a 1 bit
   The CI run after the guesses came in stopped ``rx_typ`` at 19.8 us on a time step too small at the board node, as data fell 1.8 us after the first 1 bit with the carrier off, and power and decode_typ gave no value. With no carrier the step had grown to 100 ns, and the comparator's edge then had to be met from there under trap. A scratch copy of that deck cut at 22 us stops at the same point, and with a 2 ns limit on the step it runs through, for about 1 % more time points. ``bench/rx_chain.inc`` sets that limit.

The bias stalled in the trim search
   In the first CI run with the drawn comparator in the chain, 3 of the 240 transients of the trim search (samples 6, 11 and 22 at tt) stopped on a time step too small at the bias block's ``bias_n`` as data rose on the ramp, so threshold_trimmed had no value. The same runs cut out of those samples' decks stop at the same points under gear and run through under trap or with a 5 ns step limit. ``threshold`` then ran its ramp under trap, which moved the nominal trip by 1 uV, but the next CI run stopped 2 other trim runs the same way. With trap and ``trtol=1``, which holds the step closer to the local truncation error, all 240 runs of a scratch trim search at tt went through, for about 0.5 % more points in one sample's run. The ``comparator`` bench met the same stall at two crossings, where a shorter step cured it (doc/crossings.rst).

The release of rst stopped the power-up run
   The same CI run stopped ``powerup`` at tt and fast_hot on a time step too small, each time as rst was released, with the step falling from its 100 us limit. The node named was first the board node beside the inductor and, once the board was reduced to the source and pad that rf sees at baseband, rf itself, so the named node only shows where the collapse ended. Scratch copies of the fast_hot deck failed under trap with 100 us steps and under gear with 20 us steps, and ran through both ramps under trap with 20 us steps. ``powerup`` ran that way at about five times the points, setting trap before each ramp, since a first version that set it once stopped on the slow ramp at fast_hot. The next CI run still stopped the slow ramp at tt, just before the release. With ``trtol=1`` added, a scratch ``signoff sim powerup`` ran both ramps at all three corners.

Strong inputs stretch the 1 bits
   ``make strong`` at -30 dBm read 111110 for 101100. The amplifier's output rails at about 680 mV above vref, and data falls 4.7 us after the carrier ends. The bit reader samples each bit 4 us after the point where data first rose plus whole bit times, 4.3 us after the carrier ends in this run, so the 0 bit after each 1 reads high. Scratch copies of the same deck read the pattern with two errors at -36 dBm and without error at -40 dBm, so -40 dBm was then the largest input that we showed decoding. The next two notes find the mechanism and record what we tried against it.

What holds data high after a strong 1
   We ran one 8 us bit at -30 dBm at tt on the extracted core, saving det, rep, inn, inp, out, vref, data and the comparator's internal nodes (a scratch copy of the receiver deck). While the carrier is on, det falls 52 mV and out rails at 1.15 V, 698 mV above vref. The railed OTA no longer holds inn, which follows det down by 38 mV through C1, while inp moves by less than 0.5 mV. Within 0.2 us of the carrier's end det is back within 3 mV of rest, because with out railed it drives only C1 in series with inn's own capacitance. Then out decays as a single pole of about 0.72 us, the closed-loop pole that sets the upper band edge, and passes the 14.5 mV falling trip 3.1 us after the carrier. Data falls 1.5 us later still, at 4.6 us. A scratch variant of the same run with the carrier at 245 MHz, the board scaled to match, saved the comparator's nodes. While in is far above ref, the in-side mirror diode starves to 0.09 V and drain_ref rides up with the tail to about 1.06 V, so both must come back on the small currents that flow near the trip. The same tail movement kicks vref up by 25 mV when out rails and down by 14 mV when it falls, through the ref device's gate and the 11.5 fF of wiring between in and ref, and vref takes tens of microseconds to return. At this level no charge is lost: 17 us after the bit inn and inp stand within 0.1 mV of their levels before it.

   At -20 dBm (one bit at tt and at fast_hot, run on to 60 us) det falls 248 mV and inn 224 mV. The middle nodes of the minus-side pseudo-resistor follow fb up by about 660 mV, and while fb sits at the rail the devices at its end pass current into them. After the carrier they stay 2 to 6 mV above their earlier levels at tt and bleed into inn over milliseconds, so out stands 7.5 mV above vref 50 us later, against 0.5 mV before. At fast_hot the same nodes end 2 to 13 mV low and out 34 to 45 mV below vref. ``rx_strong`` on the short frame at tt (two 1 bits, 16 us of carrier) leaves out 15 mV above vref, on the falling trip, from 6 us after the carrier to the end of the frame, and reads 111 for 110.

   So three things are slow after a strong 1: out's return from the rail at the band's own pole, the comparator's starved first stage, and the charge that the railed fb pushes into the minus pseudo-resistor. det, inn and inp are not.

Limiting the swing does not bring -20 dBm in
   We tried three fixes on the extracted core at tt, each on one 8 us bit at -20 dBm in scratch copies of the receiver deck, with the blocks' extracted netlists edited by hand. With the short frame's timing, data must fall within about 4.1 us of the carrier's end for the 0 bit after a 1 to read low. Without a change data was still high 5.9 us after the carrier.

   * An NMOS diode of 0.15u/18u on drain_ref, which holds that node below about 0.47 V while data is high, and a 2u PMOS keeper on each side of the mirror with its gate on ref, so that the in-side diode never starves. vref no longer moves by more than 4 mV, and data fell 5.2 us after the carrier.
   * The same with an 8u/0.5u PMOS from out to vss whose gate is on vref, which holds out about 410 mV above vref. Data fell 4.9 us after the carrier.
   * The drain_ref diode with the same clamp's gate on the OTA's drain_plus instead, which sinks while the OTA is railed and so holds out at 130 to 155 mV. Data fell 5.0 us after the carrier.

   Each fix shortens the first part of the recovery, but two things stay. Out and det still return at the band's own poles from the level where the OTA leaves saturation, and a clamp on out cannot hold that level much lower than about 0.25 V above vref without drawing current at the sensitivity's swing, where out's closed-loop output resistance is about 3.4 Mohm. And out ends 9 mV above vref in every case, since inn's 235 mV excursion alone, not only fb's rail, leaves the minus pseudo-resistor's middle nodes 5 to 7 mV off. So we built none of them. The short frame at -20 dBm stays in signoff/pending with its three attempts, and ``rx_strong`` prints its figures in every CI run.

The drawn detector pair detuned the match
   The extracted pair presents 23.1 fF at rf against 13.8 fF on the schematic, mostly the coupling MIM's bottom plate and the rf route, so the 37.1 nH inductor put the resonance 4 % off the carrier. ``detector`` at tt gave a step of 0.51 mV at -50 dBm. The board's inductor is now 34.3 nH for 123.1 fF, which gives 0.69 mV. The rest of the loss against the schematic's 0.79 mV is the sense node's 12.7 fF of wiring, which the schematic had put at 3 fF.


The schematic comparator bench stalled at fast_hot
   The schematic view for the datasheet (``signoff sim --schematic`` of every transistor bench, outside CI) stopped ``comparator`` at fast_hot on a time step too small at the bias block's ``bias_n``, 2.6 ms into its run at code 001 of the trim-code sweep. A scratch copy of that deck stops at the same point, 2597.07 us. The bias block is quiet then, and bias_n moves by 0.13 uV in the 20 us before the stop. The event is the comparator's own flip. As data rises it turns on the hysteresis switch on the reference side, which pulls hysteresis_ref and second down, and data and hysteresis_ref move at about 60 and 50 V/us. In scratch runs that go through, that edge moves bias_n by 0.4 uV and ibias by 0.26 mV, so the kick into the bias line is no fault either.

   A scratch trace of the voltages handed to the kit's PSP model showed that the last point before the stop had converged. Newton then failed on a 19 ns step. Its iterates swung around the hysteresis loop to 68 V at tail and -2.6 kV at second and then to NaN, since the model's Verilog-A source has no ``$limit``, and every shorter retry down to 1e-19 s started from NaN. bias_n is named only because it is the first node in the matrix that no source holds. With the ``xbias`` and ``xdut`` lines swapped, the same circuit stopped at another code and the message named ``ibias_det``, the first free node in that order. A stop at code 101 at fast_hot_low traced the same way.

   So the circuit is not at fault, and we changed none of it. Small changes to the circuit or the deck only move the stop. 1 pF on bias_n ran all 80 trim runs that we tried at fast_hot and fast_hot_low, where the deck as it stood stopped in 2, which is too few to call a cure. ``comparator`` now sets ``trtol=1``, as ``threshold`` and ``powerup`` do, which keeps the step short at data's edge. A scratch schematic run at fast_hot with it went through every code, and ``signoff sim`` of the bench at fast_hot ran through on the schematic (build/d3/cmp_fh_sch) and on the drawn comparator (build/d3/cmp_fh). The notes below trace the stalls of ``threshold`` and ``powerup`` and record that the receiver's could not be made again.

   The same scratch runs found the held-data window reaching into data's rise. Its end, the release of rst, is passed to the measure with six digits, and in two of the variants the rounding fell after the release, so data read 1.25 V as held. The window now ends 1 us before the release.

The trim search's stalls are the comparator's flip
   The trim search of ``threshold`` stopped at ``bias_n`` in a few of its 240 runs under gear, and under trap with the default trtol. We cut two failing runs out of earlier scratch trim decks (tt sample 4 at code 011 under trap, tt sample 11 at code 010 under gear, extracted comparator) and traced them as above. Both stop where they stopped before, at 43.7498 and 29.9619 us. At the last accepted point data is rising through 0.4 V at about 27 V/us as the comparator flips and turns on the hysteresis switch on the reference side. Newton then fails on a step of about 7 ns. Under trap the second iterate already has data at -98 V and hysteresis_ref at 441 V, under gear second reaches 32 V, and both reach NaN within 8 to 11 iterations. Every shorter retry, ten of them down to 2.5e-20 s, starts from NaN. bias_n is node 1 of the matrix here, since the bias block is the first instance in ``bench/leaves.inc`` and its first device starts on bias_n. ngspice's convergence test walks the nodes in index order and names the first that fails. We read that test in the published ngspice source and did not trace it.

The power-up stalls are the release of rst
   Scratch copies of ``powerup`` at fast_hot without ``trtol=1`` stop as before and name rf, under gear with 100 us steps at 1.0965 ms on the fast ramp and with 20 us steps at 1.5178 ms on the slow ramp. At the last accepted point rst is still high and the bias block's timer node is about to pass the detect inverter's threshold. The next step, a whole 100 or 20 us, has to hold the flip of detect and release and the fall of rst. The iterates swing detect and release around their latch, and the amplifier and comparator nodes run off to thousands of volts. On the 100 us step they were still finite after 100 iterations, the 12.5 us retry started from there and failed, the next reached NaN, and every later retry started from NaN. On the 20 us step they reached NaN at the 77th iterate. This is the comparator's mechanism at another event. rf is node 2 of the matrix, after vdd, which the supply holds. No transistor terminal sits on rf, so the trace cannot show it moving, and we infer that it follows the detector's nodes through the input MIM. A copy cut at 3 ms under gear with 20 us steps went through the fast ramp.

The lift brought back the power-up stall at fast_hot
   The CI run of b00c99b, the first with the comparator's lift in the chain, stopped ``powerup`` at fast_hot on a time step too small at rf, 1.513 ms into its run, as rst was released. That is the collapse of "The release of rst stopped the power-up run" with the comparator's new nodes in the matrix. A scratch ``signoff sim`` of the bench at fast_hot with a 14 us step limit instead of 20 us stopped at 1.532 ms and named ``ibias_det``, and with a 10 us limit the same run went through both ramps in 12.9 min, with no false edge and out within 1.10 mV of vref. One run that goes through is too few to call a cure, since a 14 us limit only moved the stop, as small changes did for the comparator bench. The deck is unchanged until the other corners and a CI run have been made with the shorter limit, and the stall is open.

The receiver's stall did not come back in a cut copy
   ``rx_typ`` at tt stopped in one CI run at 19.8 us at the board node, as data fell with the carrier off, and ``bench/rx_chain.inc`` has limited its step to 2 ns since then. We cut the deck at 22 us without the limit, once on the present netlists and once on those of commit 10a5c46, the last without the limit, with its blocks extracted again. Both ran through to 22 us under trap, with steps of up to 100 ns after the carrier stopped, and data fell at 20.39 and 20.40 us rather than 19.8 us. So neither is the circuit that stopped, and the cut copy of "The receiver run stopped after a 1 bit", which stopped at the same point, could not be made again. That stall is not traced. board is node 4 of the matrix, after three nodes that sources hold, so it is the first free node as bias_n and rf are above, and we infer that the same collapse would name it. The 2 ns limit stays, since we cannot show the stall gone without it, and it costs 1.8 % more points in the 10a5c46 copy.

The sampled supply power aliased the carrier
   The receiver benches took power_uw as the mean of -v(vdd) i(vsupply) over the frame after ``linearize`` at 100 ns. Those samples lie 245 carrier periods apart, so they all see the same RF phase, and the carrier's share of the supply current enters the mean as an offset instead of averaging out. ``bench/rx_chain.inc`` now averages i(vsupply) with ``meas`` over the simulator's own points, from frame_start to the end of the closing idle bit and before ``linearize``, fails the run if that measure found nothing, and the post script takes power_uw from it. The sampled mean is still printed, as power_sampled_uw, so that the older records can be read against the new figure.

   Both benches ran once at tt on the extracted core (the detector pair, the amplifier and the comparator extracted, the bias block from its schematic) at commit 3d2164b, with ``signoff sim signoff/denvo.toml BENCH --corner tt --samples 0`` into build/benches_helper/rx_typ_tt and build/benches_helper/rx_strong_tt.

   ==========================  ====================  ================  ===========
   bench                       simulator's points    100 ns samples    sampled off
   ==========================  ====================  ================  ===========
   rx_typ, -50 dBm pattern     3.627 uW              3.684 uW          +1.6 %
   rx_strong, -20 dBm frame    3.547 uW              4.687 uW          +32 %
   ==========================  ====================  ================  ===========

   The sampled column repeats the figures recorded before, 3.684 uW in the CI run of d244fce and 4.69 uW at -20 dBm at tt in doc/crossings.rst, so those were 0.06 and 1.14 uW high. At -20 dBm the true figure lies below the power row's 4 uW, and at -50 dBm the row keeps 0.37 uW of margin. The other strong-frame powers in doc/crossings.rst and doc/datasheet.rst came from the samples as well and stand uncorrected until those runs are repeated.

Model
-----

The reset held a noise sample for the whole frame
   The first bit-error runs of the model gave about 4 % at -48 dBm, the same as at -50 dBm, a floor that no power removed (500 frames with noise at tt's characterised parameters, seed 5, scratch runs of the testbench). Each frame starts with rst high, and the amplifier model's reset sets its high-pass state to the present input, which then held that instant's noise sample, about 6.6 mV at out, as an offset until the next frame. The transistor part never carries such an offset, since it spends its life in steady state. The testbench now feeds noise only once rst is low, and the same runs give no error at -48 and -50 dBm in 8000 bits each.

A single detector pole widens the model's band
   The detector pair's output, loaded by the amplifier, is not one pole. Its divider against the amplifier's input dips to 0.67 near 560 kHz and climbs back to 0.97 near 2.4 MHz, so the model's first-order pole at the first -3 dB crossing puts the cascade's upper edge about 8 % above the measured band (220.8 against 204.2 kHz at tt, model bench). The model keeps the single pole. Its noise is sized to the variance that .noise gives over the measured band, and its agreement is read in the middle of a bit, where the upper edge has settled.

The detector pole read the wrong crossing under the fault
   The first ``make fault-model`` run gave a detector pole of 6.2 MHz with the detector bias slip, against 346 kHz without it, while ``band`` fell to 68 kHz. The pole was read 3 dB below the divider's peak, and with the slow detector that peak sits near 2.4 MHz, above the divider's level at low frequency. The pole is now read 3 dB below the level at the sweep's lowest frequency, which gives 65 kHz with the slip and still 346 kHz without it (the same run's data read again), and a test holds a later peak from moving it.

ngspice's rusage reports wall-clock time
   The ngspice here is built with OpenMP, and its ``rusage`` gives wall-clock seconds and no ``cputime``. The model bench takes the transistor reference's CPU time from the shell's ``times`` after the run instead.

The edge count read zero in Verilator
   The testbench's count of rising edges of data, which the trim procedure's model runs need, first read 0 in Verilator for a clean -50 dBm frame, where Icarus and a -O0 Verilator build counted two edges a frame (``model-edges`` in tests/model.test). The count was kept across frames and raised inside the step loop after its clock wait, and the -O2 build of Verilator 5.046 lost it. The testbench now counts each frame's edges and adds them after the frame, as it does the bit errors, and both simulators agree.

A comment that begins with the simulator's name
   A testbench comment that began "Verilator 5.046" stopped the build with BADVLTPRAGMA, since Verilator reads a comment that starts with its own name as a directive. Comments in model/ do not begin with that word.

Layout
------

The kit's generators took their parameters as one list
   ``magic::gencell`` with its parameters as one braced list stopped with "wrong # args: dict create". The scripts pass them as separate arguments.

A repeated generator call places nothing
   A second ``magic::gencell`` with the same parameters finds the cell made and places no instance. Repeated devices are placed again from the first cell with ``getcell``.

Gate contacts crowd small devices
   ``conn_gates 1`` on a 1 um PMOS put gate metal2 0.15 um from the drain pads (M2.b), and on the minimum switches the generator's gate contact broke M1.b, M2.b and V1.b. The gates are joined by our own metal2 risers or a poly contact placed further out, and crowded sources and drains leave on metal3.

The schematic's wire loads fail LVS
   The first LVS of the detector pair refused its ``cw_`` capacitors as ideal elements. A drawn block keeps none, since the extraction carries its wiring.

The 40 um MIM could not be drawn
   Magic's MIM generator stops at 30 um, so each C1 is four 20 by 20 um units in parallel, 2.413 pF against 2.4 pF, with C1/C2 at 60.1.

Eight quad units would have doubled the input pair
   An ABBA over BAAB quad drawn from full units gave 10 um a side in the first LVS. The quad is the schematic's two units a side, cross-coupled AB over BA, with a tied dummy at each end of both rows.

The extracted amplifier loses half a dB
   ``amplifier_gain`` gives 34.0 dB extracted against 34.4 dB on the schematic at tt. The inn-to-fb and inp-to-vref couplings of about 2.7 fF sit beside C2's 40 fF. The C1 straps also couple inn to inp by 26 fF and det to rep by 21 fF, symmetric and worth about 0.1 dB.

The comparator's tail well needed a second tap
   The pair and slice fingers share one n-well on the tail, 24 by 13.3 um, and with a single tap strip on its left the far fingers were over 20 um from an n-tap (LU.a). A second strip on the right fixed it. That well puts about 57 fF on the tail by the kit's figures, which neither the model nor the extraction carries; it slows the tail's common-mode step and is not in any figure yet.

The extracted comparator loads out more than the schematic did
   The interleaved metal4 buses of the in and ref fingers couple in to ref by 11.5 fF, and in has 25.9 fF of wiring in all, where the schematic carried none. With the three blocks drawn, ``band`` gives 162 kHz at slow_cold against 172.7 kHz with the schematic comparator.

The well diode stopped transients
   With the kit's ddnwpsub diode as the pseudo-resistor well on out, ``powerup`` at fast_hot and ``threshold`` at tt stopped on a time step too small inside the diode's DC model. The well is always reverse biased and its leakage is a few fA, so the top cell carries it as a 31 fF capacitor, the diode's value at 0.45 V (29.0 fF at 0.75 V).

Magic's netlist has a device for every finger
   The extracted comparator has 89 transistors against 36 on the schematic, and a 5 us receiver run took 1.7 times as long a point with the three blocks extracted as on the schematics, about two hours for ``rx_typ`` by that ratio. ``layout/fingers.py`` now joins the fingers of each device (same model, size, gate, bulk and source-drain pair) into one instance with a multiplier, which leaves 12, 39 and 34 devices in the detector pair, the amplifier and the comparator. The chain and the block configurations simulate these netlists, and each block's sign-off matches them against its schematic.

Joining fingers with ng moved the band
   The first joined netlists gave each device ``ng`` equal to its finger count, as the schematic does. ``band`` at slow_cold then gave 168.5 kHz against 161.8 kHz on Magic's netlist, and almost all of the difference came from the comparator, whose input pair loads out. The kit's model does not treat one instance of ``ng`` fingers as that many separate instances, so the two netlists are not the same circuit. With ``m`` and the fingers' mean junction areas the joined netlist gives 161.95 kHz, within 0.1 % of Magic's.
