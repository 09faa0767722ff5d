* FRAME
* The including deck keys the carrier with v(envelope) and sets frame_bits; the
* frame is one idle bit, those bits and one idle bit. The run starts from the
* steady state, with rst low and the pseudo-resistors carrying the input pair's
* gate current, where the part spends its life.
.param frame_end={frame_start+(frame_bits+2)*bit_time}
.param stop_time={frame_end+1u}
.csparam stop_time={stop_time}
.csparam frame_start={frame_start}
.csparam frame_end={frame_end}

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
tran 100n $&stop_time 0 2n
rusage trantime tranpoints

* SUPPLY CURRENT
* Averaged over the simulator's own points, before linearize: samples 100 ns
* apart are 245 carrier periods apart, so they all see one RF phase and alias
* the carrier's supply current into the mean. A failed meas keeps the 0 set here.
let supply_current = 0
meas tran supply_current avg i(vsupply) from=$&frame_start to=$&frame_end
if supply_current ge 0
  echo "receiver: the supply current over the frame was not measured"
  quit 1
end
echo "$&supply_current" > supply_current.txt

* WAVEFORMS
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
