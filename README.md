# Denvo

Denvo is a 2.45 GHz on-off-keyed wake-up receiver, built as a hard macro on IHP SG13G2 for the always-on radio of a wearable patch. It runs from 1.08 to 1.32 V over 0 to 70 C and draws a few microwatts. A diode-connected NMOS envelope detector turns the matched RF input into a baseband step of under a millivolt, a capacitively coupled amplifier with pseudo-resistor feedback lifts it by about 34 dB inside a narrow band, and a hysteretic comparator slices it into a CMOS data bit. A replica detector with no RF input drives the amplifier's other input through a matched capacitor, so supply and bias drift of the detectors is common mode. A beta-multiplier reference biases the chain and holds it in reset when it starts from a discharged supply.

The detector pair, the amplifier and the comparator are drawn in Magic from the kit's device generators, and the receiver is simulated on their extracted netlists. The bias block is a transistor-level schematic, and the top cell carries estimated loads for the wires between the blocks and for the pseudo-resistor wells. A real-number SystemVerilog model of the chain (model/) takes its parameters from transistor runs at each corner, estimates the sensitivity from .noise and gives the bit-error curve. The chain carries a 130 nm design to SG13G2, the receiver of the master's dissertation "Direct-Conversion Receiver Integrated in CMOS Technology for Ultra-Low-Power Applications" (Universidade Federal Rural do Semi-Árido, 2023), section 3.1, "Proposed system".

```
            board                          denvo_rx
 50 ohm ── series L, Q = 15 ──┬── rf ─▶ detector_pair ─ det ─▶ amplifier ─ out ─┬─▶ comparator ─▶ data
           pad and ESD 100 fF ┘          signal, replica ─ rep ─▶ OTA, C1, C2,  ◀ fb ┘    ▲    ▲
                                                ▲                 pseudo-R       ▲ vref, rst   trim0..2
                                                └────────────── bias ────────────┴──────┘
                                        beta multiplier, start-up, rst timer, vref, three current outputs
```

## Datasheet

The pins with their legal levels, the operating conditions, every row's result per view, the main curves, the model's parameters and the changes from the 130 nm original are in doc/datasheet.rst.

## Results

The table below is written by `tools/results.tcl` from the spec/values.csv of the CI run named under it, one line a row and view. The view "extracted core" is a run with the detector pair, the amplifier and the comparator simulated from their extracted netlists (C only, fingers joined) and the bias block from its schematic, which signoff's values.csv calls "schematic". The view "model" is the real-number model, with its parameters taken from such runs at the same corner. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives).

Sensitivity is an estimate. ngspice devices are silent in transient, so the model bench integrates the .noise output density over the measured band and finds the input power at which the model's noise-free swing reaches 10 dB of SNR. The stretch row's -55 dBm is missed by 0.08 dB and stands in signoff/pending.

<!-- RESULTS: written by tools/results.tcl -->
| row | limit | unit | view | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| power | at most 4.0 | uW | extracted core | 3.632 |  |  |
| decode_typ | at most 0 | bits | extracted core | 0 |  |  |
| decode_corners | at most 0 | bits | extracted core | 0 | 0 | 0 |
| band_low | at most 1000 | Hz | extracted core | 104.9 | 31.56 | 600.8 |
| band_high | at least 150 | kHz | extracted core | 200.4 | 159.2 | 260.8 |
| phase_margin | at least 60 | deg | extracted core | 106.3 | 109 | 102 |
| startup | at most 100 | us | extracted core | 26.66 | 33.69 | 46.03 |
| threshold_error | at least -10, at most 10 | mV | extracted core | -6.818 to 6.22 |  |  |
| threshold_trimmed | at least -5, at most 5 (stretch) | mV | extracted core | -2.132 to 2.48 |  |  |
| sensitivity | at most -50 | dBm | model | -54.92 |  |  |
| sensitivity_stretch | at most -55 (stretch) | dBm | model | -54.92 |  |  |
| model_agreement | at least -1.5, at most 1.5 | dB | model | 0.04317 | -0.01457 | 0.0493 |
| powerup_quiet | at most 0 | edges | none | no value |  |  |
| comparator_fall | at most 1.0 | us | extracted core | 0.416 | 0.49 | 0.387 |
| comparator_lift | at most 3.5 | us | extracted core | 2.544 | 2.807 | 2.365 |
| powerup_settled | at most 5 | mV | none | no value |  |  |
| decode_strong | at most 0 | bits | extracted core | 0 | 1 | 0 |
| fall_margin_corners | at least 2.0 | us | extracted core | 2.907 | 2.341 | 3.277 |
| fall_margin_strong | at least 2.0 | us | extracted core | 0.5204 | 7.698 | 2.199 |
| strong_rest | at least -3, at most 3 | mV | extracted core | 13.98 | 11.33 | -72.31 |
| power_budget | at most 3.78 | uW | extracted core | 3.632 |  |  |
| sensitivity_margin | at most -54.7 | dBm | model | -54.92 |  |  |

From `.ci/run` on a clean clone of commit b00c99b in /tmp with an empty HOME, which exited 1 in 4406 s.

<!-- END OF RESULTS -->

decode_strong, fall_margin_strong and strong_rest are the project's rows for the short frame at -20 dBm. With the comparator's lift the frame decodes at tt and fast_hot and reads one bit wrong at slow_cold. The three rows stand in signoff/pending as pending rows with their best figures, not as out of reach: the second half of the fix, a switched capacitor that keeps the amplifier's loop closed, works on the schematic but its drawing took band_high below the specification at slow_cold, so it waits on the branch `range` (doc/design_notes.rst, "A switched C3 kept the loop closed but loaded out when drawn").

