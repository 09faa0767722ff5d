Denvo threshold at the amplifier output, slow ramp through the series probe

* Rising trip of (out - vref) at typical with no mismatch, from the tt run of this
* deck with --samples 0; each sample's error is its own trip less this value.
.param nominal_trip=20.02m
.param ramp_start=20u ramp_time=60u ramp_depth=1.2m

* Untrimmed code 100; the trim search sweeps these
.param trim_bit0=0 trim_bit1=0 trim_bit2=1

.include leaves.inc

* OPERATING POINT GUESSES
.include guesses.inc

* BOARD
* rf sees the generator through the match at baseband, and the pad allowance
rsource rf_board 0 50
lmatch rf_board rf 34.3n
cpad rf 0 100f

* SUPPLY AND TRIM PINS
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}

* PROBE
* The probe sits in series between the detector pair's det and the amplifier's
* det and pulls det down, as a carrier would.
vprobe det_amplifier det_detector dc 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {-ramp_depth})
vjoint fb out 0

.control
save v(out) v(vref) v(data) v(rst)

* OPERATING POINT
op
let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "threshold: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* RAMP
* Under gear, and under trap with the default trtol, the bias block's bias_n
* stopped on a time step too small as data rose in 2 or 3 of the trim search's
* 240 runs. trtol=1 holds the step nearer the truncation error and runs them all.
option method=trap trtol=1
tran 20n 85u
linearize v(out) v(vref) v(data)
let out = v(out)
let vref = v(vref)
let data = v(data)
set wr_singlescale
set wr_vecnames
wrdata threshold.dat out vref data
.endc

.end
