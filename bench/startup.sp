Denvo bias start-up on a fast and a slow supply ramp, with every block as its load

.param ramp=1u
* final values are the means over this last part of each record
.param settle_window=50u

* SUPPLY
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* LEAVES
* Zero-volt ammeters carry each bias current from its block to the bias block.
xbias vdd 0 vref rst ibias_det ibias_amp ibias_cmp bias
vmeter_det detector_bias ibias_det 0
vmeter_amp amplifier_bias ibias_amp 0
vmeter_cmp comparator_bias ibias_cmp 0
xdetector rf detector_bias det rep vdd 0 detector_pair
xamplifier det rep out out vref rst amplifier_bias vdd 0 amplifier
xcomparator out vref rst 0 0 vdd comparator_bias data vdd 0 comparator
cpad rf 0 100f
rboard rf 0 50

* TOP-LEVEL WIRE LOADS
cw_det det 0 4f
cw_rep rep 0 4f
cw_out out 0 6f
cw_vref vref 0 12f
cw_rst rst 0 12f
cw_ibias_det ibias_det 0 8f
cw_ibias_amp ibias_amp 0 6f
cw_ibias_cmp ibias_cmp 0 8f
cw_data data 0 3f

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
