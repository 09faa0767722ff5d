Denvo receiver, -50 dBm pattern at typical

.param power_dbm=-50
.include rx_chain.inc

.control
save v(data) v(xdut.out) v(xdut.vref) v(vdd) i(vsupply) v(board) i(vreflection)

* INPUT MATCH
* The operating point here is only for the match, which the bias does not move.
ac lin 1 2.45g 2.45g
let load = v(board) / (-i(vreflection))
let reflection = (load - 50) / (load + 50)
let s11_db = db(reflection)
echo "s11_db = $&s11_db"
destroy all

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
