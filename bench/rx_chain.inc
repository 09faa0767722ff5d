* FRAME
* One idle bit, the pattern bit1..bit6, one idle bit; only carrier-on bits hold RF.
* The run starts from the steady state, with rst low and the pseudo-resistors
* carrying the input pair's gate current, where the part spends its life.
.param bit_time=8u frame_start=2u edge=20n
.param bit1=1 bit2=0 bit3=1 bit4=1 bit5=0 bit6=0
.param frame_end={frame_start+8*bit_time}

* KEYING
* 20 ns edges; the envelope's corners are the transient's breakpoints
venvelope envelope 0 pwl(0 0
+ {frame_start+1*bit_time} 0     {frame_start+1*bit_time+edge} {bit1}
+ {frame_start+2*bit_time} {bit1} {frame_start+2*bit_time+edge} {bit2}
+ {frame_start+3*bit_time} {bit2} {frame_start+3*bit_time+edge} {bit3}
+ {frame_start+4*bit_time} {bit3} {frame_start+4*bit_time+edge} {bit4}
+ {frame_start+5*bit_time} {bit4} {frame_start+5*bit_time+edge} {bit5}
+ {frame_start+6*bit_time} {bit5} {frame_start+6*bit_time+edge} {bit6}
+ {frame_start+7*bit_time} {bit6} {frame_start+7*bit_time+edge} 0)

* GENERATOR, BOARD AND RECEIVER
.include rx_board.inc

.control
save v(data) v(xdut.out) v(xdut.vref) v(xdut.rst) v(vdd) i(vsupply) v(board) i(vreflection)

* OPERATING POINT
op
let rst_level = v(xdut.rst)
let vref_level = v(xdut.vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "receiver: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* PATTERN
* Gear damps the carrier and reads the detector step low. Trap with reltol=1e-4
* lets the truncation error hold the step near 15 ps while the carrier is on.
* The 2 ns limit keeps trap out of a time step too small at the board's inductor
* when data falls after the carrier has stopped, for 1 % more points.
option method=trap
tran 100n 67u 0 2n
rusage trantime tranpoints
linearize v(data) v(xdut.out) v(xdut.vref) v(vdd) i(vsupply)
let data = v(data)
let out = v(xdut.out)
let vref = v(xdut.vref)
let power = -v(vdd) * i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata rx.dat data out vref power
destroy all
option method=gear
.endc
