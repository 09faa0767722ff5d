CONFIG := signoff/denvo.toml
CORNER := tt
BENCH := rx_typ

.PHONY: all test rx bench signoff clean

all: test signoff

# TESTS
test:
	tclsh tests/all.tcl

# MAIN JOB
rx:
	signoff sim $(CONFIG) rx_typ --corner tt --samples 0
	cat build/signoff/denvo.sim.rx_typ/spec/rx_typ/tt/post.log

# ONE BENCH AT ONE CORNER
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
