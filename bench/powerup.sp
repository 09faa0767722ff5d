Denvo power-up with no carrier, on a fast and a slow supply ramp, through the drift

.param ramp=1u
* out must be within its limit of vref this long after rst falls
.param settle_after=300u

* SUPPLY
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* BOARD
* With no carrier the match's inductor is a short, so rf sees the source and the
* pad directly.
rsource rf 0 50
cpad rf 0 100f

* RECEIVER
.include ../ip/denvo_rx.spice
xdut rf data 0 0 vdd vdd 0 denvo_rx
cdata data 0 10f

.control
save v(vdd) v(data) v(xdut.rst) v(xdut.out) v(xdut.vref)
set wr_singlescale
set wr_vecnames

* FAST RAMP
* After rst falls the input pair's gate current charges inn and inp until the
* pseudo-resistors carry it, which takes about a second at slow_cold. The run
* follows that drift to its end with steps of up to 20 us, since a 100 ns limit
* over 4 s would take 40 million points. Under gear, with 100 us steps, or with
* the default trtol, the release of rst stopped some runs on a time step too small.
option method=trap trtol=1
tran 1u 4 0 20u uic
let vdd = v(vdd)
let rst = v(xdut.rst)
let data = v(data)
let out = v(xdut.out)
let vref = v(xdut.vref)
wrdata powerup_fast.dat vdd rst data out vref
destroy all

* SLOW RAMP
alterparam ramp=1m
reset
* trap again for this run; with it set once, the slow ramp stopped at fast_hot
option method=trap trtol=1
tran 1u 4 0 20u uic
let vdd = v(vdd)
let rst = v(xdut.rst)
let data = v(data)
let out = v(xdut.out)
let vref = v(xdut.vref)
wrdata powerup_slow.dat vdd rst data out vref
.endc

.end
