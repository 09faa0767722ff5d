Denvo amplifier loop gain with Tian's probe between out and fb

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
vjoint det_amplifier det_detector 0

* PROBE
* V(fb) = V(out) + v, and the current is injected into out
vloop fb out dc 0 ac 1
iloop 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "loop: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* VOLTAGE INJECTION
ac dec 50 10m 100meg
let out = v(out)
wrdata loop_voltage.dat out

* CURRENT INJECTION
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 10m 100meg
let probe = -i(vloop)
wrdata loop_current.dat probe

.endc

.end
