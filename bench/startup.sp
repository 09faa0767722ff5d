Denvo bias start-up on a fast and a slow supply ramp, with every block as its load

.param ramp=1u
* final values are the means over this last part of each record
.param settle_window=50u

.include leaves.inc

* SUPPLY AND PINS
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 vdd 0
vjoint_det det_amplifier det_detector 0
vjoint_out fb out 0

* BOARD
cpad rf 0 100f
rboard rf 0 50

.control
save v(vdd) v(vref) i(vmeter_det) i(vmeter_amp) i(vmeter_cmp)
set wr_singlescale
set wr_vecnames

* FAST RAMP
tran 100n 400u uic
linearize v(vdd) v(vref) i(vmeter_det) i(vmeter_amp) i(vmeter_cmp)
let vdd = v(vdd)
let vref = v(vref)
let i_det = i(vmeter_det)
let i_amp = i(vmeter_amp)
let i_cmp = i(vmeter_cmp)
wrdata startup_fast.dat vdd i_det i_amp i_cmp vref
destroy all

* SLOW RAMP
alterparam ramp=1m
reset
tran 100n 1.4m uic
linearize v(vdd) v(vref) i(vmeter_det) i(vmeter_amp) i(vmeter_cmp)
let vdd = v(vdd)
let vref = v(vref)
let i_det = i(vmeter_det)
let i_amp = i(vmeter_amp)
let i_cmp = i(vmeter_cmp)
wrdata startup_slow.dat vdd i_det i_amp i_cmp vref
.endc

.end
