# Denvo

Denvo is a 2.45 GHz on-off-keyed wake-up receiver, built as a hard macro on IHP SG13G2 for the always-on radio of a wearable patch. It runs from 1.08 to 1.32 V over 0 to 70 C and draws a few microwatts. A diode-connected NMOS envelope detector turns the matched RF input into a baseband step of under a millivolt, a capacitively coupled amplifier with pseudo-resistor feedback lifts it by about 34 dB inside a narrow band, and a hysteretic comparator slices it into a CMOS data bit. A replica detector with no RF input drives the amplifier's other input through a matched capacitor, so supply and bias drift of the detectors is common mode. A beta-multiplier reference biases the chain and holds it in reset while it starts.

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

Sensitivity is an estimate. ngspice devices are silent in transient, so the model bench integrates the .noise output density over the measured band and finds the input power at which the model's noise-free swing reaches 10 dB of SNR. The stretch row's -55 dBm is missed by 0.1 dB and stands in signoff/pending. A detector pair that met it on the model bench stretched the 1 bits past decode_corners at slow_cold and was taken back (doc/design_notes.rst).

<!-- RESULTS: written by tools/results.tcl -->
| row | limit | unit | view | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| power | at most 4.0 | uW | extracted core | 3.684 |  |  |
| decode_typ | at most 0 | bits | extracted core | 0 |  |  |
| decode_corners | at most 0 | bits | extracted core | 0 | 0 | 0 |
| band_low | at most 1000 | Hz | extracted core | 105 | 31.65 | 600 |
| band_high | at least 150 | kHz | extracted core | 204.2 | 162 | 267.5 |
| phase_margin | at least 60 | deg | extracted core | 107.1 | 109.9 | 102.6 |
| startup | at most 100 | us | extracted core | 26.63 | 33.68 | 45.99 |
| threshold_error | at least -10, at most 10 | mV | extracted core | -9.852 to 9.643 |  |  |
| threshold_trimmed | at least -5, at most 5 (stretch) | mV | extracted core | -2.46 to 1.913 |  |  |
| sensitivity | at most -50 | dBm | model | -54.9 |  |  |
| sensitivity_stretch | at most -55 (stretch) | dBm | model | -54.9 |  |  |
| model_agreement | at least -1.5, at most 1.5 | dB | model | 0.03941 | -0.02132 | 0.04326 |
| powerup_quiet | at most 0 | edges | extracted core | 0 | 0 | 0 |
| comparator_fall | at most 1.0 | us | extracted core | 0.58 | 0.617 | 0.595 |
| powerup_settled | at most 5 | mV | extracted core | 2.163 | 3.43 | 1.11 |
| decode_strong | at most 0 | bits | extracted core | 2 | 2 | 0 |

From `.ci/run` on a clean clone of commit f58f200 in /tmp with an empty HOME, which exited 0 in 3754 s. A second run on a clean clone of d244fce, which only writes the noise-table test's cases at run time, exited 0 in 3526 s with the same values and verdicts. signoff/denvo.toml ended SIGNOFF OPEN with only decode_strong open, which signoff/pending lists as out of reach, and the three block configurations ended SIGNOFF PASS. No ../shared stood beside that clone, so its lock checks were not applicable. The circuits are those of e68cc1a, and every row gives the figure of the CI run of e68cc1a except comparator_fall, whose bench now keeps its step short at data's edge, and the new decode_strong.

<!-- END OF RESULTS -->

decode_strong is the project's row for a short frame at -20 dBm. It is missed at tt and slow_cold and stands in signoff/pending as out of reach after three recorded attempts (doc/design_notes.rst). The commits after f58f200 change README.md, files in doc/, the reasons in signoff/pending and one test. S11, the areas, the bit-error curve, the results of the runs outside CI and the schematic view of each row are in doc/datasheet.rst.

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
| rx_typ, rx_corners | 4 | 34.6 min |
| rx_strong | 3 | 32.6 min |
| model | 3 | 19.1 min, of which the transistor reference (idle bit, one 1 bit, idle bit at -50 dBm) took 11.9 min and 717 s of CPU at tt, the -56 dBm conversion run 6.6 min and the leaves 0.5 min |
| powerup | 3 | 8.0 min |
| comparator | 3 | 4.0 min |
| trim | 30 | 54 s |
| startup | 3 | 28 s |
| threshold | 30 | 9 s |
| band, loop | 6 | 2 s |

The whole of `.ci/run` took 3754 s. For its last 20 minutes, when only the three rx_strong runs were left, a schematic run of the benches used six more cores beside it, so those runs shared the machine. The run of d244fce, with nothing else running, took 3526 s. Each bench's time-out in signoff/denvo.toml is at least twice its longest run here. On a quiet machine the transistor reference took 610 s of CPU at tt, in the first run of the characterisation at tt outside CI.
