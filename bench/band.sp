Denvo amplifier band through the series probe, detector pair in front

.include leaves_nodeset.inc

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

xdetector rf ibias_det det_detector rep vdd 0 detector_pair
vprobe det_amplifier det_detector dc 0 ac 1
xamplifier det_amplifier rep out out vref rst ibias_amp vdd 0 amplifier
xcomparator out vref rst trim0 trim1 trim2 ibias_cmp data vdd 0 comparator
cdata data 0 10f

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

op

* The gate current leaves inn and inp through the pseudo-resistors, so both sit
* above fb and vref. Otherwise the operating point is the 2 ns transient that
* ngspice falls back to, and the run stops without figures.
let margin_minus = v(xamplifier.inn) - v(out)
let margin_plus = v(xamplifier.inp) - v(vref)
if margin_minus le 0 or margin_plus le 0
  echo "band: no valid operating point"
  quit 1
end
let drop_mv = 1e3 * (v(xamplifier.inp) - v(vref))
let tail_headroom_mv = 1e3 * (v(vdd) - v(xamplifier.tail))
let out_offset_mv = 1e3 * (v(out) - v(vref))
echo "pseudo_drop_mv = $&drop_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "out_offset_mv = $&out_offset_mv"

ac dec 50 10m 100meg
let gain = mag(v(out) / (v(det_amplifier) - v(det_detector)))
set wr_singlescale
set wr_vecnames
wrdata band.dat gain
.endc

.end
