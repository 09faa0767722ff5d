Denvo amplifier loop gain with Tian's probe between out and fb


.nodeset v(out)=0.45 v(fb)=0.45 v(data)=0 v(det_amplifier)=0.3 v(rep)=0.3
+ v(ibias_det)={vdd-0.48} v(ibias_amp)={vdd-0.35} v(ibias_cmp)={vdd-0.48}
+ v(vref)=0.45 v(rst)=0 v(xbias.bias_n)=0.18 v(xbias.bias_p)={vdd-0.41} v(xbias.start)={vdd}
+ v(xbias.timer)={vdd} v(xbias.detect)=0 v(xbias.release)={vdd}
+ v(xdetector.sense_signal)=0.3 v(xdetector.sense_replica)=0.3
+ v(xcomparator.tail)=0.73 v(xcomparator.drain_in)=0.38 v(xcomparator.drain_ref)=0.05
+ v(xcomparator.second)={vdd} v(xcomparator.hold)={vdd}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 vref rst ibias_det ibias_amp ibias_cmp bias

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* BOARD
* rf sees the generator through the match at baseband, and the pad allowance
rsource rf_board 0 50
lmatch rf_board rf 37.1n
cpad rf 0 100f

xdetector rf ibias_det det_amplifier rep vdd 0 detector_pair
xamplifier det_amplifier rep out fb vref rst ibias_amp vdd 0 amplifier
xcomparator out vref rst trim0 trim1 trim2 ibias_cmp data vdd 0 comparator
cdata data 0 10f

* PROBE
* V(fb) = V(out) + v, and the current is injected into out
vloop fb out dc 0 ac 1
iloop 0 out dc 0 ac 0

* TOP-LEVEL WIRE LOADS
cw_det det_amplifier 0 4f
cw_rep rep 0 4f
cw_out out 0 6f
cw_vref vref 0 12f
cw_rst rst 0 12f
cw_ibias_det ibias_det 0 8f
cw_ibias_amp ibias_amp 0 6f
cw_ibias_cmp ibias_cmp 0 8f
cw_data data 0 3f

.control
set wr_singlescale
set wr_vecnames

op
let margin_minus = v(xamplifier.inn) - v(fb)
let margin_plus = v(xamplifier.inp) - v(vref)
if margin_minus le 0 or margin_plus le 0
  echo "loop: no valid operating point"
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
