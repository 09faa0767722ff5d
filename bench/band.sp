Denvo amplifier band through the series probe, detector pair in front

.include leaves.inc

* OPERATING POINT GUESSES
.include guesses.inc

* BOARD
* rf sees the generator through the match at baseband, and the pad allowance
rsource rf_board 0 50
lmatch rf_board rf 34.3n
cpad rf 0 100f

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* PROBE
vprobe det_amplifier det_detector dc 0 ac 1
vjoint fb out 0

.control

* OPERATING POINT
* A failed Newton run falls back to a transient operating point that can leave
* rst high and vref low; the post step fails the run when the log shows one.
op
let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "band: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* SWEEP
ac dec 50 10m 100meg
let gain = mag(v(out) / (v(det_amplifier) - v(det_detector)))
set wr_singlescale
set wr_vecnames
wrdata band.dat gain
.endc

.end
