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

All figures are from the schematic (no block is drawn yet), simulated by `signoff sim signoff/denvo.toml BENCH` with the kit's corner models. The CI run on a clean clone of commit 78f7ff4, whose netlists and benches are this commit's, gave the same figures in build/signoff/denvo/spec/table.md. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). Mismatch rows use 30 fixed-seed samples at tt.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| bit errors, -50 dBm pattern | 0 | 0 | | | rx_typ |
| supply power while receiving | at most 4.0 uW | 3.43 uW | | | rx_typ |
| out swing, -50 dBm | reported | 38.4 mV | | | rx_typ |
| input S11 at 2.45 GHz | reported | -40.2 dB | | | rx_typ |
| bit errors, -44 dBm pattern | 0 | **2** | **2** | 0 | rx_corners |
| out swing, -44 dBm | reported | 164 mV | 185 mV | 136 mV | rx_corners |
| supply power, -44 dBm | reported | 3.45 uW | 2.28 uW | 5.32 uW | rx_corners |
| amplifier gain | reported | 34.5 dB | 26.7 dB | 34.3 dB | band |
| lower -3 dB edge | at most 1 kHz | 166 Hz | 21 Hz | 859 Hz | band |
| upper -3 dB edge | at least 150 kHz | 197 kHz | **135 kHz** | 246 kHz | band |
| phase margin | at least 60 deg | 117 deg | 134 deg | 113 deg | loop |
| unity-gain frequency of the loop | reported | 306 kHz | 0.05 kHz | 341 kHz | loop |
| bias start-up after a supply ramp | at most 100 us | 26 us | 33 us | 45 us | startup |
| false data edges at power-up, both ramps | 0 | 0 | 0 | 0 | powerup |
| out against vref, 300 us after rst falls | at most 5 mV | 3.8 mV | 0.5 mV | 1.4 mV | powerup |
| threshold error before trim, mean and 3 sigma | within 10 mV | -8.0 to 7.4 mV | | | threshold |
| threshold error, best of eight codes (stretch) | within 5 mV | -2.1 to 2.3 mV | | | trim |

S11 came out far better than the near-open node that the signal plan assumed. By our estimate the detector's 23.5 kohm filter resistor, which C1 holds at RF ground, loads the rf node to about 27 kohm, and with the inductor's 38 ohm of loss the board then sees close to 50 ohm.

Two rows are missed and stand in `signoff/pending`. At -44 dBm the comparator's falling edge lags the amplifier output by 2 to 4 us at tt and slow_cold, so the 0 bit after the first 1 is read as 1. The upper band edge at slow_cold is 135 kHz. At that corner the amplifier's steady state has its tail out of saturation, so the closed-loop gain is low and the loop gain stays under one in the band, and the phase margin there is read at a crossing near 50 Hz (doc/design_notes.rst). The model rows (estimated sensitivity and model agreement) wait for the model. Rows that the specification places on the extracted core (decoding at -50 dBm and the threshold error) are judged on the schematic until the blocks are drawn.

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

The receiver benches carry the carrier for 24 us of the frame, and ngspice's truncation error holds the step near 15 ps while it is on. Times on this machine, one ngspice thread a run, from the CI run of commit 78f7ff4 and the design runs before it:

| bench | time a corner |
|---|---|
| rx_typ, rx_corners | 36 to 38 min, 1.2 million time points |
| band, loop | under 10 s |
| startup | about 30 s |
| powerup | about 2 min |
| threshold | about 6 s a sample |
| trim | about 35 s a sample |

The whole CI run took 2350 s (39 min) on 8 cores, set by the four receiver runs, which run side by side. On 2 cores we expect them to run two at a time, which by this estimate (not run) takes CI to about 90 minutes.
