Denvo receiver, -44 dBm pattern

.param power_dbm=-44
.include rx_chain.inc

.control
save v(data) v(xdut.out) v(xdut.vref) v(vdd) i(vsupply)

* PATTERN
* Gear damps the carrier and reads the detector step low. Trap with reltol=1e-4
* lets the truncation error hold the step near 15 ps while the carrier is on.
option method=trap
tran 100n 2.57m uic
linearize v(data) v(xdut.out) v(xdut.vref) v(vdd) i(vsupply)
let data = v(data)
let out = v(xdut.out)
let vref = v(xdut.vref)
let power = -v(vdd) * i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata rx.dat data out vref power
.endc

.end