In that CI run `powerup` stopped at fast_hot on a time step too small at rf, 1.51 ms into its run, as the release of rst stopped it before (doc/design_notes.rst, "The release of rst stopped the power-up run"), so powerup_quiet and powerup_settled had no value and signoff/denvo.toml ended SIGNOFF FAIL with that error and the three pending rows above. The three block configurations ended SIGNOFF PASS. No ../shared stood beside that clone, so its lock checks were not applicable. CI ran again on a clean clone of b062f63, which changed only the documents, with ../shared beside it, and exited 0 in 5698 s. The lock checks passed in all four configurations. powerup stopped at the same point, its two rows and the three strong-frame rows stood open with the figures of signoff/pending, signoff/denvo.toml ended SIGNOFF OPEN and the three block configurations SIGNOFF PASS. The table above is not rewritten from that run. S11, the areas, the bit-error curve and the results of the runs outside CI are in doc/datasheet.rst.

## Running it

The drawn blocks' GDS files are built from their scripts first; every target below that simulates does this itself:

    make layout

The main job decodes the -50 dBm pattern at typical and prints the bit errors, the swing at out, the supply power and S11:

    make rx

The project's own tests (the measurements on waveforms with known answers, and the operating-point check):

    make test

One bench at one corner, for design work:

    make bench BENCH=band CORNER=slow_cold

The whole sign-off of the receiver, as CI runs it (CI also runs signoff/detector_pair.toml, signoff/amplifier.toml and signoff/comparator.toml):

    make signoff

The real-number model's testbench, built in Verilator and in Icarus into build/model/ (the model bench builds its own copies in its run folder):

    make model

Runs outside CI, whose results are recorded in doc/:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at ff 70 C 1.08 V, ss with bcs passives and ff with wcs passives | doc/crossings.rst |
| `make mismatch` | threshold on 200 samples from another seed set | doc/mismatch.rst |
| `make crossings-strong` | the short frame at -20 dBm (rx_strong) at the same three corners | doc/crossings.rst |
| `make overload` | the short frame at -10 dBm at tt | doc/crossings.rst |
| `make ber` | the model at tt with noise, 20,000 bits at each power from -60 to -44 dBm, and the curve doc/ber.png; the same at -50 and -52 dBm with the trips at the threshold's 3-sigma ends, untrimmed and trimmed; the noise edges with no carrier at every trim code | doc/ber.rst |
| `make fault-model` | the model bench at tt on the project and on a copy with the detector bias slip | doc/ber.rst |
| `make plots` | band and startup at the three corners, and the curves doc/band.png and doc/startup.png | doc/datasheet.rst |
| `make guesses` | the operating point at the three corners, rewriting bench/guesses.inc and bench/receiver_guesses.inc | after a change that moves the operating point |
| `make noise` | .noise of the receiver with the carrier off at one corner (CORNER, tt by default), each device's density at det and at out and its share of the band's variance | doc/design_notes.rst |
| `make pictures` | the layout pictures in doc/ | |

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs the benches at every corner and mismatch sample, holds each figure to the specification, checks the drawn blocks (DRC, LVS, extraction) and plants the faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

It also needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT` (PSP 103 through OSDI), Magic, Netgen and KLayout, Python with the klayout module, Verilator 5 and Icarus Verilog for the model, tclsh 8.6 with tcltest and tcllib, patch and make. `.ci/run` installs tclsh, make, ngspice, python3, verilator, iverilog and patch from Debian's packages where they are missing and the klayout module from PyPI, and stops with a message if `signoff`, the layout tools or the kit are not there. The curves for the datasheet (`make plots`, `make ber`) also need gnuplot, from Debian's gnuplot-nox; CI does not draw them.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top cell denvo_rx with its estimated wire and well loads |
| layout/ | one Magic script a drawn block, and the GDS and picture helpers |
| bench/ | plain ngspice decks, one a bench, and the includes they share |
| model/ | the real-number SystemVerilog model, one module a block, the top denvo_rx and its self-checking testbench |
| model/bench/ | model_bench.tcl (the model bench) with characterise.tcl and characterise_measure.tcl (its transistor runs), sensitivity.tcl (noise integration, SNR and the sensitivity solve), model.tcl (building and running the model), ber.tcl (the bit-error runs and the trip ends), fault_model.tcl (the model fault) and detector_points.tcl (the detector curve's points) |
| tools/ | measure.tcl (bit reading, swing, rest levels, band edges, loop gain, start-up, trip level, the operating-point check, and the file and parameter helpers that the other scripts share), trim.tcl (the trim search), noise_table.tcl (the noise table of `make noise`), guesses.tcl (the operating-point guesses), results.tcl and parameters.tcl (the generated tables) and plot.tcl (the curves) |
| tests/ | tcltest suites, their cases and the planted faults |
| signoff/ | the locked limits, the configurations and the pending list |
| extra/ | the configuration of the runs outside CI |
| doc/ | datasheet, design review, design notes, records of the runs outside CI, curves and layout pictures |

## Simulation time

The times below are wall-clock times of each run folder in the CI run named under Results, on this 8-core machine. All eight cores were busy for most of the run. Every ngspice run is single-threaded.

| bench | runs | longest run |
|---|---|---|
| rx_typ, rx_corners | 4 | 35.6 min |
| rx_strong | 3 | 33.6 min |
| model | 3 | 19.7 min |
| powerup | 3 | 7.6 min, with the run at fast_hot stopped at 1.5 ms |
| comparator | 3 | 4.6 min |
| trim | 30 | 60 s |
| startup | 3 | 30 s |
| threshold | 30 | 12 s |
| band, loop | 6 | under 3 s |

The whole of `.ci/run` took 4406 s. Each bench's time-out in signoff/denvo.toml is at least twice its longest run here.
