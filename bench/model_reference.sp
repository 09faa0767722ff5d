Denvo model reference, one 1 bit at -50 dBm through the receiver

.param power_dbm=-50

* FRAME
* One idle bit, one 1 bit and one idle bit, timed as in the chain benches
.param bit_time=8u frame_start=2u edge=20n
.param bit1=1

* KEYING
venvelope envelope 0 pwl(0 0 {frame_start+bit_time} 0 {frame_start+bit_time+edge} 1
+ {frame_start+2*bit_time} 1 {frame_start+2*bit_time+edge} 0)

* GENERATOR, BOARD AND RECEIVER
.include rx_board.inc

.control
set num_threads=1
save v(data) v(xdut.out) v(xdut.vref) v(xdut.rst) v(xdut.det) v(xdut.rep)

* OPERATING POINT
op
let rst_level = v(xdut.rst)
let vref_level = v(xdut.vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "model_reference: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end
let offset_mv = 1000 * (v(xdut.det) - v(xdut.rep))
echo "offset_mv = $&offset_mv"

* PATTERN
* Trap and the 2 ns step limit, as in the chain benches. The table keeps every
* time point, so that means over the carrier integrate its ripple rather than
* sample it.
option method=trap
tran 100n 26u 0 2n
rusage trantime tranpoints
let data = v(data)
let out = v(xdut.out)
let vref = v(xdut.vref)
let det = v(xdut.det)
let rep = v(xdut.rep)
set wr_singlescale
set wr_vecnames
wrdata reference.dat data out vref det rep
.endc

.end
