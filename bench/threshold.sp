Denvo threshold at the amplifier output, slow ramp through the series probe

* Rising trip of (out - vref) at typical with no mismatch, from the tt run of this
* deck with --samples 0; each sample's error is its own trip less this value.
.param nominal_trip=19.62m
.param ramp_start=20u ramp_time=60u ramp_depth=1.2m

* Untrimmed code 100; the trim search sweeps these
.param trim_bit0=0 trim_bit1=0 trim_bit2=1

* det_detector sits on det_amplifier at rest
.include leaves_nodeset.inc
.nodeset v(det_detector)=0.22

* SUPPLY AND TRIM PINS
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}

* BOARD
* rf sees the matched source at DC and the pad allowance; no carrier here.
lmatch rf_board rf 37.1n
rsource rf_board 0 50
cpad rf 0 100f

* LEAVES
* The probe sits in series between the detector pair's det and the amplifier's
* det and pulls det down, as a carrier would.
xdetector rf ibias_det det_detector rep vdd 0 detector_pair
vprobe det_amplifier det_detector dc 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {-ramp_depth})
xamplifier det_amplifier rep out out vref rst ibias_amp vdd 0 amplifier
xcomparator out vref rst trim0 trim1 trim2 ibias_cmp data vdd 0 comparator
xbias vdd 0 vref rst ibias_det ibias_amp ibias_cmp bias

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
save v(out) v(vref) v(data) v(rst)
tran 20n 85u
let rst_at_start = v(rst)[0]
echo "rst_at_start_v = $&rst_at_start"
linearize v(out) v(vref) v(data)
let out = v(out)
let vref = v(vref)
let data = v(data)
set wr_singlescale
set wr_vecnames
wrdata threshold.dat out vref data
.endc

.end
