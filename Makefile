CONFIG := signoff/denvo.toml
CORNER := tt
BENCH := rx_typ

.PHONY: all test rx bench noise guesses crossings strong mismatch ber fault-model plots signoff layout pictures clean

all: test signoff

# TESTS
test:
	tclsh tests/all.tcl

# MODEL
# Both simulators' testbenches; the model bench builds its own in its run folder.
.PHONY: model
model:
	tclsh tools/model.tcl build build/model

# BIT-ERROR RATE
# The model at tt with noise, 2500 frames (20,000 bits) at each power from -60
# to -44 dBm; outside CI, with results in doc/ber.rst. MODEL_RUN may name the
# folder of an earlier model bench run at tt to take its parameters from.
BER_FRAMES := 2500
MODEL_RUN := build/ber/run

$(MODEL_RUN)/spec/model/tt/model.params:
	$(MAKE) layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)

ber: $(MODEL_RUN)/spec/model/tt/model.params
	tclsh tools/ber.tcl $< build/ber $(BER_FRAMES) build/ber/ber.txt
	tclsh tools/plot.tcl ber build/ber/ber.txt doc/ber.png

# MODEL FAULT
# The detector bias slip in a copy, and the model bench at tt on both; outside CI,
# with results in doc/ber.rst.
fault-model: layout
	tclsh tools/fault_model.tcl tests/faults/detector_bias_narrow.patch $(CONFIG) build/fault_model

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

# LARGEST INPUT
# The pattern at the largest input that the datasheet gives, at tt; outside CI.
strong: layout
	signoff sim extra/denvo_extra.toml rx_strong --corner tt --samples 0 --out build/strong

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
	tclsh tools/detector_points.tcl $(MODEL_RUN)/spec/model/tt build/plots/detector.txt
	tclsh tools/plot.tcl detector build/plots/detector.txt doc/detector.png

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

clean:
	rm -rf build spec
