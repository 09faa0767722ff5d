Denvo model detector conversion, a -56 dBm burst through the receiver

.param power_dbm=-56

* BURST
* 1 us of idle, then the carrier to the end of the run 5 us later
.param burst_start=1u edge=20n

* KEYING
venvelope envelope 0 pwl(0 0 {burst_start} 0 {burst_start+edge} 1)

* GENERATOR, BOARD AND RECEIVER
.include rx_board.inc

.control
set num_threads=1
save v(xdut.det) v(xdut.rep) v(xdut.rst) v(xdut.vref)

* OPERATING POINT
op
let rst_level = v(xdut.rst)
let vref_level = v(xdut.vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "model_conversion: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end
let offset_mv = 1000 * (v(xdut.det) - v(xdut.rep))
echo "offset_mv = $&offset_mv"

* CARRIER
* Every time point is kept, as in the reference run.
option method=trap
tran 100n 6u 0 2n
rusage trantime tranpoints
let det = v(xdut.det)
let rep = v(xdut.rep)
set wr_singlescale
set wr_vecnames
wrdata conversion.dat det rep
.endc

.end
