CONFIG := signoff/denvo.toml
CORNER := tt
BENCH := rx_typ

.PHONY: all test rx bench guesses crossings strong mismatch signoff layout pictures clean

all: test signoff

# TESTS
test:
	tclsh tests/all.tcl

# MAIN JOB
rx: layout
	signoff sim $(CONFIG) rx_typ --corner tt --samples 0
	cat build/signoff/denvo.sim.rx_typ/spec/rx_typ/tt/post.log

# ONE BENCH AT ONE CORNER
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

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

# LAYOUT PICTURES
pictures: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

clean:
	rm -rf build spec
