CONFIG := signoff/denvo.toml
CORNER := tt
BENCH := rx_typ

.PHONY: all test rx bench noise guesses crossings crossings-strong overload mismatch ber fault-model plots signoff layout pictures clean

all: test signoff

# TESTS
test:
	tclsh tests/all.tcl

# MODEL
# Both simulators' testbenches; the model bench builds its own in its run folder.
.PHONY: model
model:
	tclsh model/bench/model.tcl build build/model

# BIT-ERROR RATE
# The model at tt with noise, 2500 frames (20,000 bits) at each power from -60
# to -44 dBm, then at -50 and -52 dBm with both trips at the threshold's 3-sigma
# ends, untrimmed and at the nearest code, and the noise edges with no carrier at
# every code; outside CI, with results in doc/ber.rst. MODEL_RUN may name the
# folder of an earlier model bench run at tt to take its parameters from.
BER_FRAMES := 2500
# 15152 frames of 66 us listen for 1 s, the count time of the trim procedure
EDGE_FRAMES := 15152
MODEL_RUN := build/ber/run

# Threshold error at mean less and plus three sigma, 200 samples (doc/mismatch.rst),
# and the comparator's rising trip for codes 000 to 111 at tt (doc/datasheet.rst), in mV
TRIP_ENDS := -7.47 7.17
TRIM_TRIPS := 8.75 11.25 13.78 16.35 18.96 21.65 24.41 27.26

$(MODEL_RUN)/spec/model/tt/model.params:
	$(MAKE) layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)

ber: $(MODEL_RUN)/spec/model/tt/model.params
	tclsh model/bench/ber.tcl sweep $< build/ber $(BER_FRAMES) build/ber/ber.txt
	tclsh model/bench/ber.tcl ends $< build/ber $(BER_FRAMES) build/ber/ends.txt "$(TRIP_ENDS)" "$(TRIM_TRIPS)"
	tclsh model/bench/ber.tcl edges $< build/ber $(EDGE_FRAMES) build/ber/edges.txt "$(TRIP_ENDS)" "$(TRIM_TRIPS)"
	tclsh tools/plot.tcl ber build/ber/ber.txt doc/ber.png

# MODEL FAULT
# The detector bias slip in a copy, and the model bench at tt on both; outside CI,
# with results in doc/ber.rst.
fault-model: layout
	tclsh model/bench/fault_model.tcl tests/faults/detector_bias_narrow.patch $(CONFIG) build/fault_model

# MAIN JOB
rx: layout
	signoff sim $(CONFIG) rx_typ --corner tt --samples 0
	cat build/signoff/denvo.sim.rx_typ/spec/rx_typ/tt/post.log

# ONE BENCH AT ONE CORNER
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# NOISE BY DEVICE
# Each device's density at det and at out and its share of the band's variance,
# carrier off, at one corner; outside CI. The table is noise_table.md in the run.
noise: layout
	signoff sim extra/denvo_extra.toml noise --corner $(CORNER) --samples 0 --out build/noise
	cat build/noise/spec/noise/$(CORNER)/noise_table.md

# OPERATING-POINT GUESSES
# Run after a change that moves the leaves' operating point, and commit both files.
guesses: layout
	signoff sim $(CONFIG) operating_point --samples 0 --out build/guesses
	tclsh tools/guesses.tcl build/guesses/spec/operating_point bench/guesses.inc bench/receiver_guesses.inc

# CROSSINGS
# Each block's shortest bench at the corners that the ranges allow besides the
# sign-off's three; outside CI, with results in doc/crossings.rst.
crossings: layout
	signoff sim extra/denvo_extra.toml operating_point band loop startup comparator detector --samples 0 --corner slow_cold,fast_hot_low,slow_cold_bcs,fast_hot_wcs --out build/crossings -j 4

# STRONG FRAME AT THE CROSSINGS
# rx_strong at the three crossing corners beyond the sign-off's; outside CI, with
# results in doc/crossings.rst.
crossings-strong: layout
	signoff sim extra/denvo_extra.toml rx_strong --corner fast_hot_low,slow_cold_bcs,fast_hot_wcs --samples 0 --out build/crossings_strong -j 3

# OVERLOAD
# The short frame at -10 dBm at tt; outside CI, with results in doc/crossings.rst.
overload: layout
	signoff sim extra/denvo_extra.toml rx_overload --corner tt --samples 0 --out build/overload

# MISMATCH
# threshold on 200 samples from another seed set; outside CI, with results in doc/mismatch.rst.
mismatch: layout
	signoff sim $(CONFIG) threshold --corner tt --samples 200 --seed 1000 --out build/mismatch -j 2

# SIGN-OFF
signoff: layout
	signoff run $(CONFIG)

# LAYOUT
# Each drawn block is a Magic script layout/BLOCK.tcl that writes BLOCK.gds,
# with the drawing helpers that all of them share in layout/draw.tcl.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS := detector_pair amplifier comparator

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# The chain simulates each drawn block from its extraction with the fingers of
# each device joined, which keeps every parasitic and cuts the device count.
build/layout/%.spice: build/layout/%.gds layout/fingers.py extra/extraction.toml
	signoff extract extra/extraction.toml $*
	$(PYTHON_EXE) layout/fingers.py build/extracted/$*.spice $@

# LAYOUT PICTURES AND CURVES
pictures: $(LAYOUTS:%=doc/layout_%.png)

# The datasheet's curves from a run of the band and startup benches at three
# corners and from the model bench's run at tt
plots: layout $(MODEL_RUN)/spec/model/tt/model.params
	signoff sim $(CONFIG) band startup --samples 0 --corner tt,slow_cold,fast_hot --out build/plots -j 2
	tclsh tools/plot.tcl band build/plots doc/band.png
	tclsh tools/plot.tcl startup build/plots doc/startup.png
	tclsh model/bench/detector_points.tcl $(MODEL_RUN)/spec/model/tt build/plots/detector.txt
	tclsh tools/plot.tcl detector build/plots/detector.txt doc/detector.png

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

clean:
	rm -rf build spec
