# Denvo

Denvo is a 2.45 GHz on-off-keyed wake-up receiver, built as a hard macro on IHP SG13G2 for the always-on radio of a wearable patch. It runs from 1.08 to 1.32 V over 0 to 70 C and draws a few microwatts. A diode-connected NMOS envelope detector turns the matched RF input into a baseband step of under a millivolt, a capacitively coupled amplifier with pseudo-resistor feedback lifts it by about 34 dB inside a narrow band, and a hysteretic comparator slices it into a CMOS data bit. A replica detector with no RF input drives the amplifier's other input through a matched capacitor, so supply and bias drift of the detectors is common mode. A beta-multiplier reference biases the chain and holds it in reset while it starts.

The detector pair and the amplifier are drawn in Magic from the kit's device generators and signed off on their extracted netlists; the comparator and the bias block are transistor-level schematics with estimated wire loads. The chain carries a 130 nm design to SG13G2, the receiver of the master's dissertation "Direct-Conversion Receiver Integrated in CMOS Technology for Ultra-Low-Power Applications" (Universidade Federal Rural do Semi-Árido, 2023), section 3.1, "Proposed system".

```
            board                          denvo_rx
 50 ohm ── series L, Q = 15 ──┬── rf ─▶ detector_pair ─ det ─▶ amplifier ─ out ─┬─▶ comparator ─▶ data
           pad and ESD 100 fF ┘          signal, replica ─ rep ─▶ OTA, C1, C2,  ◀ fb ┘    ▲    ▲
                                                ▲                 pseudo-R       ▲ vref, rst   trim0..2
                                                └────────────── bias ────────────┴──────┘
                                        beta multiplier, start-up, rst timer, vref, three current outputs
```

## Ports

| port | direction | use | legal levels |
|---|---|---|---|
| rf | input | RF after the board's L-C match, DC blocked inside | carrier at 2.45 GHz; decodes from -50 dBm available power up to the largest input in the results; by our estimate the sense node reaches 1.2 V peak near -10 dBm, which is the most it is meant to survive |
| data | output | CMOS level, high while the carrier is on, held low during start-up | drives about 10 fF |
| trim0, trim1, trim2 | input | static comparator trim code; 100 is the untrimmed default | tied to vdd or vss, never left open |
| vdd, vss | supply | supply; ground and substrate | 1.08 to 1.32 V, 0 to 70 C |

The board's series inductor is 34.3 nH with a Q of 15. It resonates the 100 fF of pad and ESD with the drawn pair's 23.1 fF at rf (an .ac of the extracted detector pair at tt).

## Results

The figures below are from design runs of single benches through `signoff sim` on the commit before this one or on this one, as each row says; no CI run has been made on this commit. Views: the detector pair and the amplifier extracted (C only), the comparator and the bias block schematic, unless the row says otherwise. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives).

| figure | limit | tt | slow_cold | fast_hot | bench and view |
|---|---|---|---|---|---|
| bit errors, -44 dBm pattern | 0 | 0 | 0 | 0 | rx_corners, before the match was retuned and the comparator's wire loads removed |
| supply power, -44 dBm | reported | 3.91 uW | 2.66 uW | 5.91 uW | rx_corners, same run |
| out's rest level before and after the frame, -44 dBm | reported | 0.45 / 2.92 mV | 0.32 / 2.66 mV | 0.83 / 1.76 mV | rx_corners, same run |
| upper -3 dB edge | at least 150 kHz | 203.8 kHz | 162.1 kHz | 266.2 kHz | band, all three blocks extracted |
| lower -3 dB edge | at most 1 kHz | 105 Hz | 31 Hz | 600 Hz | band, same run |
| phase margin | at least 60 deg | 107.1 deg | 109.9 deg | 102.6 deg | loop, same run |
| bias start-up | at most 100 us | 25.4 us | 34.6 us | 8.3 us | startup |
| false data edges through the drift, both ramps | 0 | 0 | 0 | 0 | powerup |
| out against vref through the drift | at most 5 mV | 2.14 mV | 3.22 mV | 1.11 mV | powerup |
| comparator falling delay after a strong 1 | at most 1 us | 0.29 us | 0.28 us | 0.31 us | comparator |
| threshold error before trim, 3 sigma of 30 samples | within 10 mV | -6.0 to 6.7 mV | | | threshold, all three blocks extracted, before the nominal was reset |

decode_typ and the power row at -50 dBm were not rerun to completion on this commit. The walk of out's rest level over the frame (C4 in doc/design_review.rst) is still about 2.5 mV at tt; it no longer costs a bit.

<!-- RESULTS: written by tools/results.tcl -->
<!-- END OF RESULTS -->

## Running it

The drawn blocks' GDS files are built from their scripts first; every target below that simulates does this itself:

    make layout

The main job decodes the -50 dBm pattern at typical and prints the bit errors, the swing at out, the supply power and S11:

    make rx

The project's own tests (the measurements on waveforms with known answers, and the operating-point check):

    make test

One bench at one corner, for design work:

    make bench BENCH=band CORNER=slow_cold

The whole sign-off of the receiver, as CI runs it (CI also runs signoff/detector_pair.toml and signoff/amplifier.toml):

    make signoff

Runs outside CI, whose results are recorded in doc/:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at ff 70 C 1.08 V, ss with bcs passives and ff with wcs passives | doc/crossings.rst |
| `make mismatch` | threshold on 200 samples from another seed set | doc/mismatch.rst |
| `make strong` | the pattern at the largest input decoded, at tt | doc/crossings.rst |
| `make guesses` | the operating point at the three corners, rewriting bench/guesses.inc and bench/receiver_guesses.inc | after a change that moves the operating point |
| `make pictures` | the layout pictures in doc/ | |

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs the benches at every corner and mismatch sample, holds each figure to the specification, checks the drawn blocks (DRC, LVS, extraction) and plants the faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

It also needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT` (PSP 103 through OSDI), Magic, Netgen and KLayout, Python with the klayout module, tclsh 8.6 with tcltest and tcllib, and make. `.ci/run` installs tclsh, make, ngspice and python3 from Debian's packages where they are missing and the klayout module from PyPI, and stops with a message if `signoff`, the layout tools or the kit are not there.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top cell denvo_rx with its estimated wire and well loads |
| layout/ | one Magic script a drawn block, and the GDS and picture helpers |
| bench/ | plain ngspice decks, one a bench, and the includes they share |
| tools/ | measure.tcl (bit reading, swing, rest levels, band edges, loop gain, start-up, trip level, the operating-point check), trim.tcl (the trim search), guesses.tcl (the operating-point guesses) and results.tcl (the results table) |
| tests/ | tcltest suites, their cases and the planted faults |
| signoff/ | the locked limits, the configurations and the pending list |
| extra/ | the configuration of the runs outside CI |
| doc/ | design review, design notes, records of the runs outside CI, layout pictures |

## Simulation time

A receiver run (rx_typ, rx_corners) took about 78 minutes a corner on this machine with the detector pair and the amplifier extracted, while other runs shared it; its time-out is 150 minutes. A 5 us receiver run took 2.6 ms of CPU a time point on the schematics and 4.3 ms with all three blocks extracted, for the same 0.10 million points. powerup takes about 4 minutes a corner through the 4 s drift, comparator about 10 minutes under load, band and loop seconds, threshold about 3 s a sample. The CI time of this commit has not been measured.
